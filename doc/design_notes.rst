Design notes
============

These notes record how the transistors were sized, what the kit's devices gave, and every
design failure met on the way with its cause and fix. Every figure names the run that made it.
"Characterisation" is ``benches/characterise/characterise.py``; "core sweep" is the core alone
with an ideal replica current, run by hand at the stated corner while sizing the first release
(schematic, no wells or wires). Runs named by bench and corner are ``signoff sim
signoff/lecbiquad.toml BENCH --corner CORNER``; since the core is drawn they simulate its
extracted netlist with the DAC, replica and buffers as schematic, unless a table says
schematic.

Device characterisation
-----------------------

``sg13_lv_pmos`` with its bulk on its source, W = 10 um in one finger, VSD = 0.6 V. VSG in
volts against the current per square ID / (W/L); n is the slope factor at 1 nA per square;
Ispec is the specific current per square, taken where gm n UT / ID falls to 0.5 (IC = 2).
Cgs is per gate area and Cgd per gate width, both at VSG = 0.3 V and 1 MHz.

.. table:: Characterisation, schematic

   ========== ===== ======= ======= ======= ======= ======= ======= ===== ========== ========== =========
   corner     L um  0.1 nA  0.3 nA  1 nA    3 nA    10 nA   30 nA   n     Ispec nA   Cgs fF/um2 Cgd fF/um
   ========== ===== ======= ======= ======= ======= ======= ======= ===== ========== ========== =========
   tt         0.18  0.146   0.185   0.227   0.266   0.308   0.349   1.36  233        4.24       0.48
   tt         0.25  0.144   0.181   0.222   0.259   0.300   0.339   1.31  213        3.82       0.50
   tt         0.50  0.135   0.171   0.210   0.245   0.285   0.322   1.25  202        3.27       0.60
   tt         1.00  0.128   0.163   0.201   0.236   0.275   0.312   1.23  198        3.01       0.84
   slow_cold  0.18  0.250   0.283   0.321   0.354   0.392   0.427   1.31  184        3.98       0.45
   slow_cold  0.25  0.237   0.270   0.306   0.339   0.376   0.410   1.27  173        3.51       0.46
   slow_cold  0.50  0.222   0.254   0.288   0.320   0.356   0.390   1.23  171        2.84       0.47
   slow_cold  1.00  0.213   0.244   0.279   0.310   0.345   0.379   1.21  170        2.48       0.50
   fast_hot   0.18  0.014   0.060   0.110   0.156   0.206   0.253   1.40  312        4.97       0.57
   fast_hot   0.25  0.021   0.065   0.113   0.156   0.204   0.250   1.34  278        4.70       0.65
   fast_hot   0.50  0.019   0.061   0.106   0.147   0.193   0.236   1.27  259        4.38       1.01
   fast_hot   1.00  0.014   0.054   0.099   0.139   0.184   0.226   1.25  251        4.23       1.76
   ========== ===== ======= ======= ======= ======= ======= ======= ===== ========== ========== =========

The kit's PMOS has a low threshold, so weak inversion sits between 0.1 and 0.35 V of VSG at
tt. Slow_cold adds about 0.09 V to VSG at a given density and fast_hot takes about 0.12 V
away. Length buys little VSG (about 10 mV from 0.25 to 1 um) and costs gate capacitance in
proportion, so the followers are as short as gds allows.

Segmented M2
------------

M2 of each bank and side is a base unit, always on, and binary segments of 1, 2, 4, 8, 16 and
32 units. Each segment has a PMOS switch in series with its drain, closed by its code bit
through a least-size inverter, so (code + 1) units carry the branch current and M2's current
density is the same at every code. Every segment keeps its gate on the other side's A and its
source and bulk on B. The switch's bulk sits on its own source, in a small well of its own.
The schematic is written by ``xschem/lecbiquad_core.py`` from its size table.

.. table:: Core sizes (per side)

   ====================== =========================== =========================== =========================================
   device                 bank H                      bank L                      reason
   ====================== =========================== =========================== =========================================
   M0                     200 / 0.5 um, 20 fingers    20 / 0.5 um, 2 fingers      weak inversion at code 63, VSDsat 4 UT
   M1                     380 / 0.18 um, 38 fingers   60 / 0.18 um, 6 fingers     the sum VSG1 + VSG2 hangs on W1 W2
   M2 unit                2.2 / 0.18 um               0.3 / 0.18 um               64 units, one finger each
   switch unit            0.5 / 0.13 um               0.15 / 0.13 um              drop of a few mV (table below)
   dummy finger           0.54 / 0.18 um              0.15 / 0.18 um              see Q over the code
   dummy fingers, bit k   2^k, and 43 for bit 5       2^k, and 48 for bit 5       the MSB's dummy against the X wires
   dummy switches         as the switch unit          as the switch unit          SWA to A, SWB to B
   C1, C2 (26.5 fF MIM)   1, 0 units                  24, 9 units                 Q near 0.71 with the dummies
   CN1, CN2               4, 0 units                  none                        see neutralisation
   ====================== =========================== =========================== =========================================

Bank L is not a tenth of bank H. Its devices are a small part of its node capacitance, so M1
is twice a tenth wide for headroom, and its M2 unit of 0.3 um is near the least width the
kit allows. Those narrow units are simulated as drawn (one finger each); at tt they need about
10 mV more VSG than the 10 um characterisation gives at the same current per square.

The ``sat`` bench prints VSG2 and VSD2 of side P at rest (no tone), and the switch's drop
(drain of the 32-unit segment against A at code 63). Extracted core, schematic DAC, replica
and buffers:

.. table:: M2 at rest, ``signoff sim signoff/lecbiquad.toml sat --corner C``, extracted

   ========== ===== ===== =========== =========== =========== ==================
   corner     range code  VSG2 mV     VSD2 mV     switch mV   saturation margin
   ========== ===== ===== =========== =========== =========== ==================
   tt         low   0     275.7       275.7       0           123.8 mV
   tt         low   63    274.5       273.8       0.7         122.1 mV
   tt         high  0     285.6       285.6       0           133.7 mV
   tt         high  63    284.3       281.6       2.6         130.4 mV
   slow_cold  low   0     370.2       370.2       0           147.2 mV
   slow_cold  low   63    368.7       367.8       0.9         23.6 mV
   slow_cold  high  0     367.6       367.6       0           136.2 mV
   slow_cold  high  63    365.9       363.5       2.5         13.3 mV
   fast_hot   low   0     165.3       165.4       0           (0.2 mV)
   fast_hot   low   63    154.4       153.8       0.6         (-11.1 mV)
   fast_hot   high  0     194.4       194.4       0           (28.5 mV)
   fast_hot   high  63    184.0       180.9       3.1         (15.7 mV)
   ========== ===== ===== =========== =========== =========== ==================

VSG2 = VSD2 now holds within 11 mV from code 0 to code 63, against a fall of n UT ln 64
(about 0.16 V) in one M2. The least VSD2 is 5.2 UT (154 mV at 70 C), and the largest switch
drop is 3.1 mV against the 15 mV budget. The saturation row is judged at slow_cold only, where
the least margin is 13.3 mV (M0 of bank H, code 63). The fast_hot margins in brackets are not
a row: there the 100 mVpp tone takes M2 of bank L under 4 UT at its peaks, and the project's
row ``hd3_code0`` holds the distortion that this could bring (below).

Headroom attempts, segmented M2
-------------------------------

The bound is VSG1 + VSG2 at code 63 of the high range, slow_cold, read as the least saturation
margin of the ``sat`` bench (schematic core with estimated wires, bank H first).

.. table:: ``sat`` at slow_cold, schematic

   ====================================================== ============ ===========
   sizing                                                 margin, high margin, low
   ====================================================== ============ ===========
   M1 290 um, M2 141 um, L 0.18 um (bank L a tenth)       5.3 mV       2.2 mV
   M1 at L 0.13 um (same widths)                          -6.7 mV      -9.8 mV
   M1 380 um in bank H, 60 um in bank L, M2L 0.4 um units 13.3 mV      37.5 mV
   as above, M2L 0.3 um units                             13.3 mV      23.6 mV
   ====================================================== ============ ===========

- At L = 0.13 um the kit's PMOS needs about 12 mV more VSG at the same current per square,
  which outweighs the squares gained, so M1 stays at 0.18 um.
- Width to M1 rather than M2: in weak inversion the sum hangs on W1 W2, and a micron of M1
  costs less capacitance at A than a micron of M2, whose Cgd is seen crosswise.
- Bank L's M2 went back from 0.4 to 0.3 um units to raise VSG2 at fast_hot (166 mV at code 0
  against 157 mV), at 14 mV of its headroom.

Cutoff against the code (release 3)
-----------------------------------

This section describes the core of release 3, before the complementary dummies (next section).
An off segment's drain follows B, so its Cgd moves from A-to-A crosswise to A-to-B crosswise,
and node A loses capacitance towards code 0. The ``caps`` bench printed the totals for each code
(extracted core of release 3, tt, probed at a fixed 500 MHz and 50 MHz):

.. table:: Node totals and cutoff against the code, tt, extracted, release 3

   ===== =========== =========== ============== =========== =========== ==============
   code  A, low pF   B, low pF   fc / law, low  A, high pF  B, high pF  fc / law, high
   ===== =========== =========== ============== =========== =========== ==============
   0     0.856       0.465       1.09           0.771       0.516       1.24
   31    0.884       0.461       1.04           0.865       0.518       1.10
   32    0.884       0.460       1.03           0.867       0.517       1.10
   63    0.910       0.456       1              0.971       0.517       1
   ===== =========== =========== ============== =========== =========== ==============

"fc / law" is fc(code) / ((code + 1) fc(63) / 64). The lift at low codes comes from the
smaller A and from the higher Q that follows (peaking 0.45 dB at code 0 of the high range,
slow_cold). It is smooth in the code, so the steps stay even: the ``mono`` bench gives no
reversal and an MSB step of 1.03 LSB at tt and 1.06 LSB at fast_hot (extracted, nominal).

We tried the plan's compensation, MIM at A that the top bits switch to VSS while they are off
(schematic, tt, before the layout): 4, 2 and 1 units of 26.5 fF on bits 5, 4 and 3 of bank H
and one unit on bit 5 of bank L.

.. table:: MIM trim at A, ``ac`` at codes 0 to 63, tt, schematic

   ============================ =============== =============== ==================== ====================
   case                         fc/law, code 0  fc/law, code 0  MSB step, low range  MSB step, high range
                                (low)           (high)
   ============================ =============== =============== ==================== ====================
   no trim                      1.08            1.26            0.96 LSB             1.08 LSB
   trim on the top bits         1.05            1.05            1.89 LSB             1.77 LSB
   ============================ =============== =============== ==================== ====================

The trim flattens the law but breaks the steps. From code 31 to 32, bits 0 to 4 turn off, and
the bits without trim (0 to 2 in bank H, 0 to 4 in bank L) leave their Cgd uncompensated,
while the MIM of bit 5 is taken off at once. The step at the MSB then grows by the whole
trim error, and the msb_step row (at most 1.5 LSB) fails. A trim that covers every bit would
need units of 3.5 fF that follow Cgd over the corners. We keep the smooth law without trim,
since no row binds on it (fc at code 0 has a margin of three to one) and the model carries
Cgd2 for each code.

Q over the code
---------------

The ``ac`` bench fits (b0 + b1 s + b2 s^2) / (1 + s / (Q w0) + s^2 / w0^2) to the response at the
active bank's B nodes from 0.1 to 3 fc (``lecbiquad/measure.py``, ``fit_biquad``). The numerator
takes up the feed-forward zeros, so Q is that of the core's poles: on the core of release 3 a
fit without it moved by up to 0.16 with the band, and one on the outputs read 0.1 high, since
the buffers' pole at 4 to 5 fc bends the response. The project's row ``q_fit`` holds it within
0.707 +- 0.03 at codes 0, 7, 31 and 63 of both ranges at every corner.

.. table:: Fitted Q of the core of release 3, ``signoff sim signoff/lecbiquad.toml ac --corner tt``, extracted

   ===== ====== ====== ======= =======
   range code 0 code 7 code 31 code 63
   ===== ====== ====== ======= =======
   low   0.743  0.737  0.722   0.699
   high  0.851  0.839  0.792   0.733
   ===== ====== ====== ======= =======

Each open segment's Cgd2 moves from A'-to-A to A'-to-B as its drain follows B, so Q rises as
the code falls. Every segment now has a complementary dummy: the same device with its gate on
the other side's A and its bulk on B, whose joined source and drain (node X) go to its own A
through SWA while the segment is open and to B through SWB while it conducts. SWA is the
segment's switch with the bit in place of its inverse. The capacitance that D moves between A
and B, X moves back, at every code and corner, so both nodes sit at their largest total at every
code: B as at code 63 without the dummies and A as at code 0. C2 of bank H therefore came down,
from 4 units to none.

The dummies were sized in three steps, each on the fitted Q and the MSB step:

- Schematic, tt, high range (no wires): no dummy gave Q 0.843 to 0.731 from code 0 to 63, a
  dummy of half a unit (1.1 um a unit in bank H, 0.15 um in bank L) 0.755 to 0.781, so it
  overcompensated; 0.9 um gave 0.734 to 0.746 with C2 of bank H at 2 units.
- The first drawn core (commit 1ba4fe8) held Q flat (0.756 to 0.763 low, 0.778 to 0.792 high,
  tt) but gave an MSB step of 0.59 LSB on the low range and 0.41 LSB on the high range
  (``mono``, tt, nominal), with the law at 0.94 below code 32. Part of it was Magic's lumped
  source area on the dummies (design failures). The rest is the wire of X, which carries more
  than D (SWB's gate line and the dummy's gate strap to A'), by a part that does not scale with
  the weight: 3.5 to 24 fF on X against 2.4 to 15 fF on D. Dropping X's couplings in a copy of
  the netlist took the steps to 1.13 and 0.99 LSB, each class of coupling (to VSS and the bit
  lines, to A', to B) doing part. From code 31 to 32 five such overheads leave for one, so the
  MSB's dummy was made larger, which X's wire cannot be made smaller: a copy with the MSB's
  dummy 1.5 times its weight gave 0.85 and 1.42 LSB, half its weight 0.52 and -0.30 LSB.
- Drawn again with dummy fingers of 0.54 um in bank H (43 for bit 5) and 0.15 um in bank L (61
  for bit 5), with C2 and CN2 of bank H out and C2 of bank L at 9 units: the low range's MSB
  step read 1.21 to 1.37 LSB over the corners, too near 1.5 LSB for 3 sigma. With 48 fingers
  for bit 5 of bank L and one unit of C1 in bank H it reads 0.98 to 1.11 LSB (nominal), and
  the sizes stand.

CN2 was the neutraliser of Cgs2 (A to B). With the dummies it cost Q and fc more than it gave,
and without it the attenuation at 10 fc is at least 37.1 dB against the row's 34 dB, and the
rejection at 4 fc of the ``tran`` rows 25.0 dB against 15 dB (release 3: 43.6 and 27.5 dB).

.. table:: Fitted Q, ``signoff run signoff/lecbiquad.toml`` in the CI run of a283e0f, extracted

   ========= ===== ====== ====== ======= =======
   corner    range code 0 code 7 code 31 code 63
   ========= ===== ====== ====== ======= =======
   tt        low   0.706  0.712  0.717   0.727
   tt        high  0.699  0.709  0.710   0.716
   slow_cold low   0.701  0.707  0.711   0.719
   slow_cold high  0.703  0.712  0.711   0.716
   fast_hot  low   0.700  0.705  0.710   0.720
   fast_hot  high  0.694  0.702  0.701   0.706
   ========= ===== ====== ====== ======= =======

Q now spans 0.694 to 0.727 over codes and corners, against 0.699 to 0.851 before. It still rises
by about 0.02 towards code 63 in bank L, where the MSB's large dummy overcompensates, and the
window keeps 0.010 at tt, code 63 of the low range. In the same run ``msb_step`` read 0.80 to
1.25 LSB (3 sigma of 20 samples, slow_cold and fast_hot), ``monotonic`` no reversal in any of
the 60 samples, and fc at code 63 of the high range at least 22.99 MHz (slow_cold).

.. table:: Node totals (``caps``, probed at 20 times each code's cutoff) and fc against the law (``ac``), tt, extracted, commit e068ae4

   ===== =========== =========== ============== =========== =========== ==============
   code  A, low pF   B, low pF   fc / law, low  A, high pF  B, high pF  fc / law, high
   ===== =========== =========== ============== =========== =========== ==============
   0     0.996       0.512       0.987          0.945       0.472       1.046
   31    0.971       0.511       0.982          0.943       0.456       1.010
   32    0.969       0.506       0.982          0.933       0.451       1.016
   63    0.943       0.519       1              0.940       0.486       1
   ===== =========== =========== ============== =========== =========== ==============

Against release 3 (A of bank H from 0.771 to 0.971 pF over the code, fc / law 1.24 at code 0),
A moves by 1.3 % in bank H and 5.5 % in bank L, where the MSB's dummy is large. What is left of
the law at low codes on the high range is the replica's copy error (+6 % at code 0, tt).

The step response shows it (``make sweeps``, the ``step`` bench, 50 mV differential step after
the bias hold, whole filter with the buffers, extracted; release 3 from the same sweep on its
core, commit fc1e2a6). A Butterworth biquad alone overshoots by 4.3 %.

.. table:: Step overshoot, %, high range, extracted

   ========= ======= ================== ====== =================
   corner    code 31 code 31, release 3 code 0 code 0, release 3
   ========= ======= ================== ====== =================
   tt        4.71    7.90               4.50   10.79
   slow_cold 4.71    8.16               4.56   11.00
   fast_hot  4.32    7.10               4.52   10.43
   ========= ======= ================== ====== =================

Core layout
-----------

The core is drawn by ``layout/lecbiquad_core.tcl`` with the kit's Magic generators, every size
read from the netlist that xschem writes (``make layout``). From the bottom: bit inverters,
bank L, bank H, bank H's MIM block, bank L's MIM block. In each bank the M0 pair shares one VDD
well with its drain columns in ABBA order, and M1 is split P | N | P in three wells. Sources and
ties run in a Metal1 band under each strip. Drains, gates and bands reach Metal3 buses between
the rows. The MIM units (4.2 um) stand in columns of one top node, strapped on TopMetal1, in
mirrored column pairs inside a ring of dummies.

Each side's M2 segments are contiguous in one strip on B, ordered by size towards the middle of
the row (see the design failures for why M2 is not interleaved). Beside them, in a second well
on B, each segment's SWB sits in the same order with the segment's complementary dummy over it,
and side N mirrors side P. Over the segments stand the A clamp and SW6 to SW1, packed from the
outer end, and over each SWB and dummy stands its SWA, every switch in a well of its own. The
dummies are wired on Metal1 only. Their source band (X) runs on over SWB, whose drains end on
it, and X rises from that band to a bus next to its D bus. The shorter bus of each pair is
drawn on to the other's length, and P and N buses share tracks in the D band. The gates of a
side's segments and dummies meet on one Metal1 line, which goes up near the middle to the other
side's A bus. The source bands of the segments and SWB form one rail that goes down to B near
the middle. The unit's drain rises into a drain column of SW6, and both A buses lie lowest in
the A band, so A stays out of the D band.

The cell is 55,710 um2 (``signoff run signoff/lecbiquad_core.toml``, figure area_um2, commit
65bc968), against 25,892 um2 before the dummies. ``signoff run signoff/lecbiquad_core.toml``
gives zero DRC errors on the kit's deck, an LVS match, the row core_fc_high_code63 met at every
corner, and the planted layout fault (a Via1 left out on the bit inverters' NMOS drains) caught
by LVS.

Capacitance of the core's nodes, wire estimate of the first release against Magic's
extraction (capacitance only, all coupling summed), and the n-well estimate against the wells
drawn (NWell area and edge in the GDS times the kit's ddnwpsub junction):

.. table:: Node capacitance, fF, per node

   ========= ============== =============== ============== ============
   node      wire, estimate wire, extracted well, estimate well, drawn
   ========= ============== =============== ============== ============
   AHP, AHN  10, 10         85, 91          40, 40         62, 47
   BHP, BHN  10, 10         46, 47          23, 23         60, 54
   ALP, ALN  5, 5           85, 90          18, 18         34, 20
   BLP, BLN  5, 5           50, 44          12, 12         51, 47
   ========= ============== =============== ============== ============

The wire on A is mostly the riser and bus from the devices to the MIM block, and the wells are
dominated by their edge. The table is the core of release 2. With the dummies (commit 65bc968,
folded extraction) the wires are 110 and 112 fF on AHP and AHN, 48 and 50 fF on BHP and BHN,
120 and 119 fF on ALP and ALN, and 70 and 64 fF on BLP and BLN. Each B now has two wells, one
under the segments and one under SWB and the dummies, with 351 um2 and 201 um of edge in bank H
(118 fF) and 282 um2 and 212 um in bank L (120 fF). The drawn wells replace the estimates in ``spice/lecbiquad.spice``,
and the core's wire estimates are gone, since every run now simulates the extracted core.
Together they took fc at code 63 of the high range, slow_cold, from 21.2 MHz (schematic with
estimates) to 19.3 MHz, under the 20 MHz row. A has no MIM left in bank H, so we took it from
the neutraliser of Cgs1 (CN1 from 8 to 4 units, 106 fF against a Cgs1 near 230 fF) and trimmed
C2 of bank H from 6 to 4 units for Q, and bank L's MIM from 28 and 14 to 24 and 12 units. The
extracted cutoff at slow_cold is then 22.4 MHz and 2.25 MHz (``ac``).

One M2 cannot hold both headroom bounds (first release)
-------------------------------------------------------

The two bounds pull the current density of M1 and M2 in opposite directions.

- VSG1 + VSG2 at most 0.711 V at code 63 of the high range at slow_cold needs about 3 nA per
  square in both devices (0.354 V each at L = 0.18 um).
- VSG2 at least 3 UT (89 mV at 70 C) at code 0 at fast_hot needs at least 0.5 nA per square
  at code 0, so 32 nA per square at code 63, where slow_cold gives VSG2 = 0.43 V.

The two needs are 0.36 V apart while the window between them is 0.711 - 0.354 - 0.089 =
0.27 V, and no length changes that by more than 20 mV. Even with both held, 3 nA per square
gives device capacitance near the whole node budget: at 3.5 uA, W/L of 1,170 at L = 0.18 um
gives Cgs of about 0.16 pF per follower plus 0.1 pF of Cgd, and the device-limited cutoff
(no MIM at all) is about 30 MHz at tt in the core sweep.

The first cut takes the compromise that keeps every cutoff, Q and stopband row and leaves the
two headroom ends short:

- M1 (W 200 um, L 0.18 um, 3.2 nA per square at code 63 of the high range) and M2 (W 60 um,
  10.5 nA per square). In weak inversion gm does not depend on W, so M2 is made narrower than
  M1 to take its Cgs off node B and to raise VSG2 by n UT ln 3.3 at every code.
- Core sweep at slow_cold, 3.5 uA: VSG1 = 0.352 V and VSG2 = 0.393 V, sum 0.745 V, so VSD0
  is 60 mV against 94 mV (4 UT). The saturation row is expected to miss by about 35 mV there.
- Core sweep at fast_hot, 55 nA (code 0 of the high range): VSG2 = 64 mV (2.2 UT) and the
  core's DC gain is -3.9 dB against the row's -3.0 dB floor.

The architecture therefore went back for review with these numbers, and the segmented M2
above is the result.

Core sizing (first release)
---------------------------

Node totals came out at 0.92 pF on A and 0.46 pF on B in bank H (from fc and Q in the core
sweep), close to the 1.0 and 0.5 pF of the plan. The MIM capacitors made up what the devices
did not give. The second release counts the extracted wires and the drawn wells as well (see
Core layout).

Gate-source capacitance neutralisation
--------------------------------------

Cgs1 joins the input to A and Cgs2 joins B to the other side's A. Neither goes to ground, so
each feeds the input forward past the integrators, and the stopband levels off. In the core
sweep at tt (bank H, 3.5 uA) the attenuation at 10 fc was 28 dB with no neutralisation,
against 40 dB for the all-pole response. Bank H therefore carries two MIM capacitors a side:
120 fF from the opposite input to A, which cancels Cgs1 in differential mode, and 35 fF from
A to B on the same side, which cancels Cgs2. Both load their nodes and count in the totals.
With them the core sweep gives 41 dB at 10 fc and 24.5 dB at 4 fc. Bank L needs none, since
its Cgs is about 1 % of its node capacitance.

In the second release M1 of bank H is 380 um and its Cgs1 near 230 fF. A full neutraliser would
add as much again to A, which the extracted cutoff cannot afford, so CN1 is 4 units (106 fF)
and CN2 3 units (80 fF). The attenuation at 10 fc is still 43 to 47 dB at codes 0 and 63
(``ac``, every corner), against the project's row of 34 dB.

Headroom attempts (first release)
---------------------------------

Three sizings of the bank H followers were run in the core sweep at 3.5 uA (MIM 0.5 pF at A
and 0.2 pF at B, no neutralisation, L = 0.18 um, M0 ideal). Slow_cold has 0.275 V at the input.

.. table:: Core sweep, schematic

   ============== ============== =================== ============== ======================
   M1 W           M2 W           VSG1 + VSG2, ss     fc, ss         VSG2, ff, code 0
   ============== ============== =================== ============== ======================
   100 um         100 um         0.744 V             19.9 MHz       48 mV, gain -7.2 dB
   200 um         200 um         0.710 V             19.6 MHz       below 48 mV
   200 um         100 um         0.728 V             22.1 MHz       48 mV, gain -7.2 dB
   200 um         60 um          0.745 V             21.6 MHz       64 mV, gain -3.9 dB
   ============== ============== =================== ============== ======================

- Equal widths of 200 um meet the headroom bound but lose cutoff to Cgs, since fc at slow_cold
  falls below 20 MHz, and VSG2 at fast_hot falls further.
- A narrower M2 buys cutoff (less capacitance at B) and VSG2 at fast_hot, and pays in headroom.
- The last line is the first cut. Neutralisation and the final MIM values then took fc at tt
  to 24.7 MHz (sign-off run, ac, tt).

None of the three holds both ends, so the saturation row at slow_cold and the DC gain at
fast_hot, code 0, stay in ``signoff/pending`` with the figures of the sign-off run.

DAC
---

The unit is a PMOS current source of 2 um by 30 um (60 um2), long so that gm/ID is low, with
minimum-size PMOS steering switches. IREF runs into 18 NMOS units. One of them feeds the PMOS
reference diode (10 unit copies), and RANGE adds nine more, so Iu is IREF/180 or IREF/18.
The NMOS mirror is cascoded. The block bench (``ngspice -b benches/blocks/dac.sp`` from the
project's root) loops over the three corners. It gives IOUT within 0.85 % of (code + 1) Iu
(fast_hot the worst), both ranges, with IOUT held at 0.25 and 0.75 V, and its smallest step
is 0.984 Iu.

The MSB step is held by the msb_step row at 0.5 to 1.5 LSB (3 sigma about the mean). The first
release read 0.618 to 1.439 LSB at fast_hot through the whole filter, where the DAC alone gave
a sigma of 0.067 LSB. On the same 20 seeds the IOUT step was 1.020 +- 0.066 LSB and the fc step
on a 40 a decade grid 1.023 +- 0.068 LSB, while the fc step on the old 10 a decade grid of
``mono`` read 1.086 +- 0.118 LSB, so the grid caused the spread (see the design failures). We
also doubled the unit's width for margin:

.. table:: MSB step of IOUT, DAC block bench, 20 seeds, schematic

   ========== ============================== ==============================
   corner     1 x 30 um unit                 2 x 30 um unit
   ========== ============================== ==============================
   tt         1.023 +- 0.076, 0.795..1.250   1.017 +- 0.064, 0.826..1.207
   slow_cold  1.025 +- 0.083, 0.775..1.274   1.018 +- 0.070, 0.809..1.228
   fast_hot   1.020 +- 0.067, 0.820..1.219   1.015 +- 0.055, 0.849..1.181
   ========== ============================== ==============================

The DAC alone now keeps its 3-sigma band at least 0.27 LSB inside 0.5 to 1.5 LSB at every
corner, which leaves that much for the core's part of the step. Through the whole filter
with the extracted core, the CI run of the commit that records it in the README read 0.841 to
1.258 LSB over the three corners (``msb_step``, 3 sigma of 20 samples), the greatest at
slow_cold: a margin of 0.24 LSB to 1.5 LSB and 0.34 LSB to 0.5 LSB. Width rather than length was
added, because gate leakage into BIAS grows with L squared at a given current: a 2 x 60 um
unit read Iu 4 % low at fast_hot. The wider unit costs start-up time, since IREF/18 charges
74 unit gates: IOUT came within 1 % in 138 us after the ramp at code 0 of the low range,
slow_cold, against 84 us with the 1 x 30 um unit.

Replica and buffer
------------------

The replica's IOUT diode and its 1:1 mirror are ``sg13_hv_nmos`` (20 um by 2 um). The thin-oxide
NMOS has a threshold near 0 V at fast_hot, so its diode sat at about 4 mV at 6 nA and the buffer
sink took ten times its share. The M0 copies are exactly the core's M0.

Each buffer holds one NMOS follower per bank (50 um and 5 um by 0.5 um) in one isolbox, with
bulk and isolbox p-well on OUT, on a sink of nine copies of the replica diode. The block bench
(``benches/blocks/replica_buffer.sp``) gives a follower gain of -0.18 to -0.39 dB and a pole
of 3.5 to 5.9 fc over the corners, and 31.8 uA a buffer at code 63 of the high range, tt.

The follower's VGS from the characterisation, ``sg13_lv_nmos`` with bulk on source in an
isolbox, L = 0.5 um:

.. table:: Characterisation, schematic

   ========== ========= ========= ========= ========= =========
   corner     1 nA/sq   10 nA/sq  100 nA/sq 1 uA/sq   3 uA/sq
   ========== ========= ========= ========= ========= =========
   tt         0.035     0.109     0.184     0.280     0.353
   slow_cold  0.124     0.190     0.258     0.345     0.414
   fast_hot   -0.073    0.011     0.097     0.206     0.288
   ========== ========= ========= ========= ========= =========

The replica block bench now sets the core M0's VSD from the B levels of whole-filter operating
points at each corner, range and code, and prints the core M0's current against IOUT:

.. table:: Core M0 current against IOUT, %, ``ngspice -b benches/blocks/replica_buffer.sp``, schematic

   ========== ============ ============= ============= ==============
   corner     low, code 0  low, code 63  high, code 0  high, code 63
   ========== ============ ============= ============= ==============
   tt         +6.8         +3.7          +5.9          +2.1
   slow_cold  +2.4         -2.2          +1.6          -3.9
   fast_hot   +37.7        +7.9          +36.8         +6.3
   ========== ============ ============= ============= ==============

At code 63 the error has two parts. The hv NMOS mirror runs at a larger VDS than its diode,
which adds up to 3.8 % at fast_hot, and M0 at L = 0.5 um sees the core's VSD of 0.13 to 0.79 V
against the copy's 0.2 to 0.35 V. At code 0, fast_hot, the copy's VSG falls near 50 mV, under
4 UT. The plan's 3 % at code 63 is missed at tt (3.7 %), slow_cold (-3.9 %) and fast_hot (up to
7.9 %), so the item stays in ``signoff/pending``. The cutoff rows hold: the lowest fc at code 63
is 22.4 MHz and 2.25 MHz (slow_cold), and the highest at code 0 sits near a third of its bound.
Two changes were tried in the replica block bench and not made:

- An lv NMOS cascode on the mirror (gate on the diode) improves code 0 everywhere and worsens
  slow_cold code 63 to -5.0 and -6.2 %.
- M0 and its copy at L = 2 um (same W) give +2.9 and +1.4 % at tt, -1.2 and -2.8 % at slow_cold
  and +5.5 and +4.1 % at fast_hot at code 63, and +12.8 % at fast_hot, code 0. It quadruples the
  gate capacitance on VBL and VBH, which lengthens start-up, and puts M0 near IC 0.2 at code 63,
  slow_cold (estimated), above the 0.1 under which the saturation bench takes 4 UT, where the
  margin is 13 mV. The model takes the copy error from this bench instead.

The replica had a least-size NMOS between IOUT and VBN with its gate on VDD. It carried no DC
current and made no difference to fc, noise or the tran figures, but at slow_cold and high
codes it was nearly off (body effect), so VBN lagged IOUT by 50 mV at 30 us after the ramp
and was still 23 mV short at 100 us. It is removed, and the buffer sinks take their gate from
the replica's IOUT diode, which was VBN's level anyway.

Power-up
--------

After the supply ramp the bias is slowest at code 0 of the low range, where about 5.6 nA
charges the replica, M0 and sink gates. From the ``tran`` bench's waveforms (outputs' common
mode within 1 mV of its final level):

.. table:: Settling after the ramp, schematic

   ================= ======== =========== ==========
   case              tt       slow_cold   fast_hot
   ================= ======== =========== ==========
   code 0, low       240 us   338 us      132 us
   code 31, low                121 us
   code 63, low                118 us
   code 0, high                38 us
   code 31, high               27.5 us
   ================= ======== =========== ==========

The benches that start from the ramp (``tran``, ``hd3``) wait 1.5 times the slow_cold figure,
1.5 (118 us + 220 us / (code + 1)) on the low range and 1.5 (27 us + 11 us / (code + 1)) on the
high range (``benches/common.sp``). The project's rows function_pass_low0 and
function_reject_low0 hold the filter's function after power-up at code 0 of the low range at
every corner.

In the power-up transient at tt, code 31 of the high range, both outputs first dip (to about
0.13 V near 10 us with the 2 x 30 um DAC unit, near 7 us with the first one) before they rise
to 0.55 V. It is a sequencing effect, not a fault. BIAS falls from VDD on IREF/18 until about
9 us. Then IOUT flows, and the small IOUT node reaches 0.53 V within 1 us, so the buffer sinks
take 9 x IOUT at once while VBH is still 1.14 V, because the mirror has only started to pull
down the large M0H gates. The core's M0 carries nothing yet, B floats near 0.30 V and the sinks
pull OUT down. At 10.5 us VBH reaches 0.98 V, B rises to 0.54 V and OUT recovers. Nothing
latches and the filter is not in use before the bias settles, and delaying the sinks' gate
would only lengthen start-up, so no fix is made.

Model
-----

``lecbiquad/model.py`` is the differential half circuit of the core with the buffer behind it.
Node A is M1's source and M2's drain, node B is M2's source and M0's drain:

- M1 carries gm1 (vA - vin) + gds1 vA to VSS, M2 carries gm2 (vB + vA) + gds2 (vB - vA) from B
  to A (its gate is on the other side's A), and M0 takes gds0 vB from B.
- gm = ID / (n UT), and gds = ID (exp(-VSD / UT) / (UT (1 - exp(-VSD / UT))) + 1 / VA), the
  weak-inversion drain term with channel-length modulation.
- (G + sC) [vA, vB] = -(G_in + s C_in) vin, where C holds the node totals and the residues of
  the floating capacitances (Cgs1 against CN1, Cgs2 and Cgd2 of M2, and the dummies).
- The buffer is A0 / (1 + s / wb) with its input conductance at B.

With gds = 0 and no floating capacitance this is 1 / (s^2 C1 C2 / gm^2 + s C1 / gm + 1). The
model finds fc on ``|H|``, Q and f0 from det(G + sC), the DC gain, HD3 at fc/5 from both sides in
time with each device on its exponential law and its drain factor, and the output noise from
10 Hz to fc from the channel and flicker noise of M0, M1, M2 and the buffers, read from the core's
noise run, with the source resistors' thermal noise (below).

The ``model`` bench (``benches/model.py``) reads every parameter from block runs at the corner
being judged, through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``:

- the DAC with the replica as its load, IOUT at all 64 codes of both ranges (reltol 1e-6);
- the extracted core with its wells, biased through the replica from an ideal IOUT equal to
  the DAC's, with the buffers on their 1 pF loads and ideal inputs, at codes 0, 7, 31 and 63 of
  each range. An operating point gives the node voltages. A current into A, a current into B
  and a drive at the input, each differential and at the law's cutoff of that code, give the
  2 x 2 admittance of A and B and the input's column. Its real part is G, from which gm1, gm2,
  gds1 and gds2 follow, and its imaginary part over w is C. ID is read from a copy of M0 whose
  drain is held at B, since the core's supply also carries the idle bank's leakage. The same
  drive gives the buffer's gain at a hundredth of the cutoff and its pole from its phase.
- the whole filter (``benches/common.sp`` around the top level) at codes 0, 7, 31 and 63 of both
  ranges, which is what the model is held to.

Between the core points the model interpolates ID / IOUT (the replica's copy error), n, VA and
the node voltages in log current, and takes C linear in the code between codes 0 and 63: each
unit of M2 moves its Cgd from A-to-A to A-to-B when its switch opens. The bench prints
``fc_err_pct`` for the row ``model_fc`` and the model's MSB step from its law of the code
(``msb_step_lsb``, row ``model_msb_step``), and writes ``model_table.csv`` with every code of both
ranges into its run folder.

.. table:: Parameters read by ``signoff sim signoff/lecbiquad.toml model --corner C`` (commit ca3a289), extracted core

   ========= ===== ==== ======= ========= ===== ===== ============ ========= ======
   corner    range code IOUT    ID / IOUT n1    n2    VA1, VA2 (V) pole / fc A0
   ========= ===== ==== ======= ========= ===== ===== ============ ========= ======
   tt        low   0    5.63 nA 1.068     1.377 1.482 2.2, 2.4     4.95      0.9735
   tt        low   63   360 nA  1.037     1.361 1.482 2.3, 2.4     4.13      0.9673
   tt        high  0    56.2 nA 1.060     1.375 1.391 2.1, 2.0     4.80      0.9726
   tt        high  63   3.6 uA  1.020     1.361 1.392 1.8, 1.9     4.50      0.9661
   slow_cold low   0    5.1 nA  1.024     1.319 1.397 2.1, 2.3     5.34      0.9662
   slow_cold low   63   326 nA  0.978     1.308 1.396 2.0, 2.3     4.46      0.9599
   slow_cold high  0    50.9 nA 1.016     1.317 1.332 2.0, 1.9     5.02      0.9656
   slow_cold high  63   3.26 uA 0.961     1.308 1.332 1.6, 1.8     4.69      0.9593
   fast_hot  low   0    6.47 nA 1.380     1.430 1.549 1.9, 1.8     3.77      0.9779
   fast_hot  low   63   411 nA  1.079     1.402 1.546 2.5, 1.6     3.89      0.9725
   fast_hot  high  0    64.2 nA 1.373     1.427 1.442 2.0, 1.8     3.79      0.9773
   fast_hot  high  63   4.1 uA  1.063     1.402 1.436 2.0, 1.7     4.39      0.9706
   ========= ===== ==== ======= ========= ===== ===== ============ ========= ======

``pole / fc`` is the buffer's pole against the model's cutoff at that code, and A0 the buffer's gain.

The copy error ID / IOUT - 1 runs from +2 % at code 63 to +7 % at code 0 at tt, from -4 % to
+2 % at slow_cold, and from +6 % to +38 % at fast_hot, as the replica block bench found. The cutoff rows hold with it, and the
model carries it at each code instead of a fixed ratio. The agreement of model and extracted
filter at every judged corner is in the datasheet (``doc/datasheet.rst``); in the runs that
built the model it was within 0.36 % at codes 0 and 63 and within 0.71 % at codes 7 and 31.
HD3 agreed within 2 dB at tt (-72.5 against -73.2 dBc at code 63 of the high range) and at
fast_hot, code 0 of the low range (-56.1 against -54.5 dBc), where M2 of bank L nears its drain
term under the tone.

The first model counted shot noise only and read 120 to 135 uVrms at every code, where
``.noise`` gives 453 to 490 uVrms at code 0 of the low range (``make sweeps``): below about
1 MHz of cutoff the band from 10 Hz holds mostly flicker noise. The model bench now runs
``.noise`` on the core at 100 Hz with every source written out, and sums ngspice's sources by
block (core, buffers) and by PSP's label (``idid`` and ``igig`` for channel noise, ``flicker``).
Each group over its own gain in the half circuit gives four parameters, interpolated in log
current like the others: the channel noise of M0, M1 and M2 against their shot noise (1.64 to
1.74), the buffers' channel noise against 2 x 2 q of their current (0.51 to 0.70), and K of the
flicker noise in M2's drain current and in each buffer's output current. M2 makes nearly all of
the core's flicker noise (192541 of 193410 uV2 at code 0 of the low range, tt, extracted), so
the core's flicker is referred through M2's gain, which rises towards the cutoff faster than H.
The model was then within 0.8 % of ``.noise`` at every swept code and corner
(``signoff sim signoff/lecbiquad.toml model --corner C`` on commit ea62fb8, the core of release
3, against the ``doc/sweeps/noise.csv`` of that core). The noise row holds only code 63 of the
high range, so the low codes' noise is no miss, and the datasheet gives it for every swept code.

Crossings
---------

The sign-off corners join slow with the low supply and cold, and fast with the high supply and
hot. The crossings pair each process with the other ends, and turn the passives against the
transistors. ``make crossings`` runs ``signoff run crossings/lecbiquad_crossings.toml`` outside
CI: the ``ac`` bench at codes 0 and 63 of both ranges at each crossing, and the ``sat`` bench at
ss with bcs passives, 1.08 V, 0 C (the specification's saturation corner with its passives
turned). The core is the extracted one, the DAC, replica and buffers schematic. On the core of
release 4, with its complementary dummies, its verdict was SIGNOFF PASS, every row met, in 21 s
(``make crossings`` on commit cf9814a):

.. table:: Crossings, extracted core of release 4

   ============== ========== ============ ========== ============ =========== ==========
   row            ss, 1.08 V ss, 1.32 V   ff, 1.08 V ff, 1.32 V   ss, bcs     ff, wcs
                  70 C       0 C          70 C       0 C          1.08 V 0 C  1.32 V 70 C
   ============== ========== ============ ========== ============ =========== ==========
   fc_low_code0   37.3 kHz   37.5 kHz     42.7 kHz   35.3 kHz     38.6 kHz    41.6 kHz
   fc_low_code63  2.41 MHz   2.45 MHz     2.25 MHz   2.29 MHz     2.47 MHz    2.19 MHz
   fc_high_code0  400 kHz    406 kHz      462 kHz    384 kHz      398 kHz     468 kHz
   fc_high_code63 24.3 MHz   25.0 MHz     23.0 MHz   23.5 MHz     23.7 MHz    23.4 MHz
   dc_gain, dB    -0.82 to   -0.68 to     -1.09 to   -0.68 to     -0.77 to    -1.02 to
                  -0.73      -0.60        -0.88      -0.62        -0.68       -0.83
   peaking, dB    0 to 0.004 0 to 0.005   0          0 to 0.002   0 to 0.007  0
   saturation, mV                                                 13.3 to 147
   ============== ========== ============ ========== ============ =========== ==========

No block stopped working and no row was missed, so no crossing was added to the project's
configuration. The least cutoff at code 63 of the high range falls at ff, 1.08 V, 70 C
(23.0 MHz, 15 % above the row), the least at code 63 of the low range at ff with wcs passives
(2.19 MHz, 9 % above the row). The peaking of up to 0.44 dB that the core of release 3 showed
here is gone with its Q. The saturation margin is a DC figure, which the passives do not move:
13.3 mV at code 63 of the high range, as at slow_cold.

The core of release 3 gave, in the same run (commit that added this table): fc_low_code0 40.6
to 49.3 kHz, fc_low_code63 2.27 to 2.57 MHz, fc_high_code0 445 to 536 kHz, fc_high_code63 22.6
to 24.3 MHz, peaking 0 to 0.44 dB, every row met.

Fourth-order cascade
--------------------

``lecbiquad4`` (``spice/lecbiquad4.spice``) is a fourth-order Butterworth filter of two biquad
sections on the second-order filter's DAC and replica, tuned by the same code and range. Section
a (``lecbiquad4_a``, Q 0.541) is the core's cell written from a second size table of
``xschem/lecbiquad_core.py``. Section b (``lecbiquad4_b``, Q 1.307, written by
``xschem/lecbiquad4_b.py``) is its NMOS complement. It takes section a's B nodes on its M1 gates
and shifts the signal down by VGS1 + VGS2, so its headroom comes from VDD and no level shifter
is needed. PMOS followers (``lecbiquad4_buffer``) bring the output back up. Both sections invert,
so OUTP follows section b's B node on side P. Every cell is schematic in this release, with
junction areas from the kit's subcircuits, section b's isolboxes as drawn estimates, and the
wire and n-well estimates of ``spice/lecbiquad4.spice``.

.. table:: Sizes of section a (per side), against the core

   ============= ============================ ============================ ==========================================
   device        bank H                       bank L                       reason
   ============= ============================ ============================ ==========================================
   M0            365 / 0.5 um, 37 fingers     28.5 / 0.5 um, 3 fingers     1.8 and 1.4 times the core's current
   M1            1100 / 0.18 um, 110 fingers  190 / 0.18 um, 19 fingers    VSG1 + VSG2 no larger than the core's
   M2, dummies   as the core                  as the core                  the core's segments and dummies
   C1, C2        19, 0 units                  54, 7 units                  Q 0.541 against B's devices and section b
   CN1, CN2      12, 0 units                  none                         about half of Cgs1
   ============= ============================ ============================ ==========================================

.. table:: Sizes of section b (per side)

   ================== =========================== =========================== ==============================================
   device             bank H                      bank L                      reason
   ================== =========================== =========================== ==============================================
   M1 unit            0.295 / 0.5 um (lv NMOS)    0.15 / 1.5 um               64 units, at M2's current per square
   M2 unit            0.59 / 1.0 um (lv NMOS)     0.3 / 3.0 um                VDS2 = VGS2 of at least 4 UT at fast_hot
   M1 supply switch   0.3 / 0.45 um per unit, hv  as bank H                   thick oxide, see below
   M2 switch, dummy   0.15 / 0.13 um per unit     as bank H                   under 1 mV, least size
   M0 sink (hv)       20 / 2 um                   30 / 2 um                   2.2 and 2.5 times its NMOS diode
   sink bias          copy of a quarter of        copy of section a's M0      the sinks follow section a's current
                      section a's M0, hv diode    into an hv diode 12 / 2 um
                      9 / 2 um
   C1, C2, CN1        2, 29, 2 units              45, 114, 1 units            Q 1.307 with the interaction (below)
   ================== =========================== =========================== ==============================================

Section a needs C1 = 3.4 C2, and its B carries its own devices, wells and wires, and section
b's M1 gates and their neutraliser: 0.61 pF in bank H (half circuit, read by the ``model4``
bench, table below). A then needs 2.1 pF or more, and at the core's current w0 would be near
0.6 of the core's (finding 18). Section a runs 1.8 times the core's current in bank H and 1.4 times in bank L.
M1 takes the extra capacitance at A, 2.9 and 3.2 times the core's width, which keeps
VSG1 + VSG2 at the core's, since in weak inversion the sum hangs on W1 W2 / ID^2. The least
saturation margin (``sat4``, slow_cold) is that of section a's M0 at code 63 of the high range,
as in the core.

Section b's M1 is segmented like M2. With gm1 = k gm2 the section gives w0^2 = gm1 gm2 / (C1 C2)
and w0 / Q = (gm1 - gm2) / C1 + gm2 / C2, so at Q 1.307 each 1 % of k moves Q by 1.2 %, and no
C2 / C1 reaches Q 1.307 once k passes 1.17. The plan's whole M1, wide and at a low current per
square against M2 near 1 uA per square, gives k well above 1, and it changes with the code,
since M1 would carry 64:1 of density while M2 holds its own. With every supply switch of M1
closed (a whole M1 of 64 units) the fitted Q of section b fell from 1.30 to 1.20 at code 31 and
to 1.10 at code 0 of the high range (``ac4``, tt, schematic, sizing runs before 730147c). So M1
and M2 are both segmented, and run at one current per square at every code. M1's drain switch
closes to VDD and a supply switch's drop comes out of M1's VDS, near 0.5 V.

Headroom binds at fast_hot, code 0 of the low range, where section a's B sits near 0.37 V: B_n
= B_a - VGS1 - VGS2 must leave the sink 4 UT, and VDS2 = VGS2 must be 4 UT itself. The kit's lv
NMOS needs less VGS at long L (0.11 V at 200 nA per square and L = 4 um against 0.19 V at
0.5 um, fast_hot, VDS = VGS) and its VGS falls under VDS (0.12 V against 0.14 V at L = 2 um,
VDS = 0.8 V), so M1 is short or narrow and M2 long. In bank L a unit of least width is narrow
enough to lose about 60 mV of threshold: M2 of 0.15 / 1.5 um held VDS2 at 2.7 UT and cost 3.5
dB of DC gain at fast_hot, code 0. M2 of bank L is 0.3 / 3 um at the density of M1 (0.15 /
1.5 um), which keeps k near 1 while M2's threshold rises; bank L then needs 2.5 times the
natural current for that density and carries its C1 and C2 in MIM. ``vds4`` holds VDS2 at 4.0
UT or more over all 64 codes of both ranges at fast_hot.

Section b's sinks do not hang on the replica's IOUT diode as planned. Section a's M0 copies
IOUT with an error of up to +37 % at code 0, fast_hot (replica block bench), and section b's hv
sinks copy it within a few percent, so the two sections' w0 parted by up to 18 % at code 0. Each
bank's sinks now take their gate from an hv NMOS diode fed by a PMOS copy of section a's M0 on
the same VB line, and carry the same error.

The two sections interact: section b's Cgs1 ties section a's B to section b's A. With M1 of
section b at L = 1 um and no neutraliser, the cascade's pole pairs came out at 9.0 MHz, Q 0.58
and 16.8 MHz, Q 2.17 where the sections alone were sized for 13 MHz (``ac4``, tt, code 31 of
the high range, sizing runs). M1 of bank H went to L = 0.5 um, a quarter of the gate area, and
CN1 from each side's A to the other side's input cancels the rest, as in the core. The rows
``q4_a`` and ``q4_b`` therefore read the cascade's two pole pairs, fitted from its input pins to
section b's B nodes (``fit_pole_pairs``, 0.1 to 3 fc), and the sizes were set on them at tt,
code 31 of each range, by Newton steps on C1 of section a, both sections' currents and C2 of
section b.

Thin-oxide PMOS supply switches of 0.15 / 0.13 um leaked about 12 nA at fast_hot into A through
the open segments of M1, against the 14 nA of the branch at code 0 of the low range. M1's base
unit turned off, A rose above its gate, and the fitted Q of section b read 1.0 (``ac4``, sizing
runs). The supply switches, the idle clamps and the sink gates' pull-downs are thick-oxide
devices now, which leak a few pA.

Section b's Q moves with the corner, from 1.185 at fast_hot to 1.521 at slow_cold, against 1.270
to 1.343 at tt, while section a's stays within 0.524 to 0.545 (CI run of 66315a5). Three attempts at code 31 of the
high range (``ac4`` at slow_cold and fast_hot, schematic, sizing runs before 730147c):

.. table:: Section b's Q at slow_cold and fast_hot, code 31 of the high range

   ========================================================== ============ ============ ========
   sizing                                                     slow_cold    fast_hot     spread
   ========================================================== ============ ============ ========
   M1 at L = 0.5 um, M2 at L = 1 um (kept)                    1.429        1.221        0.21
   M1 and M2 both at L = 0.5 um                               1.416        1.265        0.15
   M1 and M2 both at L = 1 um, CN1 of 4 units                 1.271        1.153        0.12
   ========================================================== ============ ============ ========

The spread is with the corner, not the code. Section a's PMOS stays in weak inversion, where
section b's NMOS runs near IC 0.3. The ``model4`` bench reproduces it (its pole pairs within 0.003
of the fitted Q): at code 63 of the high range, section b's half-circuit B over A moves from 2.12
at fast_hot to 2.46 at slow_cold, which accounts for a third of the spread, while gm1 / gm2 stays
within 1.6 % of 1. The rest comes with the conductances (M2's VDS2 is 4.4 UT at fast_hot and
11 UT at slow_cold, and the sinks' VDS moves with it), which we have not separated further.
Shorter devices narrowed the spread but raise VGS, which the headroom at fast_hot cannot give.
The row ``q4_b`` stays in ``signoff/pending`` with its figures. The peaking row holds (0.43 dB at
most) and so do the function and attenuation rows.

The PMOS buffer holds one follower per bank (80 um and 8 um by 0.25 um) with its bulk on OUT,
on three PMOS sources of 20 / 1 um that carry 9 x IOUT, mirrored from one such diode that three
copies of the replica's hv diode feed with 3 x IOUT. Its block bench
(``ngspice -b benches/blocks/buffer4.sp``, schematic) gave a gain of -0.06 to -0.20 dB and a pole
of 4.1 to 5.8 fc over the corners, codes and input levels of 0.12 to 0.45 V. At L = 0.5 um the
low range's pole was near 3 fc: the idle bank's follower has its gate at VDD and its bulk on
OUT, so its gate oxide is in accumulation and loads OUT with its whole capacitance. The pair
draws 87 uA at tt, code 63 of the high range.

The ``tran4`` bench runs the locked function rows from a supply ramp like ``tran``, with
trapezoidal steps of an eighth of the stopband period. At code 31 of the high range, tt, it gave
-1.521 dB and 47.22 dB where gear steps of a sixteenth gave -1.521 and 47.09 dB in 590 s against
320 s; gear at an eighth read 48.82 dB, since gear damps the stopband tone. ``hd3_4`` starts
from the operating point with the supply held, not from a ramp, and measures eight periods after
four: the tone's own start settles within a period.

The sections at codes 0 and 63 of both ranges, at every corner:

.. table:: Sections at codes 0 and 63, schematic (branch currents of side P: ``signoff sim signoff/lecbiquad.toml ac4 --corner C`` with the probes of
   the next commit, same figures otherwise; half-circuit node totals: ``model4``; Q and w0: ``ac4``; both from the CI run
   of 66315a5)

   ========= ===== ==== ======= ====== ====== ====== ====== ====== ===== ===== =============
   corner    range code I_a uA  I_b uA A_a pF B_a pF A_b pF B_b pF Q_a   Q_b   w0_b/w0_a-1 %
   ========= ===== ==== ======= ====== ====== ====== ====== ====== ===== ===== =============
   tt        low   0    0.0086  0.0214 1.8    0.424  1.73   3.48   0.539 1.300 +2.1
   tt        low   63   0.533   1.32   1.79   0.426  1.65   3.38   0.536 1.335 +0.8
   tt        high  0    0.109   0.0597 2.34   0.612  0.485  1.09   0.540 1.275 -2.1
   tt        high  63   6.7     3.66   2.42   0.617  0.454  1.04   0.539 1.343 +1.5
   slow_cold low   0    0.00746 0.0187 1.94   0.44   1.91   3.82   0.542 1.326 -0.3
   slow_cold low   63   0.457   1.15   1.93   0.445  1.75   3.67   0.524 1.383 -4.3
   slow_cold high  0    0.0944  0.0519 2.4    0.623  0.506  1.17   0.542 1.315 -7.5
   slow_cold high  63   5.7     3.18   2.48   0.629  0.448  1.1    0.534 1.521 -1.5
   fast_hot  low   0    0.0128  0.0319 1.67   0.409  1.6    3.18   0.541 1.187 +0.0
   fast_hot  low   63   0.634   1.56   1.66   0.409  1.56   3.09   0.542 1.293 +3.9
   fast_hot  high  0    0.161   0.0889 2.3    0.615  0.486  1.02   0.542 1.190 +0.5
   fast_hot  high  63   7.96    4.33   2.36   0.607  0.458  0.97   0.538 1.244 +5.6
   ========= ===== ==== ======= ====== ====== ====== ====== ====== ===== ===== =============

.. table:: Levels at rest, mV (``model4``'s block runs at the DAC's IOUT, CI run of 66315a5, schematic)

   ========= ===== ==== === === === ================= ===
   corner    range code B_a A_b B_b VDS2 of section b OUT
   ========= ===== ==== === === === ================= ===
   tt        low   0    600 406 206 200 (7.7 UT)      446
   tt        low   63   743 537 336 200 (7.7 UT)      724
   tt        high  0    646 419 207 212 (8.2 UT)      447
   tt        high  63   788 567 365 202 (7.8 UT)      752
   slow_cold low   0    802 505 231 274 (11.7 UT)     549
   slow_cold low   63   926 650 393 257 (10.9 UT)     841
   slow_cold high  0    830 509 224 285 (12.1 UT)     542
   slow_cold high  63   953 654 386 268 (11.4 UT)     832
   fast_hot  low   0    365 276 151 125 (4.2 UT)      293
   fast_hot  low   63   513 387 252 135 (4.6 UT)      566
   fast_hot  high  0    435 306 167 139 (4.7 UT)      308
   fast_hot  high  63   584 452 323 129 (4.4 UT)      637
   ========= ===== ==== === === === ================= ===


Section b's w0 follows section a's within 2.3 % at tt (codes 0, 7, 31 and 63) and parts by up to 7.5 % at slow_cold
(code 0 of the high range) and 5.6 % at fast_hot (code 63), against the plan's 2 %: the NMOS's
gm / ID moves with temperature where the PMOS's follows 1 / (n UT). No row holds it, and the
cascade's fc, peaking and attenuation rows hold with it. VDS2 of section b is least at fast_hot,
4.2 UT at rest at code 0 of the low range here and 4.03 UT over all 64 codes (``vds4``, code 1
of the low range); B_n is at least 151 mV there.

The step response at code 31 of the high range (``benches/step4.sp``, 50 mV differential step
after the bias hold from a supply ramp, run by ``signoff sim`` from a copy of
``signoff/lecbiquad.toml`` that lists it, schematic, commit 730147c): overshoot 11.6 % at tt, 13.6 % at slow_cold and 8.1 % at fast_hot, against
10.8 % for a fourth-order Butterworth, settling within 1 % in 0.13 to 0.19 us, and the outputs'
common mode within 1 mV of its level 27.0 to 27.7 us after the ramp, inside the 41 us hold of
``source.sp``.

Start-up calibration
--------------------

At start-up a search sets the code so that the cutoff of ``lecbiquad`` equals a tone of
f_CLK / (4 NDIV) on the range that RANGE selects. A push-pull injector drives the tone into the
inputs, each bank's clocked comparator samples its own B nodes at the tone's 270-degree point and
decides at the 90-degree point, and the logic ``lecbiquad_cal`` runs a binary search on those
decisions. At w0 the core's B lags the tone by 90 degrees, so the difference of B between the
two points is zero there and changes sign with the cutoff error. B is used rather than the
output because the buffer's pole lags 10 to 16 degrees at fc (finding 19).

.. table:: Pins added to ``lecbiquad``

   ============ ========= ===============================================================
   pin          direction function
   ============ ========= ===============================================================
   CLK          in        reference clock, 40 MHz in every bench
   RSTN         in        calibration logic reset, active low, asserted without a clock. It
                          must be low while the supply comes up, also with CAL low, or CLK
                          must run for three cycles. Until then the code, HALF and the tone
                          injector are unknown
   CAL          in        1: the code comes from the search, which starts when RSTN or CAL
                          rises; 0: from D5..D0, DONE low
   NDIV7..NDIV0 in        target: the tone is f_CLK / (4 NDIV)
   DONE         out       the search has ended and holds its code
   CALERR       out       with DONE: the tone lies beyond code 0 or code 63 of the range
   CODE5..CODE0 out       the code in use
   ============ ========= ===============================================================

The logic drives the DAC, the core and the CODE pins through the kit's ``sg13g2_buf_1``, and the
comparators' outputs reach it through the same cell. With CAL low the code mux passes D5..D0 to
those buffers through no flop, so the filter runs on the pins in reset, and after a reset with
or without a clock.

Half a unit
~~~~~~~~~~~

A search on a sign leaves the largest code whose cutoff lies below the tone, up to a whole step
below the nearest code. The plan added half a DAC unit to IOUT during each trial. That moves the
boundary the wrong way: a trial at code c then reads the cutoff of c + 0.5, and the search
leaves floor(x - 0.5) for a target at x on the code scale, where the nearest code is
round(x) = floor(x + 0.5). The DAC therefore takes half a unit away during trials. Its unit that
is always on is split into two halves (``lecbiquad_dac_half``, 1 / 30 um against the unit's
2 / 30 um): one stays on, and the other is steered to the dump while HALF is high. A trial at
code c runs at c + 0.5 units, the search leaves round(x), and with HALF low IOUT is (code + 1)
units as before. The ends are checked at the full current: a result of 63 (or 0) gets one more
decision with HALF low, and CALERR is set if the cutoff of code 63 still lies below the tone (or
that of code 0 above it).

Tone injector
~~~~~~~~~~~~~

``lecbiquad_injector`` copies the DAC's reference diode (REFN, 18 units of 1 / 30 um carrying
IREF) into a PMOS source and an NMOS sink of about 10 uA each, PTAT. TP steers the source into
INP and the sink out of INN, TN the other way, and with both low the two currents run into dump
paths, so that they stay in saturation between the tone's levels. The REFN copy is one whole
DAC unit: in weak inversion shorter copies moved their ratio by -10 to -60 % at slow_cold and
+5 to +80 % at fast_hot. It adds about 220 fF to REFN, 4 % of that node. The block bench
(``benches/blocks/injector.sp``, schematic, 1 kOhm and 0.45 pF at each input, 3.33 MHz
three-level pattern) gave:

.. table:: Tone injector, block bench

   ======================================== ========== ========== ==========
   figure                                   tt         slow_cold  fast_hot
   ======================================== ========== ========== ==========
   source / sink current (uA)               10.07 /    8.77 /     11.75 /
                                            10.13      9.12       11.35
   differential tone at the inputs (+- mV)  20.2       17.9       23.1
   largest side, edge spike included (mV)   10.6       9.3        12.2
   common-mode shift while running (mV)     0.03       0.17       0.20
   delay TP/TN to current, rise/fall (ns)   0.25/0.22  0.34/0.34  0.20/0.15
   supply while running (uA)                15.9       13.5       18.8
   supply off                               0.2 nA     0.01 nA    4.5 nA
   off-state load on each input (fF)        1.28       1.32       1.24
   ======================================== ========== ========== ==========

The side at fast_hot passes the plan's 12 mV for under 1 ns at each edge (settled 11.75 mV).
After EN rises the currents take about 2 us to settle within 0.1 %, since the PMOS bias is fed
by IREF/18, so the logic raises EN at the start of the settle count.

Logic
~~~~~

``rtl/lecbiquad_cal.sv`` is a state machine of four states. IDLE passes D5..D0 (CAL low, or
reset). SETTLE holds code 32 with HALF high for a count of its own range, 3,300 cycles on the
high range and 15,000 on the low range: 1.5 times the start-up of code 32 at slow_cold (27.3 and
125 us, the settling of ``benches/source.sp``) at the fastest clock, 80 MHz. The injector is on
from the count's first cycle, at its zero level. SEARCH runs the tone and the strobe of the
selected range, and decides each bit by the majority of 7 strobes (4 agreeing) after 3 tone periods of
settling. FINISHED holds the code with DONE high, HALF low and the injector off.

- The quarter counter runs from N down to 1. A 10-bit level steps by 3 each cycle and is
  inverted at each quarter's end, and its sign gives the three-level tone with
  z = round(N / 3) and no divider.
- tone_p, tone_n, the strobes, HALF and the search code come straight from flops on the rising
  edge of CLK, so that the tone's and the strobe's edges leave the logic together.
- The comparator's output is taken at k = 3N, 2N cycles after the strobe's fall (50 ns at
  NDIV = 1 and 40 MHz), through a two-flop synchroniser.
- RSTN clears the reset chain asynchronously and every other flop through it, so DONE, the
  injector and the search are cleared with no clock. CAL goes through its own synchroniser; a
  change of RANGE or NDIV while CAL is high restarts the search with its settle count, and EN
  falls for that one cycle.
- NDIV = 0 ends at once with DONE and CALERR.

The testbench (``benches/logic/tb_lecbiquad_cal.sv``, run by ``benches/logic/run.py``) is
self-checking around a model of the filter. At each strobe the model's comparator says whether
fc(code) (code + 1 - HALF / 2) / (code + 1) lies below the tone, with fc(code) from
``benches/logic/fc_table.txt`` (``make caltable``, the model at each corner), and it gives x if
the code or HALF changed within two tone periods or the bias has not had its measured start-up,
so a logic that decides early fails. Each search's code, DONE and CALERR are checked against
the same search run on the model, and the code against the code nearest the tone (within one).
The cases are every NDIV from 1 to 255 on both ranges (each at one corner, the three corners in
parallel processes, 3.7 minutes), both ends with CALERR, the settle count, reset during a search
with and without a clock, reset and power-up with CLK held, CAL raised after RSTN, CAL toggled
during and after a search, RANGE and NDIV changed after DONE, a clock that stops and restarts,
and 40 and 80 MHz clocks. Every output bit is checked for x or z after reset and at every
checkpoint (``unknown_outputs``). The model is deterministic, so all 15 votes of a trial agree,
and the majority threshold itself is not exercised. ``run.py --full`` runs every NDIV at every
corner, about three times as long; it was not run.

The logic comes to 381 cells in a plain Yosys ``synth`` of the committed RTL (a first cut had 401,
and 398 mapped to the kit's typical library), against the plan's 300. The settle and quarter counter with its loads (about 75), the
tone level (about 65) and the vote and search (about 80) are the largest parts; the count is for
the flow of the next release to take up.

Comparator
~~~~~~~~~~

``lecbiquad_comparator`` (ports VDD VSS EN INP INN CLK OUT) takes a bank's two B nodes through
minimum transmission gates onto 6 fF MIM capacitors. B sits at 0.43 to 0.95 V over the corners
and codes, and the capacitors take it to the preamplifier's own level, so the front end works
over that whole range at 1.08 V (finding 27). While CLK is low the two gain stages are
auto-zeroed on their capacitors. At CLK's rising edge (the tone's 270 degrees) the auto-zero
opens and stores B and the stages' offsets; while CLK is high the stages amplify the change of
B; at CLK's falling edge (90 degrees) the transmission gates open, which isolates B, and after a
settling delay a StrongARM latch decides on the second stage's outputs into an SR latch. OUT is
therefore the sign of [BP(90) - BP(270)] - [BN(90) - BN(270)], which holds no DC term of the
core, its mismatch included (finding 22). CLK passes first through the injector's own
two-inverter driver, so the sample and the tone's switching leave the logic with the same delay.
EN (the injector's enable) powers the stages, 1.6 to 3.9 uA, only during calibration; with EN
low the cell draws leakage, its output latch is held (OUT low), and B sees the same 6.5 to
7.6 fF whether it runs or not.

Three designs were tried; the third is built.

1. One StrongARM latch on the capacitors (reset to VDD, 1.2 / 0.5 um input pair). With nominal
   models every decision of +-1 mV was right at both ends of B's range, in 0.6 to 1.9 ns, and
   B moved by 1.5 to 2.9 mV at each decision on 6 MOhm and 0.5 pF (mostly common mode, under
   0.1 mV differential). Under mismatch it failed: when the tail fired, the pair's drains fell
   within 0.2 ns and coupled onto the few-femtofarad G nodes, which evened out their difference
   (23 mV on G fell to 2 mV), so the cross-coupled pair's mismatch decided. Three of five seeds
   at tt gave one answer for any input within +-100 mV. Wider input devices cannot help, since
   each input may carry at most about 10 fF (Q's margin), which fixes the attenuation
   Cs / (Cs + Cg).
2. One auto-zeroed preamplifier ahead of the latch (gain about 7). The latch then saw the
   preamplifier's own output offset divided only by that gain: 1 to 14 mV over the seeds.
3. Two auto-zeroed stages, the second fed through 10 fF coupling capacitors and zeroed on its own
   outputs. Offsets over five seeds at tt: -2.12, +1.20, -5.95, +5.11 and +2.04 mV (3.8 mV rms),
   against the 1 mV aimed at. What is left is the charge of the minimum input switches opening
   at CLK's fall, 1 to 2 mV on the capacitors, against 0.05 mV from the auto-zero switches. A
   step of the switch gates one after the other halved it (1.9 mV rms) but added an error of
   1.3 mV for 4.7 mV between the two B levels and got one nominal decision wrong, so both
   gates ramp together.

.. table:: Comparator (third design), block bench ``benches/blocks/comparator.sp``, nominal models

   ============================================= =========== =========== ===========
   figure                                        tt          slow_cold   fast_hot
   ============================================= =========== =========== ===========
   decision time, 1 mV, B at 0.43 and 0.95 V (ns) 11.0        13.9        10.3
   wrong decisions, +-0.3 and +-1 mV, 0.43 to     0           0           0
   0.95 V
   disturbance at B, 6 MOhm + 0.5 pF, peak (mV)  0.59/0.68   0.55/0.48   0.73/1.02
   same, differential peak (uV)                  6.8/13.2    5.0/7.2     7.5/19.2
   load on each input, idle / clocked (fF)       7.0 / 8.2   7.6 / 8.2   6.5 / 6.7
   sample delay after CLK, driver alone (ps)     134 (122)   200 (186)   97 (85)
   B isolated after CLK falls (ns)               12.3        14.7        11.8
   supply with EN high at 3.33 MHz (uA)          3.4         2.0         4.8
   supply with EN low (nA)                       2.6         0.6         40
   ============================================= =========== =========== ===========

At 3.33 MHz one strobe reads about 60 mV of B's difference times the cutoff error before the
attenuation of 0.46 to 0.55, so 3.8 mV of offset is about 6 % of fc, half a code step at code 8
of the high range. Noise per decision is an estimate, 2kT / (Cs a (1 - a)) with a the
attenuation: 2.0 to 2.4 mV rms at B, about 4 % of fc a decision before the majority of 7
(ngspice's transient has no noise, so the runs below are noiseless). The latch's and the stages'
own noise are not in it.

The issue's case of code 0 of the low range has B near 6 MOhm, which the block bench stands in
for with 6 MOhm and 0.5 pF: the differential disturbance there, 5 to 19 uV, is about a
thousandth of the tone's difference at B near w0 (about 14 mV, the input's 20 mV times
|H(w0)| = Q, an estimate from the model's response, not a run).

The calibration bench
~~~~~~~~~~~~~~~~~~~~~

``benches/cal.py`` is a command bench. Its first deck runs ``lecbiquad`` from a supply ramp,
every analog block as transistors and the core extracted, with the logic by d_cosim (Icarus,
``make logic``): the 2 kOhm source at 0.25 V with no signal, RSTN released 2 us after the ramp,
CAL high, and NDIV 3 on the high range (3.33 MHz) or 9 on the low range (1.11 MHz). A multiple of
3 gives the three-level tone exactly. The deck runs for the settle count and the longest search,
and reads DONE, CALERR and CODE5..CODE0 at its end. A second deck then reads the cutoff by AC at
the codes around the result, three on each side and more while the nearest code lies at the
window's edge, with the logic in its CAL-low state, and the bench prints ``code_error`` (the code
left minus the code whose cutoff is nearest the tone) and ``cutoff_error_pct`` beside it.

- d_cosim runs one analysis. A second one in the same run reported "This VVP simulation has
  already run and can not be reused", and its outputs read 0 at an operating point (tried on a
  two-bit mux). So the cutoff is read in its own deck, and every bench that takes an operating
  point (``ac``, ``mono``, ``noise`` and the rest, through ``benches/common.sp``) uses
  ``spice/lecbiquad_logic_cal0.spice``: the logic as it is with CAL low, the kit's buffers
  driven from D5..D0 and every other output held low. Its kit cells are those of the d_cosim
  netlist in the same order, so that a mismatch sample draws the same devices in both decks;
  the bench prints the replica's IOUT node from both decks at the result to show it.
- The radio's reference is a 40 MHz clipped sine through 50 Ohm. A pulse source sets four
  breakpoints a period, at each of which ngspice cuts its step; the sine sets none. The logic
  sees an edge at the first time point after its crossing, so the step is held to 5 ns: every
  edge is taken, and each of the logic's output edges may come up to 5 ns late, independently.
  Between the tone and the strobe that is up to 6 degrees at 3.33 MHz, a jitter of the
  simulation with no bias on average; in silicon both leave flops of the same clock. With a
  stand-in logic that toggled the tone every 100 ns, 5 ns steps took 8 s per simulated
  microsecond at tt, and 2 ns steps with a 5 fF pin load 14.5 s.
- A run of the high range simulates 125 us, two thirds of it the settle count.

Errors designed out, and the runs not made
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench takes three options for these runs: a DC current into BHP and BLP for an offset at B
(``--at offset_na=N``, the AC deck prints the DC difference that it leaves), another target
(``--at ndiv=1`` for 10 MHz, where the input's RC lags 1.4 to 1.9 degrees and the tone is
two-level), and the comparators on the buffered outputs instead of B (``--at output=1``,
finding 19). The runs at 10 MHz and on the buffered outputs were made at tt, and the one with
an offset stopped unfinished ("Calibrated code, first design"); none was made at the other
corners, nor a run of the injector with the saturation bench. What stands for the rest now:

- Offset at B: the comparator's auto-zero stores B at the 270-degree strobe, so a DC term
  cancels in its difference by construction; the block bench shows it only through its
  decisions at B levels from 0.43 to 0.95 V.
- Lags: the injector's delay from TP or TN to its current is 0.15 to 0.34 ns, and the
  comparator's sample 0.10 to 0.20 ns after CLK, behind equal two-inverter drivers: 0.05 to
  0.15 ns between them at each corner, under 0.2 degrees at 3.33 MHz (block benches). The input's RC, 1 kOhm
  against 0.39 to 0.52 pF, lags 0.47 to 0.63 degrees at 3.33 MHz (arithmetic), 0.6 to 0.8 %
  of fc. The logic's tone and strobe leave flops of the same clock edge.
- Third harmonic: at NDIV 3 the tone is three-level exactly (a third of each half period at
  zero), which has no third harmonic.
- Saturation with the tone on: the injector gives at most 9.1 mV a side at slow_cold (block
  bench), against the core's 13.3 mV of margin at a 0.25 V input (``saturation`` row).

Run time of the calibration bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole filter calibrating is too slow for CI as built. The cost is in the switching of the
comparators and the injector, not in the settle count:

- Settle count, tone at its zero level: about 240 time points and 11 s of CPU per simulated
  microsecond at tt (``rusage`` of the first 12 us, 2,834 points and 11,968 iterations, 11 ms
  an iteration).
- Search at 3.33 MHz, on a copy of the deck whose logic had a settle count of 100 cycles (a
  build for this measurement only): over the first 10 us, with the comparators replaced by
  7 fF capacitors, 8,553 points and 2,309 rejected, 285 s; with the injector replaced by
  1.3 fF capacitors, 11,042 points and 3,578 rejected, 417 s. That is about 1,600 to 2,000
  points a simulated microsecond while the tone runs, some 500 a tone period.
- The whole deck (both blocks) had not finished 15 us after 13 minutes, with gear as with
  ``method=trap``, and had not finished 10 us after 5.5 minutes with XSPICE's default time-step
  tolerance given back (``set xtrtol=7``; ngspice sets trtol to 1 when a circuit holds XSPICE
  devices). Both runs were stopped there.

Before the tolerances below, no run of the ``cal`` bench had ended:

- With the first comparator and 15 strobes a decision, a run at tt was stopped by hand after 42
  minutes of CPU, unfinished.
- With the built comparator and 15 strobes, a run at tt reached the bench's time-out of 90
  minutes (75 minutes of CPU, the machine shared with CI) unfinished.
- A decision now takes 3 tone periods of settling and 7 strobes (the majority of 4), down from
  15 strobes, which halves the search (70 tone periods with the ends' check) at about twice the
  noise per decision. Runs of ``make calibration`` with it at every corner, at the low range
  and under mismatch were started beside CI at a lower priority and stopped after about 9
  minutes of CPU each, unfinished.

With the tolerances below a run of the high range ends in 30 to 40 minutes of CPU (five runs
at once beside a CI run, all ended within 52 minutes), and the rows of the locked file
start in their order after about 45 minutes of ``mono``, so ``cal_function`` would take CI past
90 minutes. The ``cal`` bench therefore still runs in ``calibration/lecbiquad_cal.toml``
(``make calibration``) with its rows at every corner, and ``cal_function_tt`` and
``cal_function`` stand in ``signoff/pending``, unmet ("Calibrated code, first design").

Tolerances of the calibration deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Runs of this release's second session, all at tt with nominal models, on the machine shared
with a CI run and up to ten other runs:

- Relative tolerance. 10 us of a copy of the deck whose logic had a settle count of 100 cycles
  (a build for this measurement only): with ``reltol=1e-4``, 18,542 time points (4,552
  rejected), 64,976 iterations and 575 s of CPU; with ``1e-3``, 9,411 points (2,124 rejected),
  39,065 iterations and 342 s. KLU took 5 % off either (543 and 327 s) and was not taken, since
  it breaks ``.noise`` in the other benches. The deck now sets ``reltol=1e-3`` after the
  header's options.
- With ``1e-3`` alone the transient stopped at 88.44 us with "timestep too small" (trouble at
  ``gp``), 9 ns after the fall of the tenth strobe, in the first decision; ``itl4=100`` stopped
  at the same time. With ``method=trap`` and ``1e-3`` the run ended, but the search left code 2:
  at code 4 the comparator read 0 in 9 of 10 strobes where B's difference between its strobes
  was +3.2 to +4.1 mV, against a comparator that decides +-0.3 mV rightly in its block bench and
  decided a 6 mV tone at 106 degrees rightly alone with trap and ``1e-3``. So trap's error in the
  whole circuit decided it, and gear stays.
- Gear with ``1e-3`` and ``gmin=1e-11`` (ten times ngspice's) ran to the end: DONE at
  103.63 us, code 6, 50,038 time points, 3,100 s of analysis with the machine shared. Its
  decisions: codes 32, 16 and 8 all 0 (B's difference -40, -32 and -7 mV), code 4 all 1 but the
  first strobe (+3.0 to +4.1 mV), code 6 all 1 (+0.5 to +1.7 mV, kept), code 7 all 0 (-2.3 to
  -3.1 mV). These are the deck's options now.
- The check with ``reltol=1e-4`` (gear, ngspice's gmin) left the same code 6, DONE at
  103.63 us, with 87,871 time points (18,334 rejected) and 4,625 s of analysis. Its decisions
  were those above but at code 6, where B's difference between the strobes read -0.46 to
  +1.86 mV and the comparator 1110100111 (the last 7 counted: kept by 4 of 7), against +0.54 to
  +1.72 mV and all 1 with ``1e-3``: code 6.5 lies near the tone, and the strobe-to-strobe spread
  of about 1 mV is the 5 ns step's lateness of the logic's edges.
- B's fundamental against the tone, read from the same runs: 19 degrees of lag at code 32, 39
  at 16, 77 at 8 and 106 at 4. The tone's +1 level is centred on the strobe's fall, within 1 ns.

Calibrated code, first design (search on B's 90-degree point)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``cal`` bench of 8b4a23f run to its end by ``signoff sim calibration/lecbiquad_cal.toml cal
--at range=1`` at each corner (schematic blocks, the extracted core, the high range at
3.33 MHz), the machine shared with a CI run. Every search ended with DONE at 103.63 us and no
CALERR, and the replica's IOUT node agreed between the transient and the AC deck within
0.04 mV, so both decks ran the same circuit. The two mismatch samples left B's DC difference
at 0.50 and 1.58 mV (the AC deck at the code left). The mismatch samples at slow_cold and
fast_hot and the low range's run were stopped unfinished to keep the machine for CI.

The notes' other runs at tt, made after these, one run each (the buffered outputs are below):

- The 10 MHz target (``--at ndiv=1``, the two-level tone): code 22 left against the nearest
  26, ``code_error`` -4, cutoff 13.1 % low, DONE at 91.68 us. The gap between B's 90-degree
  point and the output's cutoff is 4 codes there.
- The forced offset at B (``--at offset_na=2600``, about +5 mV at code 10 by the AC deck's
  operating point before the run) stopped at 102.84 us, in the last decision, with "timestep
  too small" at a well diode of the P output buffer: the deck's tolerances, which carried the
  other eight runs through, did not carry this one. Not rerun.

.. table:: The search's code against the code whose output cutoff is nearest the tone

   ================== ========= ============ ========== =============== ===============
   run                code left nearest code code_error cutoff error    nearest's error
   ================== ========= ============ ========== =============== ===============
   tt                 6         8            -2         -18.13 %        +4.11 %
   slow_cold          6         8            -2         -19.64 %        +2.10 %
   fast_hot           5         7            -2         -27.24 %        -3.79 %
   tt, mismatch 1     6         8            -2         -18.07 %        +4.20 %
   tt, mismatch 2     5         8            -3         -29.16 %        +4.61 %
   ================== ========= ============ ========== =============== ===============

The search does what it was built for: every decision follows the sign of B's difference
between the strobes (at codes 32, 16 and 8 B lags the tone by less than 90 degrees, at 4 by
more, and at 6 by about 90), and
the check with ``reltol=1e-4`` left the same code. It misses because B's 90-degree point is not
the output's cutoff. An AC run at the tone on the deck of the tt run, relative to 10 kHz:

.. table:: B and the output at 3.33 MHz, tt, high range, against 10 kHz

   ====== ============= ============= =============
   code   B             output        output / B
   ====== ============= ============= =============
   5      -6.77 dB, -96 -7.08 dB, -110 -14 degrees
   6      -4.86 dB, -88 -5.10 dB, -100 -13
   7      -3.41 dB, -80 -3.60 dB, -91  -11
   8      -2.53 dB, -73 -2.67 dB, -83  -10
   9      -1.77 dB, -66 -1.89 dB, -75  -9
   ====== ============= ============= =============

B lags 90 degrees near code 5.7, where it is 5.3 dB down, not 3 dB: the phase at B is not that of
a second-order low-pass of Q 0.707 at this frequency, and the buffer adds 10 to 14 degrees. The
output's -3 dB point falls near code 7.6, where B lags about 75 degrees and the output about
85. So the plan's assumption (finding 19) that B's 90-degree point is the cutoff leaves the code
about 2 steps, 18 to 27 %, low at every corner. ``cal_function_tt`` and ``cal_function`` stay
unmet; this is the first recorded attempt. The next attempts:

1. The comparators on the buffered outputs, whose 90-degree point lies at code 7.0 at tt (one
   step below the nearest). A run of the bench with ``--at output=1`` at tt (a copy of the top
   level with the comparators on OUTN and OUTP, not the product) left code 7 against the
   nearest 8: ``code_error`` -1, cutoff 6.1 % low, DONE at 103.63 us. It was not run at the other
   corners, nor in CI with the comparators' load on the outputs.
2. Strobes placed at the output's phase at its cutoff rather than at the tone's peaks, which
   needs a finer phase step than NDIV 3's 30 degrees.
3. B's phase made that of the designed low-pass at the low codes of the high range, where B is
   5.3 dB down at its 90-degree point.

Run time of CI
--------------

The CI run of ee0e524 on a clean clone took 1859 s, where that of a283e0f had taken 1572 s with
the same benches and netlists (ee0e524 changed only the notes and one layout procedure, whose
GDS came out the same): the machine is shared, and the same runs took 18 % longer. Its ``spec``
check took 1623 s. Of its 11,900 core-seconds of runs, the 60 ``mono`` samples held 9,450 (tt
133 s, slow_cold 219 s and fast_hot 121 s a sample), and they kept all eight cores until
1232 s. The sign-off starts the runs in the order of the rows, so the ``tran`` runs of code 31
of the high range, asked for by the function rows after ``monotonic``, started then and ran
alone for 390 s. Each ``mono`` code needs its own operating point, which ngspice finds only by
dynamic gmin stepping after a failed direct attempt: about 290 Newton iterations at tt and 600
at slow_cold, with 88 % of the time in the devices' evaluation (``rusage``); eight codes took
8.85 s at 50 AC points a decade and 8.73 s at 2, so the AC points cost next to nothing. What was
tried, on the decks of that run:

- The direct attempt skipped (``option noopiter``): 15,322 iterations over 24 codes of sample 3
  at slow_cold against 14,602 with it, so no gain at the slowest corner, and code 56 of the low
  range failed there as in the CI run of 6643081. Run again with the direct attempt, that code
  gave the cutoff of the run without the option to the last digit.
- KLU: 7 % faster alone at tt; slower with three runs at once at slow_cold (see the design
  failures below).
- ``rshunt`` of 1e12 and 1e14 Ohm, and node sets from a solved code: every other code still
  went to gmin stepping.
- The ``tran`` and ``hd3`` decks with their step held only inside the measured window, by a
  pulse source with a breakpoint at every output step: ngspice restarts its integration at
  first order at each breakpoint, and the reject figure at code 31 of the high range moved from
  25.53 to 24.74 dB at tt, so the decks keep their fixed step over the whole run.
- The tones of ``tran`` started two periods before the window instead of at the ramp: the
  figures were the same to four digits and the run as long (269 against 273 s at tt), since the
  step, not the signal, sets the count of points.
- The factor of dynamic gmin stepping (``gminfactor``, 10 by default): 3 took 2002 iterations
  against 2589 over eight codes at tt and 2636 against 4192 at slow_cold; 2 took 2138 and
  2535; 1.5 took 2644 at tt, and 5 and 30 took more than the default at slow_cold. Over whole
  samples (1 at tt and fast_hot, 3 at slow_cold), 3 took 13, 14 and 29 % fewer iterations and
  120, 97 and 158 s against 134, 105 and 217 s, three runs at once; every cutoff was within
  6e-5 of the default's, and msb_step within 0.001 LSB.

What was kept: ``mono`` steps gmin by 3, and runs a code again with the default steps if its
DC gain comes out below -6 dB, which is what the failed stepping of 6643081 left (forced on two
codes, the rerun gave the default's cutoff to the last digit). The ``model`` bench runs its
decks at once, the DAC's two ranges and the whole filter, then the core's two ranges, and
shares the model's sweep among three processes: its figures at tt were the same to every
printed digit, and it takes 71 s against 140 s. It is the longer of the two circuit faults (the
missing DAC unit is caught by model_msb_step), and the ``faults`` check took 73 s against 147 s.
The CI run of 42d44d9, with the model bench so and ``mono`` as before, took 2074 s on a slower
day (``spec`` 1915 s, ``mono`` until 1486 s: 157, 281 and 129 s a sample).
The CI run of f5662d6, with both, took 1449 s (``spec`` 1310 s, ``mono`` until 976 s, then the
``tran`` runs of code 31 of the high range; ``faults`` 61 s). Every figure of the README's table
came out as in the run of a283e0f but msb_step's greatest value, 1.253 against 1.252 LSB at
fast_hot. The tail of ``tran`` after ``mono`` stays: on a day as slow as that of 42d44d9 the
whole run would still come near 30 minutes.

The CI run of 66315a5, with the cascade, took 3009 s (``spec`` 2783 s, ``faults`` 116 s, and
``lecbiquad_core.toml`` 66 s), on a slow day: a ``mono`` sample took 203 to 226 s at tt and 305
to 338 s at slow_cold with eight runs at once, where two at once took 133 s at tt an hour later
and the CI run of ee0e524 had taken 133 and 219 s. ``mono`` kept the eight cores until 1927 s.
The cascade's runs took 2,500 core-seconds: ``tran4`` 1,482 (three runs, the one at fast_hot
started at 2260 s and ended at 2775 s), ``ac4`` 311, ``vds4`` 306 (ended last, at 2846 s),
``hd3_4`` 155, and ``noise4``, ``power4``, ``sat4`` and ``model4`` about 250. Every project row
runs after the locked rows, so they share the tail of ``tran`` (ended 2607 s) and ``tran4``, and
the cascade made the ``spec`` check about 220 s longer than ``hd3`` and ``tran`` alone would have.
Nothing was moved out of CI: the time over 30 minutes is ``mono`` on the day, and the only
movable parts, the cascade's own rows, come to about 220 s of it.

Design failures
---------------

- A 300 um PMOS drawn as one finger gave VSG of 0.47 V where 30 fingers of 10 um gave 0.26 V
  (core sweep, tt). The kit's model misbehaves on very wide fingers, so every device keeps its
  fingers at or below 10 um.
- The first DAC mirror was 8 to 12 % high, because a 30 um long NMOS still gains 10 % of current
  between 0.27 and 0.83 V of drain. Cascodes biased by a stacked diode fixed it.
- Cutting the nine RANGE units off with a series switch let 2 % of their current leak at 27 C.
  Their gates are now switched to VSS and their branch lifted to VDD.
- DAC switches of 1 um by 0.5 um added 6 % to IOUT at code 0, fast_hot, low range, from gate and
  drain leakage. Minimum-size switches bring it to 0.3 to 0.4 %.
- A thin-oxide NMOS diode in the replica sat at 4 mV at fast_hot and code 0 (see above). It is
  a thick-oxide device now.
- The operating point of the replica and buffer once settled on a false solution with OUT at
  -0.5 V at the default tolerance. Every bench now runs with gear integration and
  reltol = 1e-4.
- The bias takes several microseconds to settle after the supply ramp, since the DAC's unit gates
  are charged by the reference current. The first ``tran`` window fell inside that settling and
  read a pass gain of -6.7 dB. The bench now lets the bias settle for 15 us before it measures.
- The idle bank's B clamps were thin-oxide NMOS of 0.5 um by 0.13 um. Off at fast_hot they leak
  0.22 nA (one device, 0.35 V, 70 C), which is 3.5 % of the 6.4 nA branch current at code 0 of
  the low range and is taken from node B of the active bank. Thick-oxide clamps of 0.3 um by
  0.45 um leak 2 pA there.
- With the segmented M2 the idle bank's A nodes, and the drains of its segments, were held by
  leakage alone, and the operating point failed at slow_cold on the high range (every node
  near 0 V, margins of -235 mV). The idle bank's A nodes are now clamped to VSS like its B
  nodes, by thick-oxide NMOS of 0.3 by 0.45 um.
- The ``mono`` bench interpolated the cutoff in a straight line on 10 points a decade. That
  moves a cutoff by up to 1.3 % with its place between grid points, a third of the MSB step,
  and read 0.86 LSB where 50 points a decade read 1.03 LSB (tt, schematic). It also added to
  the spread of the MSB step over the mismatch samples. The bench now sweeps 50 points a
  decade, at about 17 % more time.
- The ``hd3`` bench waited a fixed 15 us after the supply ramp. At code 0 of the low range,
  slow_cold, the bias takes over 300 us, and the window held the end of the start-up: HD3
  read -43 dBc where the settled filter gives -71 dBc. It now waits as long as the ``tran``
  bench (1.5 times the settling measured at slow_cold, by range and code).
- The first layout spread every M2 segment over five wells (P N P N P) to interleave the
  sides. Each segment's drain wire then had the row's length, 20 to 45 fF in bank L whatever
  its weight, and that capacitance moves between A and B with the code. On the extracted core
  the ``mono`` bench found two reversals at tt (codes 39 to 40 and 51 to 52, both ranges).
  Each side's segments are now contiguous and ordered by size under their own switches, so
  the drain wires are 2.2 to 19.6 fF, near their weights: no reversal, MSB step 1.03 LSB.
  The sides are no longer interleaved in M2. Matching between segments does not matter,
  since gm is ID / (n UT) however the current divides, and a P/N difference of M2 moves only
  the output's offset.
- The ``tran`` bench's 15 us hold also fell inside the bias settling. At tt, code 31 of the
  high range, IOUT was still 36 % low, and reject read 34.6 dB against 28.7 dB settled. The
  hold now follows the slow_cold settling, and the bench saves only the figure nodes: keeping
  every node took 1.3 GB and 4.4 times the CPU.
- At reltol = 1e-4 one DAC operating point in 80 stopped with BIAS 0.9 mV off, which put 2.5 %
  on one code. The DAC block bench runs at 1e-6.
- In the first layout, dummy fingers drawn as separate generator cells over the end contact
  column merged their contacts into bars (CntB.a1, CntB.b). Dummies are now fingers of the
  strip's own cell.
- Column and pad positions taken from the centre of a label's box were 5 nm off and left
  notches (M1.b). The label's point is exact.
- The first MIM routing ran every unit's top and bottom on Metal4 tracks under each column. It
  put 170 fF of wire on A of bank H and 90 fF on B, and the extracted fc at code 63, high range,
  slow_cold fell from 22.4 to 18.2 MHz. Columns of one top node with one way down each, and bank
  H's block next to bank H, took it to 19.9 MHz.
- Full-length contacts on the 10 um fingers of M0 and M1 coupled source to drain and gate, and
  38 fingers added about 30 fF to A. Contacts now cover 15 % of those fingers (35 % on M2).
- Every run simulated Magic's extraction with one device per finger (686 for about 100 in the
  schematic), and a ``mono`` sample took 330 s against 91 s on the schematic. Merging fingers
  into one device of ng fingers would be quicker still, but the kit's model then gave 37 fF
  less on A for M1 of bank H alone (229 against 267 fF, one op at tt), so we do not merge.
  ``layout/merge_fingers.py`` folds only identical fingers (same nets, sizes and diffusion
  areas) into one device with m, which the model multiplies exactly; the node totals and fc
  are those of the per-finger netlist to the printed digit, and a ``mono`` sample takes 101 s.
- The first settling hold of ``tran`` read code and range in the control block, where the name
  ``range`` took the AC voltage of the deck's node of that name (0 V) rather than the parameter.
  Every run used the low range's hold (187 us at code 31), and a run on the extracted core at
  code 31 of the high range took 19 minutes. The hold is now a netlist parameter in
  ``benches/common.sp``, and that run takes 273 s.
- The ``mono`` bench kept every node of all 129 AC plots in memory, up to 3.5 GB a sample on
  the extracted core, and in a CI run eight samples at once ran the machine out of memory: two
  tt samples were killed and the rows ``monotonic`` and ``msb_step`` failed with no value. The
  bench now saves the four figure nodes and destroys each plot once written; a sample holds
  about 50 MB (``signoff sim signoff/lecbiquad.toml mono --corner tt``, 20 samples in 5 min 13 s
  of wall time).
- The model bench first read ID as half the core's supply current. That current also carries
  the idle bank's leakage through its off M0 and its clamps, 5.5 times IOUT at code 0 of the
  low range, fast_hot, and the model read n1 = 5.7 there and 270 uVrms of noise. ID now comes
  from a copy of the active bank's M0 with its drain held at B by a voltage-controlled source.
- The first model took M0's gds from what G leaves at B. In bank H that came out negative
  (-2.3 uS at code 63, tt), because a source follower with a capacitive load has a negative
  input conductance and the buffers sit on B. With M0's gds held at zero there, the model read
  fc 1.8 % low at code 63 of the high range (tt) and 2.2 % low at fast_hot. M0 now keeps its
  weak-inversion drain term and the rest of G at B stays in the model as the buffer's input
  conductance: 0.01 % at tt and 0.24 % at fast_hot.
- ``ac lin 2 f1 f2`` in ngspice gives one point, not two. The model bench runs ``ac lin 3``.
- The ``power`` bench averaged the supply from 25 to 30 us after the ramp, inside the bias
  settling of up to 507 us (``make sweeps`` compared it with the step bench's supply at the end
  of its hold). It read the high range 0.2 to 3.6 % low (93.55 uW against 96.04 uW at code 63,
  tt) and the low range at a fraction of its power. It now averages over the last tenth of the
  hold of ``benches/common.sp`` (96.04 uW at that point).
- The model's first HD3 run stopped on an overflow of the exponential device law: with a zero
  slope at the operating point, the integrator's first step spanned much of the run and
  reached VSG far from rest. Each step is now at most a 64th of the tone's period.
- The model bench first named the core's raw files by code alone, so the high range's runs
  overwrote the low range's and the parameters were read from the wrong bank. The files now
  carry the range as well (``core_r{range}_c{code}_*.raw``).
- The model read 15 to 19 % below ``.noise`` at high codes (126.7 against 153.0 uVrms at code 63
  of the high range, tt). Per-device ``.noise`` of the whole filter showed the channel noise of
  M0, M1 and M2 at 1.6 to 1.9 times the model's 2 q ID: the kit's lv PMOS card sets the thermal
  noise coefficient ``fnto`` to 1.85 (1.0 for the NMOS), and the operating point gives
  ``sid / (2 q ID)`` of 1.70, 1.68 and 1.81 for M1, M2 and M0. PSP carries about 30 % of that
  noise under the label ``igig``, the part correlated with the induced gate noise. The buffers
  were counted at 2 x 2 q I of shot noise, while their followers and sinks, away from weak
  inversion, give 0.5 to 0.7 of that. Flicker referred to the input through H came out 3 to 8 %
  low at low codes. The model now reads all three from the core run's noise by source (see
  Model). Replica and DAC (0.02 %), wells, MIM and isolbox (under 0.1 %) and the buffers'
  flicker (0.1 to 0.6 %) were measured and are too small to matter.
- The decks that start from the supply ramp (``hd3``, ``tran``, ``step``, ``power``) held the
  input common mode at 0.25 V while VDD was 0 at t = 0. With the M1 gates above an unpowered
  circuit, nodes A and the M2 segment drains are held by leakage alone, and at 0 C ngspice found
  no operating point there, at every code and range. In ``hd3``, ``step`` and ``power`` at
  slow_cold, gmin and source stepping failed, and ngspice silently took the end of a 10 us
  transient from zero as the operating point (OUT at -23 mV, IOUT at 13.6 mV, 5 nA still drawn
  from VDD), a state that moved with the length of that transient. ``tran`` converged only by
  true gmin stepping, and failed too at the reltol of 1e-5 that ``hd3`` sets before its
  transient, which is the difference from the ``ac`` and ``noise`` benches' full-supply
  operating points. Adding 1 pS on every node, or a 0 V source in series with each input, also
  made it converge, so the outcome was luck. The common mode now ramps with VDD in
  ``benches/common.sp``, and the four decks set its DC value to 0 with that of VDD, so every
  node starts at 0 V and the operating point converges at every corner. HD3 moved by at most
  0.063 dB (``signoff sim signoff/lecbiquad.toml hd3 --corner C``, commits fc1e2a6 and 980f9b3,
  release 3 core), and ``tran``, ``step`` and ``power`` by less than their printed digits.
- The first complementary dummies lay over their segments, with X rising between the segment's
  drain stubs. The D-X coupling reached 45 to 65 fF for segment 6, a constant A-B capacitance
  of 80 to 120 fF a side across M2, and D6 read 62 to 82 fF. Each dummy now lies over its SWB
  beside the segments, and X rises on its own band, so the D-X coupling is nil.
- Splitting the segments into one strip each, with SWB between them, added 12 end dummies on B
  next to A' gates a side and made the rows 232 um wide. A rose to 150 fF, because A_N sat high
  in the A band and every switch drain crossed 13 buses. The segments are one strip again, and
  both A buses lie lowest.
- A buses in the D band ran the row's full width and coupled 18 fF between A_P and A_N. A now
  reaches the D band's devices from the A band.
- A segment strip's gate riser next to an end dummy shorted A' to B, through the strap touching
  the dummy's tie. That gate is now taken up beside the column.
- Magic's extraction gives a device whose source and drain are one net that net's whole
  diffusion area as its source, although every finger on the net, that one too, carries its
  own share as its drain. In release 3 an end dummy of M1 on VSS carried 36.6 um2 and 296 um,
  the strip's whole VSS diffusion again, and an end dummy of the segments put 32.8 um2 of A_N
  against B_N. Every complementary dummy is such a device, so each X carried a junction to B of
  up to 28 um2 more than it has. With it the law read 0.94 at low codes (tt, extracted, commit
  1ba4fe8). ``layout/merge_fingers.py`` now gives such a finger its drain's share as its
  source, which took the law to 0.99. A 0.3 um shift of the layout had moved the lump onto an
  A-B junction of the unit and taken fc at code 63 of the high range, slow_cold, from 20.65 to
  19.97 MHz, so the fix matters beyond the dummies.
- With the dummies the extracted core had 268 devices against 120, and a ``mono`` sample took
  144 s against 101 s. Each of its 129 codes needs an operating point, which at this size
  takes dynamic gmin stepping and about 1.1 s, against 0.13 s for 250 AC points, so a narrower
  sweep saved almost nothing. ``layout/merge_fingers.py`` now folds the fingers of one device
  whose areas differ into one device with m and their mean areas, which keeps the junctions'
  totals exactly, and the core has 193 devices. The ``ac`` figures were unchanged to four
  digits and a sample takes 119 s (``signoff sim signoff/lecbiquad.toml mono --corner tt
  --samples 2``).
- The ``caps`` bench probed every code at 20 times the cutoff of code 63. At code 0 that is
  1,300 times its own cutoff, where the open segments' drains (held to B through a channel of a
  few MOhm) and the dummies' switches no longer follow, and A of bank H read 0.737 pF where the
  filter sees 0.945 pF. The probe now scales with the code, which leaves code 63 unchanged.
- Since every code's operating point in ``mono`` ended in gmin stepping, we skipped the direct
  Newton attempt (``.options noopiter``), which cut a sample from 119 to 94 s. In the CI run of
  commit 6643081 one code of one sample (code 56 of the low range, slow_cold, sample 3) then
  failed gmin and source stepping alike, and ngspice's transient operating point left the
  filter dead (-58 dB), so the rows ``monotonic`` and ``msb_step`` had no value. With the
  direct attempt the same sample converges at every code, so the option is gone. KLU was
  slower here (217 against 164 s a sample, three at a time at slow_cold).

- CI went over 30 minutes: 1859 s on ee0e524 and 2074 s on 42d44d9, where a283e0f had taken
  1572 s with the same benches. The cause was ``mono``'s operating points (dynamic gmin
  stepping at every code, about 80 % of the work) on a slower day of the shared machine, with
  the ``tran`` runs of code 31 of the high range left alone at the end for 390 s. Fix:
  ``mono`` steps gmin by 3 and runs a dead code again with the default steps, and the
  ``model`` bench runs its decks at once; CI of f5662d6 took 1449 s ("Run time of CI" above).
- Holding the ``tran`` and ``hd3`` steps only inside the measured window, through a pulse
  source with a breakpoint at every output step, moved the reject figure at code 31 of the
  high range from 25.53 to 24.74 dB at tt and HD3 at code 0 of the low range from -77.2 to
  -77.6 dBc. The cause is ngspice restarting its integration at first order at each
  breakpoint. Fix: none was taken; the decks keep their fixed step over the whole run.
- The ``model`` bench's first parallel form copied ``model.sweep``'s loop over the codes to
  hand it to a process pool. ``model.sweep`` now takes the map to use, and the bench passes
  the pool's (figures and table unchanged at tt).
- ``sat`` decided its bank and its MSB segment with ``let high = v(range) > v(vdd) / 2`` and
  ``let msb = v(codecopy) > 31.5``. In ngspice's control language ``>`` on a command line
  redirects its output, so each line wrote a file named ``v(vdd)`` or ``31.5`` and set the
  vector to the left operand. Both came out right by chance at codes 0 and 63, the only codes
  that ``sat`` runs, and ``vds4`` read VDS2 of an open segment (0 UT) at every code but 0. Fix:
  ``gt`` in ``sat``, ``sat4`` and ``vds4``; the figures of ``sat`` are the same.
- Section b's supply switches were thin-oxide PMOS of 0.15 by 0.13 um. Open at fast_hot they
  leaked about 12 nA into A through the open M1 segments, against the 14 nA of the branch at
  code 0 of the low range, and section b's fitted Q read 1.0. Fix: thick-oxide switches of 0.3
  by 0.45 um, and thick-oxide pull-downs on the sinks' gates.
- ``hd3_4``, started from the operating point, first read -18.7 dBc: the supply's PWL from the
  ramp starts at 0 V, so the transient began from a dead circuit although the operating point
  was solved at VDD. Fix: the bench sets the supply and the common mode to their operating
  levels from time 0 before the transient (-62.2 dBc at tt).
- ``sat4`` at slow_cold, code 63 of the low range, found no operating point at the tone's peaks
  with the default gmin steps and read every node near 0 V (-138 mV). Fix: gmin steps of 3, as
  in ``mono``, in ``sat4``, ``vds4`` and ``hd3_4`` (35.99 mV there).
- ``tran4`` with the second-order filter's step (gear, a sixteenth of the stopband period) took
  590 s at tt and over 15 minutes in a first run beside five others, which in CI would run
  after ``mono`` and set its length. Fix: trapezoidal steps of an eighth (320 s at tt, 318 s
  at slow_cold, 372 s at fast_hot), checked against the gear run (see "Fourth-order cascade").
- The cascade's sections, sized each for itself to 13 MHz and their own Q, came out as pole
  pairs at 9.0 MHz, Q 0.58 and 16.8 MHz, Q 2.17, because section b's Cgs1 ties section a's B to
  section b's A. Fix: section b's M1 at L = 0.5 um with CN1 across, and the sizes set on the
  cascade's fitted pole pairs ("Fourth-order cascade").
- Section b's sinks first hung on the replica's IOUT diode, and its w0 parted from section a's
  by up to 18 % at code 0, since section a's M0 copies IOUT with up to +37 % of error. Fix: each
  bank's sinks copy section a's M0 through a PMOS copy on its VB line.
- Section b's bank L M2 of least width (0.15 by 1.5 um) lost about 60 mV of threshold and held
  VDS2 at 2.7 UT at fast_hot, code 0, for -3.5 dB of DC gain. Fix: M2 of 0.3 by 3 um at M1's
  current per square.
- A trial of ``tran4`` with gear steps of an eighth read exactly the figures of the sixteenth,
  because ``tran_run.sp`` then set ``.param points=16`` after the deck's ``points=8``, and a later
  ``.param`` wins. Fix: ``tran_run.sp`` takes ``points`` from the deck and sets none of its own.
- CI took 3009 s on 66315a5 and 3329 s on fd1c9c6, over 30 minutes. The cause is the 60
  ``mono`` samples on a slow day of the shared machine, 1.6 times their time of earlier runs,
  with the cascade adding about 220 s. Fix: ``tran4`` with trapezoidal steps and ``hd3_4`` from
  the operating point; the rest is not fixed ("Run time of CI").
- The plan added half a DAC unit during each search trial. A trial at code c then reads the
  cutoff of c + 0.5, and the search leaves floor(x - 0.5) for a target at x, one code further
  from the nearest. Fix: the DAC takes half a unit away during trials ("Start-up calibration").
- d_cosim inside the top level served one analysis only: a second one in the same run printed
  "This VVP simulation has already run and can not be reused", and the logic's outputs read 0 at
  an operating point. Fix: the benches that take an operating point use the logic held with CAL
  low in transistors (``spice/lecbiquad_logic_cal0.spice``), and the ``cal`` bench reads the
  cutoff in a second deck.
- The ``cal`` bench first named the compiled logic as ``$ROOT/...`` in an included file. The
  sign-off puts the project's root in for ``$ROOT`` in a deck, not in the decks of a command
  bench, and ngspice lowered the case of the unsubstituted name. Fix: ``benches/cal.py`` writes
  the d_cosim model line with the path itself.
- The first logic raised the injector's EN only at the end of the settle count, but the
  injector's currents take about 2 us to settle after EN (its PMOS bias is fed by IREF/18), longer
  than the first trial's 3 tone periods at 3.33 MHz. Fix: EN rises on the settle count's first
  cycle, with the tone at its zero level, and falls for one cycle at each restart.
- The first logic registered the code from D5..D0, so with CAL low and no clock the filter
  ignored the pins, and in reset it ran at code 0. Fix: the code mux passes the pins through no
  flop while the search is idle (``logic_bench`` checks the code with the clock stopped).
- The first comparator, one StrongARM latch on the sampling capacitors, decided one way for any
  input within +-100 mV in three of five mismatch seeds. Fix: two auto-zeroed gain stages ahead
  of the latch (3.8 mV rms of offset over five seeds, "Start-up calibration").
- No run of the ``cal`` bench had ended: one at tt reached its 90-minute time-out, and in row
  order its locked rows would start after 30 minutes of ``mono``. Not fixed: it runs in ``make
  calibration`` for now ("Run time of the calibration bench"), and the rows stand in
  ``signoff/pending``.
- The calibration deck read its DONE and code bits against ``let level = {vdd} / 2`` in its
  control section, where the netlist's parameter does not exist ("RHS 'vdd / 2' invalid"), so
  every bit read 0. Fix: ``benches/cal.py`` writes the level as a number. The first run that
  reached the end of the transient showed it.
- The search on B's 90-degree point leaves the code 2 steps below the one whose output cutoff
  is nearest the tone, at every corner (``code_error`` -2, cutoff 18 to 27 % low): B lags 90
  degrees where it is 5.3 dB down, and the output's cutoff falls where B lags about 75 degrees.
  Not fixed: the first of three attempts, with the next ones listed in "Calibrated code, first
  design".
- ``benches/core.sp`` (``signoff/lecbiquad_core.toml``) included the DAC, replica and buffers
  but not the injector and comparators that the level above gained in this release, so
  ``core_fc_high_code63`` gave no value ("unknown subckt") in the CI run of 8b4a23f, the first
  that reached that configuration since the calibration's blocks. Fix: it includes both, and
  the configuration the kit's cells and ``rshunt`` (a55408d; the configuration's whole run
  passed on that tree).
- With ``reltol=1e-3`` the calibration deck stopped at 88.44 us with "timestep too small", and
  with trap its comparator decided wrongly. Fix: gear, ``reltol=1e-3`` and ``gmin=1e-11``
  ("Tolerances of the calibration deck").
- In the CI run of 7c4322d on a clean clone here, ``hd3`` at code 63 of the high range ran past
  its 10 minutes and ``tran`` at code 31 its 15 minutes, both at tt, unfinished: the calibration's blocks add
  about 40 % of CPU a time point (4 us of ``tran``: 174 s against 125 s without the comparators
  and injector, the same time points), and the machine ran other runs beside it. Fix: 30 and 45
  minutes.
- With the comparators and the logic's buffers in the netlist, the operating point of
  ``mono``'s sample 7 at slow_cold, code 32 of the low range, failed every gmin and source step,
  and the sample reached its 25-minute time-out (CI of df6d515, stopped there). The same deck
  solved with the comparators replaced by capacitors, or with the code buffers bypassed, and
  also with KLU or with ``rshunt=1e12``; the two last gave the output of the deck without
  comparators to 0.01 mV. Fix: ``rshunt=1e12`` (1 TOhm from each node to ground) in every
  configuration's options, since KLU breaks ``.noise``. The comparator also gained a pull-up
  that holds its output latch with EN low (MPIDLE), which gives it one state at rest; alone it
  did not make that operating point converge. No whole CI run has been made with the fix.

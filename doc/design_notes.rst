Design notes
============

These notes record how the first-cut transistors were sized, what the kit's devices gave,
and every design failure met on the way with its cause and fix. Every figure names the run
that made it. "Characterisation" is ``benches/characterise/characterise.py``; "core sweep"
is the core alone with an ideal replica current, run by hand at the stated corner while
sizing (schematic, no wells or wires); the sign-off runs are named by bench and corner.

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

Both headroom bounds cannot hold
--------------------------------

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

The architecture therefore goes back for review with these numbers. Directions that the
numbers point to are a third bank (each device then spans 16:1 rather than 64:1), an M2
width that steps with the code's top bits, or a lower input common mode.

Core sizing
-----------

Node totals came out at 0.92 pF on A and 0.46 pF on B in bank H (from fc and Q in the core
sweep), close to the 1.0 and 0.5 pF of the plan. The MIM capacitors make up what the devices
do not give: 0.40 pF at A and 0.25 pF at B in bank H, 0.80 and 0.45 pF in bank L, whose
devices are a tenth as wide.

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

Headroom attempts
-----------------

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

The unit is a PMOS current source of 1 um by 30 um (30 um2), long so that gm/ID is low, with
minimum-size PMOS steering switches. IREF runs into 18 NMOS units. One of them feeds the PMOS
reference diode (10 unit copies), and RANGE adds nine more, so Iu is IREF/180 or IREF/18.
The NMOS mirror is cascoded. The block bench (``benches/blocks/dac.sp``) gives IOUT within
0.7 % of (code + 1) Iu at tt, slow_cold and fast_hot, with IOUT held at 0.25 and 0.6 V. Over
20 fixed seeds at 0 C on the low range, the step from code 31 to 32 had a sigma of 0.084 LSB
of IOUT.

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

At fast_hot the replica's M0 copy runs at VSG of about 50 mV at code 0, under 4 UT, and a core
M0 with VSD of 0.1 to 0.4 V carries 21 to 28 % more than IOUT (block bench). The low-range code 0
cutoff has a margin of three to one against its 150 kHz bound, so this is left for the corner
release.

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

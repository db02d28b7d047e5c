Design review
=============

The plan was reviewed by hand calculation before any circuit was drawn, and a second reading
of the plan added the stopband case (9). After the first release the changed plan (segmented M2)
was read again by hand calculation, which added findings 10 to 14. Before the fourth-order
cascade and the calibration, the plan's new parts were read against the figures of releases 1
to 3, which added findings 15 to 21, and before the calibration was built its plan was read
again against release 4's figures, which added findings 22 to 27. The logic's rows are met;
the ``cal`` bench, run outside CI, leaves the code 2 steps low at every corner
(``signoff/pending``, finding 19). The rows of findings 16 to 18 are on the schematic sections
of the cascade. The figures in the last
column are from the CI run named in the README's results, on the extracted core, unless
another run is named. Each line gives the failing case,
its severity, what was done and the test or run that covers it. Rows named here are in
``signoff/lecbiquad.toml`` and its locked limits. Where a run shows the case still open, the
row stays in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 9 36 30 21

   * - #
     - severity
     - failing case
     - fix, or reason for none
     - covered by
   * - 1
     - blocker
     - One core spanning 640:1 of current lets VSD2 (= VSG2, M2 is a diode in common mode) fall
       to a few mV at fast_hot, code 0, and the DC gain to between -2 and -19 dB.
     - Two banks of 1x and 10x width, chosen by RANGE, each spanning 64:1. VSG2 of 3 UT at
       fast_hot, code 0 could not be held together with the headroom bound in one M2 (first
       release); the segmented M2 of finding 10 closes it.
     - ``dc_gain`` at codes 0 and 63 of both ranges at every corner; ``sat`` at every corner;
       the VSG sweep of ``benches/characterise``.
   * - 2
     - blocker
     - A fixed buffer sink is crushed at low codes, where the core's output falls by two VSG
       steps.
     - The sink is a copy of IOUT (9x) through VBN, so the follower's VGS tracks the core and
       its pole tracks fc.
     - ``dc_gain`` at code 0; ``saturation`` at code 0, slow_cold (sink margin from OUT).
   * - 3
     - blocker
     - The headroom line counted the tone twice and missed 1.08 V, so M0 falls into triode
       at slow_cold and fc at code 63 of the high range drops.
     - VSG1 + VSG2 at most 0.711 V at slow_cold, sized from the VSG sweep. The first cut missed
       by 35 mV; with the segmented M2 and width moved to M1 the margin is positive (finding 10).
     - ``saturation`` at slow_cold; ``fc_high_code63`` at slow_cold.
   * - 4
     - blocker
     - Gate capacitance is a large part of C2, and grows with L squared over IC.
     - Shortest useful L (0.18 um), M2 narrower than M1, device capacitance counted in the
       node totals and MIM trimmed to fit.
     - ``fc_*`` rows, ``peaking``; the node totals printed by the ``caps`` bench (``c_a_pf``,
       ``c_b_pf``) and held by the project's rows ``node_a_total`` and ``node_b_total``.
   * - 5
     - major
     - A 10 um2 DAC unit gives 0.52 to 0.63 LSB of MSB step at 3 sigma.
     - Units of at least 25 um2, sized at 0 C.
     - ``msb_step`` (20 samples at each corner); ``tests/test_netlists.py`` holds the unit at 25 um2
       or more and counts 64 units on IOUT.
   * - 6
     - major
     - A ``mono`` loop of ``alterparam`` and ``reset`` costs thousands of re-parses and may draw
       mismatch again for each code.
     - ``mono`` steps the pin sources with ``alter`` and no ``reset``, and runs code 31 again at
       the end.
     - ``monotonic``; ``mono.repeat_pct``, the change of the code-31 repeat, printed by every
       sample (0 in all 60 samples of the release run).
   * - 7
     - major
     - Device probes void the saturation and model runs on the extracted core, whose devices
       are renumbered.
     - ``sat`` reads node voltages only, against VDSsat of 4 UT below IC 0.1. The ``model`` bench
       reads gm and gds from AC node voltages (the admittance of A and B), and ID from a copy of
       M0 held at B by a controlled source, so it runs on the extracted core.
     - ``saturation``; ``model_fc`` (model against the extracted filter at every corner).
   * - 8
     - minor
     - The saturation row held only code 63 of the high range.
     - The locked row holds codes 0 and 63 of both ranges.
     - ``saturation``.
   * - 9
     - major
     - Cgs1 (IN to A) and Cgs2 (B to the other side's A) feed the input forward, so the
       stopband levels off near 21 dB, while no row looks past 4 fc.
     - Bank H neutralises both with MIM capacitors (opposite input to A, A to B), counted in
       the node totals. Bank L needs none.
     - ``ac`` prints ``atten10_db``; the project's own row ``stopband_10fc`` (at least 34 dB at
       10 fc, 6 dB inside the all-pole 40 dB).
   * - 10
     - blocker
     - One M2 over 64:1 of current: VSG2 = VSD2 falls to 2.2 UT at code 0, fast_hot, where gds2
       costs 3 dB, while the code-63 sum VSG1 + VSG2 at slow_cold is 0.745 V against 0.711 V.
     - M2 is a base unit and binary segments of 1 to 32 units, each with a PMOS drain switch
       closed by its code bit, so (code + 1) units carry the current and VSG2 holds over the
       code.
     - ``dc_gain`` at codes 0 and 63 of both ranges at every corner; ``saturation`` at
       slow_cold; ``sat`` prints ``vsg2_mv``, ``vsd2_mv`` and ``switch_mv`` at codes 0 and 63.
       Extracted core (``sat``, ``ac``): VSG2 = VSD2 within 11 mV from code 0 to 63, at least 154 mV at fast_hot; DC gain -0.65 to -1.02 dB; least saturation margin 13.3 mV at slow_cold, code 63, high range.
   * - 11
     - major
     - A wide M2 fills node A with device capacitance (Cgs2 with its neutraliser, Cgd2 seen
       crosswise), and the budgets used n of 1.15 to 1.25 where the kit gives 1.31 to 1.40.
     - Width goes to M1 (380 um in bank H), M2 stays at 141 um, node totals count every device
       capacitance, and both slow_cold and fast_hot are checked.
     - ``fc_high_code63`` and ``fc_low_code63`` at every corner; ``node_a_total`` and
       ``node_b_total``. Extracted core (``ac``): 22.4 MHz and 2.25 MHz at code 63, slow_cold, after the MIM was retuned for the extracted wires and drawn wells (design notes).
   * - 12
     - major
     - A replica M0 copy wired as a diode through a source follower runs the core 5 to 9 % below
       IOUT at code 63, slow_cold.
     - The replica stays the plain diode copy of M0.
     - ``fc_low_code63`` at slow_cold; the replica block bench prints the copy error at codes 0
       and 63 of both ranges at every corner. The block bench gives -3.9 to +7.9 % at code 63 and
       up to +37.7 % at code 0, fast_hot, against the plan's 3 %. The cutoff rows hold with it,
       and the ``model`` bench reads ID / IOUT at codes 0, 7, 31 and 63 of each range at the judged
       corner (+2 to +7 % at tt, -4 to +2 % at slow_cold, +6 to +38 % at fast_hot), so the model
       carries the copy error at each code (``model_fc``).
   * - 13
     - major
     - An off segment's Cgd moves from A-to-A to A-to-B crosswise, so node A loses capacitance
       towards code 0, Q rises and fc at code 0 sits above the (code + 1) law.
     - The capacitance bench and the model carry Cgd2 for each code. A MIM trim at A switched by
       the top bits was tried and dropped, because a trim that does not cover every bit makes a
       step at the MSB (design notes).
     - ``peaking`` and ``stopband_10fc`` at codes 0 and 63; ``ac`` and ``caps`` at codes 0, 1,
       7, 8, 31, 32 and 63 (design notes); ``model_fc``, whose model reads C at codes 0 and 63 and
       takes it linear in the code between (within 0.36 % of the extracted fc at codes 0 and 63
       and 0.71 % at codes 7 and 31, ``model`` bench at the three corners). The node totals at codes 0 to 63 and fc against the law are in the design notes (fc at code 0 is 1.24 times the law in bank H, 1.09 in bank L, extracted, tt); the trim was run before and after.
   * - 14
     - minor
     - The segment switch's drop comes out of VSD2's spare under the tone; bank L's unit segment
       is narrow, where the 10 um characterisation does not hold.
     - Switch drop of a few mV (bulk on its own source); bank L's 0.3 um units simulated as
       drawn.
     - The project's row ``hd3_code0`` (codes 0 of both ranges, every corner); ``sat`` prints
       ``switch_mv``. Switch drop at most 3.1 mV (``sat``, fast_hot); HD3 at code 0 from -54.5 dBc (fast_hot, low range) to -76.4 dBc.

   * - 15
     - blocker
     - Q is 0.75 at code 63 and 0.86 at code 0 of the high range, since each open segment's Cgd2
       moves from A'-A to A'-B (finding 13). A cascade of two such sections peaks by about 2 dB
       and moves its cutoff by 14 %, and the calibration's 90-degree point is the cutoff only at
       Q = 0.707. MIM on the top bits broke the MSB step (finding 13).
     - Every segment has a complementary dummy with its gate on the other side's A, whose joined
       source and drain are switched to its own A while the segment is open and to B while it
       conducts. The dummies are sized from the fitted Q and the MSB step on the extracted core,
       the MSB's dummy larger against the X wires that do not scale with the weights (design
       notes, Q over the code). C2 and CN2 of bank H were taken out and one unit of C1 put in.
     - The project's row ``q_fit`` (Q fitted at the core's B nodes, codes 0, 7, 31 and 63 of both
       ranges, every corner, within 0.707 +- 0.03), judged in the same run as ``monotonic`` and
       ``msb_step``; the ``caps`` bench at codes 0, 31, 32 and 63 and the ``step`` bench at code
       31 of the high range (design notes). Q 0.694 to 0.727 at every corner (0.699 to 0.851 at
       tt before), ``msb_step`` 0.80 to 1.25 LSB, no reversal in 60 samples; step overshoot at
       code 31 of the high range 4.3 to 4.7 % against 7.1 to 8.2 % (``make sweeps``).
   * - 16
     - blocker
     - A PMOS section b of Q 1.307 needs about 1.84 times the current and 37 mV more of VSG1 +
       VSG2 than the 13 mV of margin at a 0.25 V input allows.
     - Section b is the complementary NMOS section, bulk on source in isolboxes, which takes its
       headroom from VDD. Its M1 is segmented like M2 so both run at one density (a whole M1
       took Q from 1.30 to 1.10 at code 0); M2 is long, and in bank L wider than M1, for VDS2 of
       4 UT at fast_hot; its sinks copy section a's M0, whose replica error reaches +37 %
       (design notes, "Fourth-order cascade").
     - ``saturation4`` (slow_cold, both sections, the buffers and the DAC unit), ``vds2_4``
       (fast_hot, all 64 codes of both ranges), the cascade's fc rows ``fc4_*`` at every corner.
       Schematic sections, CI run of 66315a5: saturation margin at least 8.7 mV (section a's M0,
       code 63 of the high range, slow_cold); VDS2 at least 4.03 UT over every code at fast_hot;
       fc at code 63 at least 23.7 MHz and 2.22 MHz (slow_cold).
   * - 17
     - major
     - A shifter into a PMOS section b sees 0.39 to 0.52 pF of input and puts its pole near fc.
     - No shifter: section a drives section b's M1 gates, whose Cgs1 at L = 0.5 um is cancelled
       across by CN1 and counted in section a's B. The two sections still interact, so their Q
       and w0 are read as the cascade's two pole pairs.
     - The node totals of both sections from the ``model4`` bench's block runs, and its model
       against the whole cascade (``model4_fc``); ``power4``; the ``fc4_*`` rows.
       Schematic sections, CI run of 66315a5: section a's B 0.41 to 0.63 pF (half circuit, both
       ranges, every corner); the model within 0.56 % of the cascade's fc; power 141 uW at tt.
   * - 18
     - major
     - Section a of Q 0.541 is bounded by B's device capacitance, so its w0 is 0.8 to 1.0 of the
       core's, and unequal w0 peaks the response.
     - Section a runs 1.8 times the core's current in bank H and 1.4 times in bank L, with M1
       2.9 and 3.2 times as wide to keep VSG1 + VSG2, and A filled by M1; section b's current is
       set from section a's by its sink copy.
     - ``q4_a`` and ``q4_b`` (codes 0, 7, 31 and 63 of both ranges, every corner), ``peaking4``,
       ``atten4``; the two pairs' f0 printed by ``ac4`` and ``model4``. Schematic sections, CI run
       of 66315a5: section a's Q 0.524 to 0.545; section b's 1.185 to 1.521 (``q4_b`` stays in
       ``signoff/pending``, three attempts in the design notes); w0 of section b against section
       a within 2.3 % at tt, -7.5 to +5.6 % over the corners; peaking at most 0.43 dB;
       attenuation at 4 fc at least 42.0 dB.
   * - 19
     - blocker
     - A 90-degree search on the buffered output finds w0 behind the buffer's pole, 12 to 18 %
       above the tone.
     - Each bank's comparator samples its own B nodes; its clock passes through a copy of the
       injector's driver; Q held (finding 15).
     - ``cal_function`` and ``cal_function_tt`` (``cal`` bench) with ``cal_cutoff`` beside them.
       Runs of ``make calibration``'s bench on 8b4a23f, high range: ``code_error`` -2 at every
       corner, cutoff 18 to 27 % low. The finding's premise does not hold on the built core: B
       lags 90 degrees where it is 5.3 dB down, and the output's cutoff lies where B lags about
       75 degrees (notes, "Calibrated code, first design"); the rows stay open. The run on the
       buffered output (``--at output=1``, a copy of the top level) left ``code_error`` -1 and the
       cutoff 6.1 % low at tt, at tt alone.
   * - 20
     - major
     - Integer NDIV leaves gaps of 30 to 40 % on the high range, and 40 MHz reaches 10 MHz only.
     - CLK up to 80 MHz; the radio scales the searched code by the (code + 1) law.
     - ``logic_bench`` runs every NDIV of both ranges, 40 and 80 MHz clocks. The model's table
       of the scaling error is the next release's.
   * - 21
     - major
     - A search that starts when RSTN rises runs while the bias settles (up to 507 us at
       slow_cold), and a RANGE or NDIV change leaves a stale code.
     - A settle count of each range's own (code 32's start-up at slow_cold, 1.5 times, at
       80 MHz); a change of RANGE or NDIV restarts the search.
     - ``logic_bench`` (the model's comparator gives x before the measured start-up; RANGE and
       NDIV changed after DONE); ``cal`` from a supply ramp.
   * - 22
     - blocker
     - A one-sided injector gives half the tone, and the core's DC difference on B (1.4 to 4.8 mV
       sigma) blinds a sign at each quarter period within 9 to 32 % of fc.
     - Push-pull injector (``lecbiquad_injector``); the comparator takes the difference of B
       between its 270- and 90-degree strobes, through auto-zeroed stages; each decision the
       majority of 7 strobes (4 agreeing) after 3 tone periods of settling.
     - ``cal_mismatch_tt`` (``make calibration``, two mismatch samples); the run with a forced
       offset at B in the notes. The two samples at tt left codes 6 and 5 with B's DC
       difference at 0.50 and 1.58 mV, against 6 without mismatch; the run with +5 mV at B
       stopped unfinished ("timestep too small").
   * - 23
     - blocker
     - One settle count for both ranges makes every run as long as the low range's (0.68 to
       1.02 ms at 40 MHz).
     - RANGE enters the logic, with one settle count a range.
     - ``logic_bench`` (the settle count of each range); the ``cal`` run of the high range
       simulates 125 us.
   * - 24
     - major
     - A search on a sign leaves the code below the boundary, up to a step from the nearest, and
       a target beyond code 0 or 63 ends with no flag.
     - Half a DAC unit during each trial, taken away rather than added (the plan's sign leaves
       the code further down, see the notes); CALERR from one more decision at full current at
       code 0 or 63.
     - ``logic_bench`` (every NDIV, both ends with CALERR; the planted fault leaves the half
       unit on in that last decision); ``cal_cutoff`` beside ``code_error``.
   * - 25
     - major
     - The 1 kOhm source against 0.39 to 0.52 pF a side lags 1.4 to 1.9 degrees at 10 MHz.
     - The high range is calibrated at 3.33 MHz (NDIV 3), where that lag is a third.
     - ``cal_function`` at 3.33 MHz; a run at the 10 MHz target (NDIV 1) in the notes: at tt
       it left ``code_error`` -4 (cutoff 13.1 % low), the gap of finding 19 at that code.
   * - 26
     - major
     - A synchronous reset does nothing without CLK; a search started only by RSTN misses a
       later CAL.
     - Reset asserted asynchronously and released through two flops; the search also starts
       when CAL rises; DONE low while CAL is low; the code mux passes D5..D0 through no flop.
     - ``logic_reset`` (power-up and reset with CLK held) and ``logic_bench`` (CAL raised
       after RSTN, toggled during and after a search).
   * - 27
     - major
     - B spans 0.43 to 0.95 V, beyond one input pair's range at 1.08 V, and at 6 MOhm on the low
       range kickback follows the last decision.
     - The comparator's capacitors take B to its own level; B is isolated while the latch
       decides.
     - The comparator's block bench at both ends of B's range and 6 MOhm (the notes); the
       ``cal`` runs.
   * - 28
     - major
     - With RSTN high and no clock, code, HALF and injector follow the flops' power-up state,
       even with CAL low.
     - Pin tables require RSTN low at power-up, or three clocks.
     - Icarus run from forced power-up states (commit message).

Kit rules
---------

The specification also names two of the kit's layout rules: LU.b (every N+ area outside a well
within 20 um of a substrate tie) and the wide-metal spacing rules (0.22 um on Metal1 wider than
0.3 um, 0.24 um on Metal2 to Metal5 wider than 0.39 um over a run above 1 um, 0.6 um where width
and run pass 10 um, 5 um on TopMetal2). Both are in the kit's own DRC deck, whose maximal rule
set the sign-off runs on the drawn core (``signoff/lecbiquad_core.toml``, check ``drc``). The
project writes no check that the sign-off makes, so it keeps no script of its own for these
two rules. This is a deliberate omission.

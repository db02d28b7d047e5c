Design review
=============

The plan was reviewed by hand calculation before any circuit was drawn, and a second reading
of the plan added the stopband case at the end of the table. Each line gives the failing case,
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
       fast_hot, code 0 cannot be held together with the headroom bound (see the design notes);
       the first cut reaches about 2.2 UT, so the architecture goes back for review.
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
     - VSG1 + VSG2 at most 0.711 V at slow_cold, sized from the VSG sweep. The first cut reaches
       0.745 V (core sweep), 35 mV short; listed.
     - ``saturation`` at slow_cold; ``fc_high_code63`` at slow_cold.
   * - 4
     - blocker
     - Gate capacitance is a large part of C2, and grows with L squared over IC.
     - Shortest useful L (0.18 um), M2 a third as wide as M1, device capacitance counted in the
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
     - ``sat`` reads node voltages only, against VDSsat of 4 UT below IC 0.1.
     - ``saturation``.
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

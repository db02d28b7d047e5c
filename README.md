# lecbiquad

lecbiquad is a receive baseband low-pass filter for a zero-IF radio on IHP SG13G2 at 1.2 V. It comes
as two top levels on one bias: `lecbiquad`, a fully differential second-order Butterworth filter,
and `lecbiquad4`, a fourth-order Butterworth cascade of two sections. Both are composite
source-follower biquads in weak inversion, each device with its bulk on its source: the core and
section a of `sg13_lv_pmos`, section b of the cascade its `sg13_lv_nmos` complement. A 6-bit
current-steering DAC sets the cutoff on two ranges, 150 kHz to 2 MHz (RANGE = 0) and 1.5 MHz to
20 MHz (RANGE = 1), from a 1 uA PTAT reference, so the cutoff holds over temperature. The power
target is 180 uW.

```
 IREF (1 uA PTAT in)   D5..D0   RANGE
        |                 |        |
   +----v-----------------v--------v--+  IOUT   +-------------------+
   | lecbiquad_dac                    |-------->| lecbiquad_replica |
   | IOUT = (code+1) Iu, Iu x10 on    |         | VBL / VBH         |
   | RANGE                            |         +--+----------------+
   +----------------------------------+            |  VBL, VBH;  IOUT (sink and source gates)
                                                   |
 lecbiquad (second order)                          |
 INP, INN --> lecbiquad_core (drawn: banks L and H, segmented M2 with complementary dummies)
              --> B, crosswise --> 2 x lecbiquad_buffer (NMOS followers, sink 9 x IOUT) --> OUTP, OUTN

 start-up calibration of lecbiquad
 CLK, RSTN, CAL, NDIV7..0 --> lecbiquad_cal (SystemVerilog) --> CODE5..0 (DAC, core, pins), HALF (DAC),
                              DONE, CALERR
   tone phases --> lecbiquad_injector (push-pull, ~10 uA copy of IREF) --> INP, INN
   strobes --> 2 x lecbiquad_comparator (one on each bank's B nodes) --> decisions --> lecbiquad_cal

 lecbiquad4 (fourth order, schematic)
 INP, INN --> lecbiquad4_a (PMOS, Q 0.541, the core's cell on its own sizes)
              --> B_a --> lecbiquad4_b (NMOS, Q 1.307, M1 and M2 segmented, sinks copy section a's M0)
              --> B_b --> 2 x lecbiquad4_buffer (PMOS followers, sources 9 x IOUT) --> OUTP, OUTN
```

Both top levels have the pins of the table below; D5..D0, RANGE and the DAC and replica are the
same cells in both. `lecbiquad` also has the calibration's pins, the last rows of the table;
`lecbiquad4` gains them in the next release.

## Results

The datasheet is [`doc/datasheet.rst`](doc/datasheet.rst): cutoff at all 64 codes of each range,
responses, HD3, noise and power against the code, start-up, input common mode, the model's
agreement and the layout, for the second-order filter (from the CI run of f5662d6, whose figures
for that filter are the same as below).

Made by the whole `signoff run` of `signoff/lecbiquad.toml` inside `.ci/run`, on a clean clone of
commit 8b4a23f with an empty HOME, at tt, slow_cold and fast_hot (mismatch rows: 20 fixed-seed
samples at each corner). In `lecbiquad` the core is the drawn one, extracted by Magic with
capacitance only (its fingers folded by `layout/merge_fingers.py`, `make extract`), with the
n-well junctions of its drawn wells hung in `spice/lecbiquad.spice` (Magic extracts no well
junction); the DAC, replica, buffers, tone injector and comparators are schematic (xschem
netlists with junction areas), and the logic is in its CAL-low state in the kit's cells.
`lecbiquad4` is schematic throughout: both sections and its buffers, with the wire and n-well
estimates of `spice/lecbiquad4.spice`. The sign-off's own table of this run says "met on the
schematic" for every row, since it takes the core's extraction from the project (`extracted`
key) rather than making it; the netlist that it simulated for `lecbiquad` is the extracted core.
The worst value over the corners is given, with the place where it falls; for rows with two
bounds, the least and the greatest. The model rows compare `lecbiquad/model.py`, on parameters
from block runs at each corner, with the simulated filter. The verdict of
`signoff/lecbiquad.toml` was SIGNOFF OPEN: every row of the second-order filter and every row of
the cascade but one were met, and the logic's rows too; only `q4_b`, the calibration rows that
run outside CI and the flow's rows, which is not built yet, failed, all of them in
`signoff/pending`. In that CI run `signoff/lecbiquad_core.toml` failed: its core bench knew no
injector (`core_fc_high_code63`, no value). With the fix (a55408d) the whole `signoff run` of
`signoff/lecbiquad_core.toml` on that clone gave SIGNOFF PASS; no whole `.ci/run` has been made
on a55408d.

| row | limit | worst | where | status |
|---|---|---|---|---|
| fc_low_code0 | at most 150 kHz | 51.7 kHz | fast_hot | met, extracted |
| fc_low_code63 | at least 2 MHz | 2.17 MHz | slow_cold | met, extracted |
| fc_high_code0 | at most 1.5 MHz | 518 kHz | fast_hot | met, extracted |
| fc_high_code63 | at least 20 MHz | 23.0 MHz | slow_cold | met, extracted |
| monotonic | 0 reversals of 126 | 0 in every sample | every sample | met, extracted core, DAC under mismatch |
| msb_step | 0.5 to 1.5 LSB (3 sigma) | 0.816 to 1.167 LSB | slow_cold; fast_hot | met, extracted core, DAC under mismatch |
| dc_gain | -3.0 to 0 dB | -1.02 to -0.65 dB | fast_hot, code 63, low range; tt, code 0, low range | met, extracted |
| peaking | at most 1.0 dB | 0.007 dB | tt, code 63, low range | met, extracted |
| hd3 | at most -40 dBc | -60.2 dBc | fast_hot | met, extracted |
| noise | at most 300 uVrms | 169 uVrms | fast_hot | met, extracted |
| power | at most 180 uW | 96.2 uW | tt | met, extracted |
| saturation | at least 0 mV | 13.2 mV | slow_cold, code 63, high range | met, extracted |
| function_pass_tt | -3.0 to 0 dB | -0.71 dB | tt | met, extracted |
| function_reject_tt | at least 15 dB | 25.6 dB | tt | met, extracted |
| function_pass | -3.0 to 0 dB | -0.85 to -0.71 dB | fast_hot; tt | met, extracted |
| function_reject | at least 15 dB | 25.0 dB | fast_hot | met, extracted |
| function4_pass_tt | -3.0 to 0 dB | -1.52 dB | tt | met, cascade schematic |
| function4_reject_tt | at least 36 dB | 47.2 dB | tt | met, cascade schematic |
| function4_pass | -3.0 to 0 dB | -1.90 to -1.22 dB | fast_hot; slow_cold | met, cascade schematic |
| function4_reject | at least 36 dB | 45.0 dB | fast_hot | met, cascade schematic |
| cal_function_tt, cal_function | -1 to 1 code | -2 | tt, slow_cold, fast_hot | missed, not in CI: runs of `make calibration`'s bench on 8b4a23f, schematic blocks and extracted core (`signoff/pending`) |
| logic_bench | 0 failures | 0 | every NDIV of both ranges, 40 and 80 MHz | met |
| logic_reset | 0 unknown outputs | 0 | reset and power-up with CLK held, reset during a search | met |
| flow_setup_slack, flow_hold_slack, flow_violations | locked | none | | open: the logic's flow is not built (`signoff/pending`) |
| model_fc | at most 5 % | 0.387 % | fast_hot | met, model against extracted |
| drift (stretch) | within 15 % | 1.99 % | slow_cold, low range | met, extracted |
| q_fit (own row) | 0.677 to 0.737 | 0.699 to 0.732 | fast_hot, code 0, high range; tt, code 63, low range | met, extracted |
| stopband_10fc (own row) | at least 34 dB | 37.1 dB | tt, code 0, high range | met, extracted |
| node_a_total (own row) | 0.75 to 1.25 pF | 0.881 to 1.005 pF | fast_hot, low range; slow_cold, low range | met, extracted |
| node_b_total (own row) | 0.375 to 0.625 pF | 0.487 to 0.550 pF | fast_hot, high range; slow_cold, low range | met, extracted |
| function_pass_low0 (own row) | -3.0 to 0 dB | -0.94 to -0.65 dB | fast_hot; tt | met, extracted |
| function_reject_low0 (own row) | at least 15 dB | 25.9 dB | slow_cold | met, extracted |
| hd3_code0 (own row) | at most -40 dBc | -55.7 dBc | fast_hot, low range | met, extracted |
| model_msb_step (own row) | 0.5 to 1.5 LSB | 0.994 to 1.004 LSB | slow_cold | met, model (nominal) |
| fc4_low_code0 (own row) | at most 150 kHz | 52.8 kHz | fast_hot | met, cascade schematic |
| fc4_low_code63 (own row) | at least 2 MHz | 2.22 MHz | slow_cold | met, cascade schematic |
| fc4_high_code0 (own row) | at most 1.5 MHz | 514 kHz | fast_hot | met, cascade schematic |
| fc4_high_code63 (own row) | at least 20 MHz | 23.8 MHz | slow_cold | met, cascade schematic |
| dc_gain4 (own row) | -3.0 to 0 dB | -1.92 to -0.87 dB | fast_hot, code 63, high range; slow_cold, code 0, low range | met, cascade schematic |
| peaking4 (own row) | at most 1.0 dB | 0.43 dB | slow_cold, code 63, high range | met, cascade schematic |
| atten4 (own row) | at least 40 dB at 4 fc | 41.9 dB | fast_hot, code 0, high range | met, cascade schematic |
| q4_a (own row) | 0.511 to 0.571 | 0.524 to 0.545 | slow_cold, code 63, low range; fast_hot, code 31, low range | met, cascade schematic |
| q4_b (own row) | 1.277 to 1.337 | 1.185 to 1.521 | fast_hot, code 7, high range; slow_cold, code 63, high range | missed in 15 of 24 points, cascade schematic (`signoff/pending`) |
| hd3_4 (own row) | at most -40 dBc | -43.7 dBc | fast_hot | met, cascade schematic |
| noise4 (own row) | at most 300 uVrms | 199 uVrms | fast_hot | met, cascade schematic |
| power4 (own row) | at most 180 uW | 142 uW | tt | met, cascade schematic |
| saturation4 (own row) | at least 0 mV | 8.6 mV | slow_cold, code 63, high range | met, cascade schematic |
| vds2_4 (own row) | at least 4 UT | 4.12 UT | fast_hot, low range | met, cascade schematic |
| model4_fc (own row) | at most 5 % | 0.552 % | slow_cold | met, model against the cascade |
| core_fc_high_code63 (`lecbiquad_core.toml`) | at least 20 MHz | 21.6 MHz | slow_cold | met, extracted (`signoff run` of a55408d's `lecbiquad_core.toml` on the clone above) |

Q is held over the code by a complementary dummy on every M2 segment (`doc/design_notes.rst`,
"Q over the code"); before them it spanned 0.699 to 0.851 at tt. The drawn core is clean in the
kit's DRC deck and matches its schematic in LVS (`signoff/lecbiquad_core.toml`); its area is
55,710 um2. As the sign-off notes, its DRC left out the density rules (not asked of this cell,
which is a block of a larger chip) and the antenna rules. The planted faults were caught: the
decimal slip in M1's length by fc_high_code63 (18.5 MHz at slow_cold), one unit missing from the
DAC's MSB array by model_msb_step (0.025 LSB at tt), the M2 gate on its own side and the missing
Via1 on the bit inverters' NMOS drains by LVS. The cutoff at tt, from the same run: 36.1 kHz and
2.34 MHz at codes 0 and 63 of the low range, 390 kHz and 23.9 MHz on the high range; the
cascade's 37.7 kHz, 2.40 MHz, 385 kHz and 24.3 MHz.

The cascade's section b holds its Q at tt (1.270 to 1.343 over codes 0, 7, 31 and 63) but not over
the corners: 1.19 at fast_hot to 1.52 at slow_cold, where section a holds 0.524 to 0.545. Three
sizings are recorded in `doc/design_notes.rst` ("Fourth-order cascade"), with each section's node
totals, branch current, Q and w0 at codes 0 and 63 of both ranges, section b's VDS2 and B level
at every corner, and the step response at code 31 of the high range (overshoot 8.1 to 13.6 %
against 10.8 % for a Butterworth).

| configuration | time in that run |
|---|---|
| `signoff/lecbiquad.toml` | 6045 s (spec 5771 s, faults 273 s) |
| `signoff/lecbiquad_core.toml` | failed (core bench); 43 s in the run of a55408d (pex 3 s, lvs 3 s, drc 9 s, spec 23 s, faults 19 s) |
| whole `.ci/run`, installs included | 6164 s, to the failure |

This run is far over the 30 minutes that CI is meant to hold. The machine ran three to five
calibration runs of `make calibration`'s bench beside it. The calibration's blocks add about
40 % of CPU a time point to every transient of `lecbiquad` (`tran`: 4 us took 174 s against
125 s without the comparators and injector), so `hd3` and `tran` now have 30 and 45 minutes
(`doc/design_notes.rst`, design failures). The CI run of 66315a5, before the calibration, took
3009 s, and that of f5662d6, before the cascade, 1449 s.

Rows still unmet, and parts not built yet, are listed in `signoff/pending`, which CI prints: in
this run, the cascade's `q4_b`, the calibration's rows, and the logic's flow as rows and as a
part.

The start-up calibration of `lecbiquad` (release 6) is built: the tone injector, the
auto-zeroed comparators, the logic `lecbiquad_cal` with its self-checking Icarus bench, reset
test and planted fault, the DAC's half unit, and the `cal` bench that runs the whole filter from
a supply ramp with the logic by d_cosim. Its runs end in 30 to 40 minutes of CPU each, so they
stay in `make calibration`, outside CI. On the high range at 3.33 MHz the search ends at every
corner with DONE and no CALERR, and leaves the code 2 steps below the one whose output cutoff is
nearest the tone (cutoff 18 to 27 % low; schematic blocks, extracted core, runs of
`make calibration`'s bench on the tree of 8b4a23f): it finds B's 90-degree point, which on the
built core lies 2 codes below the output's cutoff. `cal_function_tt` and `cal_function` stay in
`signoff/pending` as a first recorded attempt (`doc/design_notes.rst`, "Calibrated code, first
design").

## Commands

```
make             # netlists every cell, draws and extracts the core, prints the cutoff at tt
make layout      # draws the core with Magic into build/layout/ (sizes from the netlist)
make extract     # Magic's extraction of the core, identical fingers folded, into build/extracted/
make layout-png  # doc/lecbiquad_core_layout.png from the drawn core (KLayout)
make crossings   # the crossing corners of crossings/, outside CI (see doc/design_notes.rst)
make sweeps      # cutoff at every code, HD3, noise, power, step response and input common mode over codes at the three corners, outside CI, into doc/sweeps/ (three runs at a time; the committed tables came from its commands run with seven at a time, in 14 minutes)
make datasheet   # doc/datasheet.rst and its plots from build/signoff of make test and doc/sweeps/ (RUN="words")
make logic       # the calibration logic compiled by Icarus for d_cosim, into build/logic/
make caltable    # benches/logic/fc_table.txt, the logic testbench's cutoff against code, from the model at each corner
make calibration # the whole filter calibrating (benches/cal.py) at every corner, low range and mismatch, outside CI (30 to 40 minutes of CPU a run)
make test        # pytest, then signoff run on every configuration in signoff/
```

`.ci/run` installs what these use (Debian packages and a Python venv) and calls `make test`.

`signoff` is a tool the project needs: it is the project's sign-off and judges every row of
`signoff/lecbiquad.limits.toml` over the corners. Only a last line of SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list, and is not signed off.

## Layout of the project

| folder | contents |
|---|---|
| `xschem/` | leaf cells `lecbiquad_core` and `lecbiquad4_a` (written by `lecbiquad_core.py` from its size tables), `lecbiquad4_b` (written by `lecbiquad4_b.py`), `lecbiquad_dac` (with its unit, half unit and inverter), `lecbiquad_replica`, `lecbiquad_buffer`, `lecbiquad_injector`, `lecbiquad_comparator`, `lecbiquad4_buffer` |
| `rtl/` | the calibration logic `lecbiquad_cal` (SystemVerilog) |
| `spice/` | hand-written top levels `lecbiquad` and `lecbiquad4`, with the n-well and wire estimates, and the logic's two netlists: by d_cosim (`lecbiquad_logic.spice`) and as after a reset, held with CAL low, in transistors (`lecbiquad_logic_cal0.spice`) |
| `layout/` | the Magic script that draws `lecbiquad_core`, the folding of its extraction, and the picture script |
| `crossings/` | the configuration of the crossing corners, run outside CI |
| `calibration/` | the configuration of the whole filter calibrating, run outside CI |
| `sweeps/` | the configuration of the long sweeps over the code, run outside CI, and the script that writes their tables |
| `benches/` | ngspice testbenches of the sign-off rows (those of the cascade end in `4`, and `*_run.sp` holds what a bench of each top level shares), the command benches `drift.py`, `model.py` and `model4.py` (the models' block runs) and `cal.py` (the filter calibrating), the logic's Icarus testbench, its runner and its table in `logic/`, the block benches in `blocks/` and the device characterisation in `characterise/` |
| `lecbiquad/` | measurements (cutoff, peaking, pole pairs, HD3 by FFT, integrated noise), the bench post-processing, and the model of both top levels (`model.py`) |
| `tests/` | pytest cases, and the planted faults in `faults/` |
| `doc/` | the datasheet and its generator, design notes, the design review table, the sweep tables and the plots |

Netlists, the layout and its extraction are written by `make` into `build/` and never committed. Raw files are read with
spicelib's `RawRead`, wrapped with checks of our own on size, point count and values, so that a
truncated or garbled file fails with its name.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | in | differential input, 0.25 V common mode |
| OUTP, OUTN | out | differential output, 1 pF load each |
| IREF | in | 1 uA PTAT reference current, into the pin |
| D5..D0 | in | static code, 0 to 63 |
| RANGE | in | static, 0 for 150 kHz to 2 MHz, 1 for 1.5 to 20 MHz |
| CLK | in | reference clock up to 80 MHz, 40 MHz in every bench (`lecbiquad`) |
| RSTN | in | calibration logic reset, active low, asserted without a clock. It must be low while the supply comes up, also with CAL low, or CLK must run for three cycles. Until then the code, HALF and the tone injector are unknown (`lecbiquad`) |
| CAL | in | 1: the code comes from the search, which starts when RSTN or CAL rises; 0: from D5..D0 (`lecbiquad`) |
| NDIV7..NDIV0 | in | static target: the calibration tone is f_CLK / (4 NDIV) (`lecbiquad`) |
| DONE | out | the search has ended and holds its code (`lecbiquad`) |
| CALERR | out | with DONE: the tone lies beyond code 0 or code 63 of the range (`lecbiquad`) |
| CODE5..CODE0 | out | the code in use (`lecbiquad`) |

# lecbiquad

lecbiquad is a receive baseband low-pass filter for a zero-IF radio on IHP SG13G2 at 1.2 V. It is a
fully differential second-order Butterworth filter built as a composite source-follower biquad of
`sg13_lv_pmos` devices in weak inversion, each with its bulk on its source. A 6-bit current-steering
DAC sets the cutoff on two ranges, 150 kHz to 2 MHz (RANGE = 0) and 1.5 MHz to 20 MHz (RANGE = 1),
from a 1 uA PTAT reference, so the cutoff holds over temperature. The power target is 180 uW.

```
 IREF (1 uA PTAT in)   D5..D0   RANGE
        |                 |        |
   +----v-----------------v--------v--+  IOUT   +-------------------+
   | lecbiquad_dac                    |-------->| lecbiquad_replica |
   | IOUT = (code+1) Iu, Iu x10 on    |         | VBL / VBH         |
   | RANGE                            |         +--+----------------+
   +----------------------------------+            |      IOUT (sink gates)
                 D5..D0, RANGE |                   |           |
 INP, INN --> +----------------v-------------------v--+        |
              | lecbiquad_core (drawn): bank L (1x),  |        |
              | bank H (10x), M0 / M1 and M2 in       |        |
              | segments of (code + 1) units, each    |        |
              | with a complementary dummy that holds |        |
              | Q, C1 at A, C2 at B                   |        |
              +------------+--------------------------+        |
                           | B nodes, taken crosswise          |
              +------------v-----------------------------------v--+
              | 2 x lecbiquad_buffer: NMOS followers in an isolbox, |--> OUTP, OUTN
              | sink of 9 x IOUT                                    |
              +-----------------------------------------------------+
```

## Results

The datasheet is [`doc/datasheet.rst`](doc/datasheet.rst): cutoff at all 64 codes of each range,
responses, HD3, noise and power against the code, start-up, input common mode, the model's
agreement and the layout.

Made by the whole `signoff run` of each configuration inside `.ci/run`, on a clean clone of
commit f5662d6 with an empty HOME, at tt, slow_cold and fast_hot (mismatch rows: 20 fixed-seed
samples at each corner). The core is the drawn one, extracted by Magic with capacitance only
(its fingers folded by `layout/merge_fingers.py`, `make extract`), with the n-well junctions of
its drawn wells hung in `spice/lecbiquad.spice` (Magic extracts no well junction); the DAC,
replica and buffers are schematic (xschem netlists with junction areas). The sign-off's own
table of this run says "met on the schematic" for these rows, since it takes the core's
extraction from the project (`extracted` key) rather than making it; the netlist that it
simulated is the extracted core. The worst value over the corners is given, with the place
where it falls; for rows with two bounds, the least and the greatest. The model rows compare
`lecbiquad/model.py`, on parameters from block runs at each corner, with the extracted filter.
The verdict of `signoff/lecbiquad.toml` was SIGNOFF OPEN: every row of the second-order filter
was met, and only the rows of the fourth-order cascade and the calibration, which are not built
yet and stand in `signoff/pending`, failed. `signoff/lecbiquad_core.toml` gave SIGNOFF PASS.

| row | limit | worst | where | status |
|---|---|---|---|---|
| fc_low_code0 | at most 150 kHz | 46.9 kHz | fast_hot | met, extracted |
| fc_low_code63 | at least 2 MHz | 2.17 MHz | slow_cold | met, extracted |
| fc_high_code0 | at most 1.5 MHz | 483 kHz | fast_hot | met, extracted |
| fc_high_code63 | at least 20 MHz | 23.0 MHz | slow_cold | met, extracted |
| monotonic | 0 reversals of 126 | 0 in every sample | every sample | met, extracted core, DAC under mismatch |
| msb_step | 0.5 to 1.5 LSB (3 sigma) | 0.803 to 1.253 LSB | slow_cold; fast_hot | met, extracted core, DAC under mismatch |
| dc_gain | -3.0 to 0 dB | -1.02 to -0.65 dB | fast_hot, code 63, low range; tt, code 0, low range | met, extracted |
| peaking | at most 1.0 dB | 0.003 dB | tt, code 63, low range | met, extracted |
| hd3 | at most -40 dBc | -60.2 dBc | fast_hot | met, extracted |
| noise | at most 300 uVrms | 169 uVrms | fast_hot | met, extracted |
| power | at most 180 uW | 96.0 uW | tt | met, extracted |
| saturation | at least 0 mV | 13.3 mV | slow_cold, code 63, high range | met, extracted |
| function_pass_tt | -3.0 to 0 dB | -0.71 dB | tt | met, extracted |
| function_reject_tt | at least 15 dB | 25.5 dB | tt | met, extracted |
| function_pass | -3.0 to 0 dB | -0.86 to -0.71 dB | fast_hot; tt | met, extracted |
| function_reject | at least 15 dB | 25.0 dB | fast_hot | met, extracted |
| function4_pass_tt, function4_reject_tt, function4_pass, function4_reject | locked | none | | open: the cascade is not built (`signoff/pending`) |
| cal_function_tt, cal_function, logic_bench, logic_reset, flow_setup_slack, flow_hold_slack, flow_violations | locked | none | | open: the calibration and its logic are not built (`signoff/pending`) |
| model_fc | at most 5 % | 0.444 % | fast_hot | met, model against extracted |
| drift (stretch) | within 15 % | 1.98 % | slow_cold, low range | met, extracted |
| q_fit (own row) | 0.677 to 0.737 | 0.694 to 0.727 | fast_hot, code 0, high range; tt, code 63, low range | met, extracted |
| stopband_10fc (own row) | at least 34 dB | 37.1 dB | tt, code 0, high range | met, extracted |
| node_a_total (own row) | 0.75 to 1.25 pF | 0.881 to 1.005 pF | fast_hot, low range; slow_cold, low range | met, extracted |
| node_b_total (own row) | 0.375 to 0.625 pF | 0.481 to 0.542 pF | fast_hot, high range; slow_cold, low range | met, extracted |
| function_pass_low0 (own row) | -3.0 to 0 dB | -0.97 to -0.65 dB | fast_hot; tt | met, extracted |
| function_reject_low0 (own row) | at least 15 dB | 26.2 dB | slow_cold | met, extracted |
| hd3_code0 (own row) | at most -40 dBc | -54.7 dBc | fast_hot, low range | met, extracted |
| model_msb_step (own row) | 0.5 to 1.5 LSB | 0.995 to 1.002 LSB | slow_cold; fast_hot | met, model (nominal) |
| core_fc_high_code63 (`lecbiquad_core.toml`) | at least 20 MHz | 21.6 MHz | slow_cold | met, extracted |

Q is held over the code by a complementary dummy on every M2 segment (`doc/design_notes.rst`,
"Q over the code"); before them it spanned 0.699 to 0.851 at tt. The drawn core is clean in the
kit's DRC deck and matches its schematic in LVS (`signoff/lecbiquad_core.toml`); its area is
55,710 um2. As the sign-off notes, its DRC left out the density rules (not asked of this cell,
which is a block of a larger chip) and the antenna rules. The planted faults were caught: the
decimal slip in M1's length by fc_high_code63 (18.5 MHz at slow_cold), one unit missing from the
DAC's MSB array by model_msb_step (0.025 LSB at tt), the M2 gate on its own side and the missing
Via1 on the bit inverters' NMOS drains by LVS. The cutoff at tt, from the same run: 36.1 kHz and
2.34 MHz at codes 0 and 63 of the low range, 390 kHz and 23.9 MHz on the high range.

| configuration | time in that run |
|---|---|
| `signoff/lecbiquad.toml` | 1371 s (spec 1310 s, faults 61 s) |
| `signoff/lecbiquad_core.toml` | 48 s (pex 3 s, lvs 3 s, drc 9 s, spec 18 s, faults 15 s) |
| whole `.ci/run`, installs included | 1449 s |

The machine is shared, and the same runs have taken up to a third longer from one day to the
next: the CI runs of ee0e524 and 42d44d9, with `mono` before its gmin steps were shortened,
took 1859 and 2074 s (`doc/design_notes.rst`, "Run time of CI").

Rows still unmet, and parts not built yet, are listed in `signoff/pending`, which CI prints: in
this run, the locked rows of the fourth-order cascade and the calibration, and the cascade, the
calibration, its logic, its flow and its logic fault as parts.

## Commands

```
make             # netlists every cell, draws and extracts the core, prints the cutoff at tt
make layout      # draws the core with Magic into build/layout/ (sizes from the netlist)
make extract     # Magic's extraction of the core, identical fingers folded, into build/extracted/
make layout-png  # doc/lecbiquad_core_layout.png from the drawn core (KLayout)
make crossings   # the crossing corners of crossings/, outside CI (see doc/design_notes.rst)
make sweeps      # cutoff at every code, HD3, noise, power, step response and input common mode over codes at the three corners, outside CI, into doc/sweeps/ (three runs at a time; the committed tables came from its commands run with seven at a time, in 14 minutes)
make datasheet   # doc/datasheet.rst and its plots from build/signoff of make test and doc/sweeps/ (RUN="words")
make test        # pytest, then signoff run on every configuration in signoff/
```

`.ci/run` installs what these use (Debian packages and a Python venv) and calls `make test`.

`signoff` is a tool the project needs: it is the project's sign-off and judges every row of
`signoff/lecbiquad.limits.toml` over the corners. Only a last line of SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list, and is not signed off.

## Layout of the project

| folder | contents |
|---|---|
| `xschem/` | leaf cells `lecbiquad_core` (written by `lecbiquad_core.py` from its size table), `lecbiquad_dac` (with its unit and inverter), `lecbiquad_replica`, `lecbiquad_buffer` |
| `spice/` | hand-written top level `lecbiquad` and the n-well estimates of the core |
| `layout/` | the Magic script that draws `lecbiquad_core`, the folding of its extraction, and the picture script |
| `crossings/` | the configuration of the crossing corners, run outside CI |
| `sweeps/` | the configuration of the long sweeps over the code, run outside CI, and the script that writes their tables |
| `benches/` | ngspice testbenches of the sign-off rows, the command benches `drift.py` and `model.py` (the model's block runs), the block benches in `blocks/` and the device characterisation in `characterise/` |
| `lecbiquad/` | measurements (cutoff, peaking, HD3 by FFT, integrated noise), the bench post-processing, and the error and noise model (`model.py`) |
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

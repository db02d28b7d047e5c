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
              | segments of (code + 1) units, C1 at A,|        |
              | C2 at B, neutralised Cgs in bank H    |        |
              +------------+--------------------------+        |
                           | B nodes, taken crosswise          |
              +------------v-----------------------------------v--+
              | 2 x lecbiquad_buffer: NMOS followers in an isolbox, |--> OUTP, OUTN
              | sink of 9 x IOUT                                    |
              +-----------------------------------------------------+
```

## Results

Made by the whole `signoff run signoff/lecbiquad.toml` inside `.ci/run`, on a clean clone with an
empty HOME, at tt, slow_cold and fast_hot (mismatch rows: 20 fixed-seed samples at each corner).
Every figure is from the schematic (xschem netlists with junction areas, plus the n-well and wire
estimates of `spice/lecbiquad.spice`); nothing is extracted yet. The worst value over the corners
is given, with the place where it falls. The verdict of that run was SIGNOFF OPEN.

| row | limit | worst | where | status |
|---|---|---|---|---|
| fc_low_code0 | at most 150 kHz | 54.3 kHz | fast_hot | met, schematic |
| fc_low_code63 | at least 2 MHz | 2.24 MHz | slow_cold | met, schematic |
| fc_high_code0 | at most 1.5 MHz | 495 kHz | fast_hot | met, schematic |
| fc_high_code63 | at least 20 MHz | 21.7 MHz | slow_cold | met, schematic |
| monotonic | 0 reversals of 126 | 0 | every sample | met, schematic |
| msb_step | 0.5 to 1.5 LSB (3 sigma) | 0.618 to 1.439 LSB | fast_hot | met, schematic |
| dc_gain | -3.0 to 0 dB | -3.62 dB | fast_hot, code 0, low range | missed, schematic (pending) |
| peaking | at most 1.0 dB | 0.024 dB | slow_cold, code 0, low range | met, schematic |
| hd3 | at most -40 dBc | -64.2 dBc | slow_cold | met, schematic |
| noise | at most 300 uVrms | 178 uVrms | fast_hot | met, schematic |
| power | at most 180 uW | 96.4 uW | tt | met, schematic |
| saturation | at least 0 mV | -31.6 mV | slow_cold, code 63 | missed, schematic (pending) |
| function_pass_tt | -3.0 to 0 dB | -0.73 dB | tt | met, schematic |
| function_reject_tt | at least 15 dB | 29.5 dB | tt | met, schematic |
| function_pass | -3.0 to 0 dB | -0.83 to -0.73 dB | all three corners | met, schematic |
| function_reject | at least 15 dB | 29.3 dB | fast_hot | met, schematic |
| model_fc | at most 5 % | none | | no model yet (pending) |
| drift (stretch) | within 15 % | -2.06 % | slow_cold, low range | met, schematic |
| stopband_10fc (own row) | at least 34 dB | 45.5 dB | fast_hot, code 0, high range | met, schematic |
| node_a_total (own row) | 0.75 to 1.25 pF | 0.775 pF | fast_hot, low range | met, schematic |
| node_b_total (own row) | 0.375 to 0.625 pF | 0.440 pF | fast_hot, low range | met, schematic |

The cutoff at tt, from the same run: 43.5 kHz and 2.61 MHz at codes 0 and 63 of the low range,
410 kHz and 24.7 MHz on the high range.

Rows still unmet, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Commands

```
make             # netlists every cell, draws and extracts the core, prints the cutoff at tt
make layout      # draws the core with Magic into build/layout/ (sizes from the netlist)
make extract     # Magic's extraction of the core, identical fingers folded, into build/extracted/
make layout-png  # doc/lecbiquad_core_layout.png from the drawn core (KLayout)
make crossings   # the crossing corners of crossings/, outside CI (see doc/design_notes.rst)
make test        # pytest, then signoff run on every configuration in signoff/
```

`.ci/run` installs what these use (Debian packages and a Python venv) and calls `make test`.

`signoff` is a tool the project needs: it is the project's sign-off and judges every row of
`signoff/lecbiquad.limits.toml` over the corners. Only a last line of SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the project

| folder | contents |
|---|---|
| `xschem/` | leaf cells `lecbiquad_core` (written by `lecbiquad_core.py` from its size table), `lecbiquad_dac` (with its unit and inverter), `lecbiquad_replica`, `lecbiquad_buffer` |
| `spice/` | hand-written top level `lecbiquad` and the n-well estimates of the core |
| `layout/` | the Magic script that draws `lecbiquad_core`, the folding of its extraction, and the picture script |
| `crossings/` | the configuration of the crossing corners, run outside CI |
| `benches/` | ngspice testbenches of the sign-off rows, the block benches in `blocks/` and the device characterisation in `characterise/` |
| `lecbiquad/` | measurements (cutoff, peaking, HD3 by FFT, integrated noise) and the bench post-processing |
| `tests/` | pytest cases, and the planted faults in `faults/` |
| `doc/` | design notes, the design review table and the layout picture |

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

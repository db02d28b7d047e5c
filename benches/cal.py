#!/usr/bin/env python3
"""The whole filter calibrating from a supply ramp with its logic by d_cosim, and the code it leaves."""
import os
import pathlib
import re
import sys

from lecbiquad.measure import cutoff_hz
from lecbiquad.post import transfer
from model import bench_environment, header_text, run_decks

ROOT = pathlib.Path(__file__).resolve().parent.parent
CLOCK_HZ = 40e6
NDIV = {0: 9, 1: 3}  # targets 1.11 MHz and 3.33 MHz; a multiple of 3 gives the three-level tone exactly
SETTLE_CYCLES = {0: 15000, 1: 3300}  # the logic's settle counts
RAMP_S = 1e-6  # the supply ramp of benches/source.sp
RELEASE_S = RAMP_S + 2e-6  # RSTN rises 2 us after the ramp
PERIODS = 7 * 10 + 6  # seven decisions of 3 settling and 7 counted periods, with margin
WINDOW = 3  # codes on each side of the result whose cutoff AC reads
BANK_LETTER = {0: "l", 1: "h"}  # the suffix of each range's nets: BL/BH, STROBEL/STROBEH, CMPL/CMPH

# ---- DECKS ----

CAL_DECK = """lecbiquad cal: the filter calibrating from a supply ramp, range {bank}, NDIV {ndiv}
{header}
* After the header's options: a relative tolerance of 1e-3 takes half the time points of 1e-4,
* and with it a gmin of 1e-11 S (10 times ngspice's) carries the transient through the step
* that stopped at 88.4 us at tt with "timestep too small" (notes, "Tolerances of the
* calibration deck"). Gear stays: trap with 1e-3 left code 2 for 6, its comparator deciding wrongly.
.options reltol={reltol:g} gmin=1e-11
.param code=0 range={bank} ramp=1u
.include {top}
.include {root}/spice/lecbiquad_logic.spice
.model lecbiquad_cal_cosim d_cosim simulation="ivlng" sim_args=["{root}/build/logic/lecbiquad_cal.vvp"]
.include {root}/benches/source.sp
.include {netlist}

* No signal: the mixer holds its 2 kOhm at the common mode during calibration.
vinp inp cm 0
vinn inn cm 0

* CLOCK AND PINS
* The radio's reference as a clipped-sine oscillator gives it: 40 MHz between 5 % and 95 % of
* VDD through 50 Ohm, from the end of the supply ramp. It sets no breakpoints, where a pulse
* source's four corners a period cut the time step several times. The logic sees an edge at
* the first time point after the crossing, so the step is held to 5 ns, which takes every
* edge, and each edge of the tone or the strobe may come up to 5 ns late (6 degrees at
* 3.33 MHz). RSTN is released 2 us after the ramp and CAL is held high; NDIV follows VDD like
* the code pins.
vclock clocksource 0 sin({{vdd / 2}} {{0.45 * vdd}} 40meg {{ramp}})
rclock clocksource clk 50
vreset rstn 0 pwl(0 0 {release:g} 0 {release_end:g} {{vdd}})
ecal cal 0 vdd 0 1
{ndiv_pins}
{offset}
xdut vdd 0 gp gn outp outn iref d5 d4 d3 d2 d1 d0 range clk rstn cal {ndiv_nodes} done calerr
+ code5 code4 code3 code2 code1 code0 lecbiquad
clp outp 0 1p
cln outn 0 1p

.control
set num_threads=1
alter vdd dc = 0
alter vcm dc = 0
save v(done) v(calerr) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.iout)
+ v(xdut.half) v(xdut.toneen) v(xdut.tonep) v(xdut.tonen) v(xdut.strobe{bank_letter}) v(xdut.cmp{bank_letter})
tran {step:g} {stop:g} 0 {step:g}
* the logic's pins and the comparator's decisions, for the notes' reading of each trial
write calibrate.raw
let level = {level:g}
meas tran done_s when v(done)=level rise=1
let last = length(v(done)) - 1
let done_level = v(done)[last]
let calerr_level = v(calerr)[last]
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  let code = code + weight * (v(code$bit)[last] gt level)
  let weight = 2 * weight
end
let iout = v(xdut.iout)[last]
echo "cal done_level $&done_level"
echo "cal calerr_level $&calerr_level"
echo "cal code $&code"
echo "cal done_s $&done_s"
echo "cal iout_v $&iout"
.endc
.end
"""

# The same filter at fixed codes, with the logic in its CAL-low state, for the cutoff near the
# result. The instances come in the same order as in the calibration deck, so that a mismatch
# sample draws the same devices.
AC_DECK = """lecbiquad cal: cutoff at the codes near the search's result, range {bank}
{header}
.param code=0 range={bank} ramp=1u
.include {root}/spice/lecbiquad.spice
.include {root}/benches/common.sp
.include {netlist}
vinp inp cm dc 0 ac 0.5
vinn inn cm dc 0 ac -0.5
{offset}
.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(xdut.iout) v(xdut.{side}p) v(xdut.{side}n)
{steps}
.endc
.end
"""


def level_sources(prefix, value, bits):
    return "\n".join(f"e{prefix}{bit} {prefix}{bit} 0 vdd 0 {(value >> bit) & 1}"
                     for bit in reversed(range(bits)))


def offset_source():
    """A DC current into BHP and BLP, for a run of the notes with a forced offset at B
    (--at offset_na=N); the AC deck prints the DC difference that it leaves on B."""
    current = float(os.environ.get("SIGNOFF_OFFSET_NA", "0"))
    if current == 0:
        return ""
    return (f"* forced offset at B\nioffseth 0 xdut.bhp dc {current}n\n"
            f"ioffsetl 0 xdut.blp dc {current}n")


def target_ndiv(bank):
    """The bench's target, or another NDIV asked for by a run of the notes (--at ndiv=N)."""
    return int(float(os.environ.get("SIGNOFF_NDIV", NDIV[bank])))


def top_level(folder):
    """The top level, or for a run of the notes (--at output=1) a copy whose comparators watch
    the buffered outputs instead of B; OUTN follows B on side P."""
    top = ROOT / "spice" / "lecbiquad.spice"
    if float(os.environ.get("SIGNOFF_OUTPUT", "0")) == 0:
        return top
    text = top.read_text()
    for bank in "HL":
        wired = f"B{bank}P B{bank}N STROBE{bank}"
        if wired not in text:
            raise RuntimeError(f"no comparator on B{bank}P B{bank}N in {top}")
        text = text.replace(wired, f"OUTN OUTP STROBE{bank}")
    copy = folder / "lecbiquad_on_outputs.spice"
    copy.write_text(text)
    return copy


def transient_reltol():
    """The calibration deck's relative tolerance, or another one for the notes' check run
    (--at reltol=X)."""
    return float(os.environ.get("SIGNOFF_RELTOL", "1e-3"))


def cal_deck(bank, netlist, header, top, vdd):
    ndiv = target_ndiv(bank)
    stop = RELEASE_S + (SETTLE_CYCLES[bank] + PERIODS * 4 * ndiv) / CLOCK_HZ
    return CAL_DECK.format(bank=bank, ndiv=ndiv, header=header, root=ROOT, top=top, netlist=netlist,
                           release=RELEASE_S, release_end=RELEASE_S + 1e-9,
                           ndiv_pins=level_sources("ndiv", ndiv, 8),
                           ndiv_nodes=" ".join(f"ndiv{bit}" for bit in reversed(range(8))),
                           offset=offset_source(), step=5e-9, stop=stop,
                           reltol=transient_reltol(), level=vdd / 2,
                           bank_letter=BANK_LETTER[bank])


def ac_deck(bank, codes, netlist, header):
    side = "b" + BANK_LETTER[bank]
    lines = []
    for code in codes:
        lines += [f"alter ed{bit} gain = {(code >> bit) & 1}" for bit in range(6)]
        lines += ["ac dec 50 1e4 1e9", f"write cutoff_c{code}.raw v(outp) v(outn) v(inp) v(inn)",
                  "op", "let iout = v(xdut.iout)", f"let boffset = v(xdut.{side}p) - v(xdut.{side}n)",
                  f'echo "op {code} $&iout $&boffset"', "destroy all"]
    return AC_DECK.format(bank=bank, side=side, header=header, root=ROOT, netlist=netlist,
                          offset=offset_source(), steps="\n".join(lines))


# ---- RESULTS ----

def echoed_values(log, tag):
    values = {}
    for name, value in re.findall(rf"(?m)^{tag} (\w+) (\S+)$", log):
        values[name] = float(value)
    return values


def cutoffs(folder, codes):
    return {code: cutoff_hz(*transfer(folder, f"cutoff_c{code}.raw")) for code in codes}


def main():
    folder, vdd, _temperature, netlist = bench_environment()
    bank = int(float(os.environ.get("SIGNOFF_RANGE", "1")))
    tone_hz = CLOCK_HZ / (4 * target_ndiv(bank))
    try:
        header = header_text()
        log = run_decks(folder, {"calibrate": cal_deck(bank, netlist, header, top_level(folder), vdd)})["calibrate"]
        result = echoed_values(log, "cal")
        missing = {"done_level", "calerr_level", "code", "done_s", "iout_v"} - set(result)
        if missing:
            raise RuntimeError(f"the calibration deck printed no {', '.join(sorted(missing))}")
        if result["done_level"] < vdd / 2:
            raise RuntimeError("DONE did not rise within the search's longest time")
        code = int(result["code"])

        # The cutoff at the codes around the result; the window grows while the nearest code is
        # at its edge.
        known, iout_levels, b_offsets = {}, {}, {}
        low, high = max(code - WINDOW, 0), min(code + WINDOW, 63)
        while True:
            wanted = [c for c in range(low, high + 1) if c not in known]
            if wanted:
                ac_log = run_decks(folder, {f"cutoff_{wanted[0]}": ac_deck(bank, wanted, netlist, header)})
                known.update(cutoffs(folder, wanted))
                for text in ac_log.values():
                    for level, current, offset in re.findall(r"(?m)^op (\d+) (\S+) (\S+)$", text):
                        iout_levels[int(level)] = float(current)
                        b_offsets[int(level)] = float(offset)
            nearest = min(known, key=lambda c: abs(known[c] / tone_hz - 1))
            if (nearest == low and low > 0) or (nearest == high and high < 63):
                low, high = max(low - WINDOW, 0), min(high + WINDOW, 63)
                continue
            break
    except Exception as error:
        print(f"cal: {error}", file=sys.stderr)
        return 1

    print(f"tone_hz = {tone_hz:.6g}")
    print(f"ndiv = {target_ndiv(bank)}")
    print(f"code_left = {code}")
    print(f"code_nearest = {nearest}")
    print(f"code_error = {code - nearest}")
    print(f"cutoff_error_pct = {100 * (known[code] / tone_hz - 1):.4g}")
    print(f"nearest_error_pct = {100 * (known[nearest] / tone_hz - 1):.4g}")
    print(f"calerr = {int(result['calerr_level'] > vdd / 2)}")
    print(f"done_us = {1e6 * result['done_s']:.6g}")
    print(f"search_us = {1e6 * (result['done_s'] - RELEASE_S - SETTLE_CYCLES[bank] / CLOCK_HZ):.6g}")
    # The replica's IOUT node at the result in both decks: equal when they draw the same sample.
    print(f"iout_tran_mv = {1e3 * result['iout_v']:.6g}")
    print(f"iout_ac_mv = {1e3 * iout_levels[code]:.6g}")
    print(f"b_offset_mv = {1e3 * b_offsets[code]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Sweep sg13_lv_pmos and the isolated NMOS follower over corners and print the sizing tables."""
import argparse
import os
import pathlib
import subprocess
import tempfile

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

CORNERS = {
    "tt": ("mos_tt", 27),
    "slow_cold": ("mos_ss", 0),
    "fast_hot": ("mos_ff", 70),
}
LENGTHS = [0.18e-6, 0.25e-6, 0.5e-6, 1.0e-6]
WIDTH = 10e-6
BOLTZMANN_OVER_Q = 8.617333e-5
FOLLOWER_DENSITIES = [1e-9, 1e-8, 1e-7, 1e-6, 3e-6]


def run_deck(template, work, **values):
    text = (HERE / template).read_text()
    for key, value in values.items():
        text = text.replace("{" + key + "}", str(value))
    deck = work / f"{template}.{values['tag']}.sp"
    deck.write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, env=env,
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or "rror" in result.stdout + result.stderr:
        raise RuntimeError(f"ngspice failed on {deck}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def pmos_sweep(work, corner, length):
    library, temp = CORNERS[corner]
    tag = f"{corner}_{length * 1e9:.0f}n"
    out = work / f"pmos_{tag}.txt"
    stdout = run_deck("pmos_vsg.sp", work, corner=library, temp=temp, width=f"{WIDTH:g}",
                      length=f"{length:g}", out=out.name, tag=tag)
    data = np.loadtxt(out)
    vsg = 1.2 - data[:, 0]
    current = np.abs(data[:, 1])
    caps = {}
    for line in stdout.splitlines():
        if line.startswith("cap "):
            _, point, cgs, cgd = line.split()
            caps[float(point)] = (abs(float(cgs)), abs(float(cgd)))
    return vsg, current, caps, temp


def nmos_sweep(work, corner, length):
    library, temp = CORNERS[corner]
    tag = f"n_{corner}_{length * 1e9:.0f}n"
    out = work / f"nmos_{tag}.txt"
    run_deck("nmos_vgs.sp", work, corner=library, temp=temp, width=f"{WIDTH:g}",
             length=f"{length:g}", out=out.name, tag=tag)
    data = np.loadtxt(out)
    return data[:, 0], np.abs(data[:, 1])


def vsg_at(vsg, current, target):
    return float(np.interp(np.log(target), np.log(current), vsg))


def slope_factor(vsg, current, temp):
    ut = BOLTZMANN_OVER_Q * (temp + 273.15)
    gm_over_id = np.gradient(np.log(current), vsg)
    return 1.0 / (ut * gm_over_id), ut


def specific_current(vsg, current, temp):
    """Ispec from the EKV interpolation gm n UT / ID = 2 / (1 + sqrt(1 + 4 IC)), which is 0.5 at IC = 2."""
    n, _ = slope_factor(vsg, current, temp)
    efficiency = np.min(n) / n
    order = np.argsort(current)
    return float(np.interp(0.5, efficiency[order][::-1], current[order][::-1])) / 2


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", default=None, help="run folder (default: a temporary one)")
    args = parser.parse_args()
    work = pathlib.Path(args.work or tempfile.mkdtemp(prefix="characterise_"))
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text((KIT / "libs.tech/ngspice/.spiceinit").read_text())

    densities = [1e-10, 3e-10, 1e-9, 3e-9, 1e-8, 3e-8]
    print("# PMOS VSG (V) against ID / (W/L) (A per square), bulk on source, VSD 0.6 V")
    print("corner     L_um  " + "  ".join(f"{d:8.0e}" for d in densities)
          + "   n(1nA/sq)  Ispec_nA/sq  Cgs_fF/um2  Cgd_fF/um")
    for corner in CORNERS:
        for length in LENGTHS:
            vsg, current, caps, temp = pmos_sweep(work, corner, length)
            squares = WIDTH / length
            row = [vsg_at(vsg, current, d * squares) for d in densities]
            n, _ = slope_factor(vsg, current, temp)
            n_at = float(np.interp(np.log(1e-9 * squares), np.log(current), n))
            cgs, cgd = caps[0.3]
            print(f"{corner:10s} {length * 1e6:4.2f}  " + "  ".join(f"{v:8.3f}" for v in row)
                  + f"   {n_at:8.3f}   {specific_current(vsg, current, temp) / squares * 1e9:9.1f}"
                  + f"   {cgs / (WIDTH * length) * 1e3:8.2f}   {cgd / WIDTH * 1e9:8.3f}")

    print()
    print("# NMOS follower VGS (V) against ID / (W/L) (A per square), bulk on source in an isolbox, L 0.5 um")
    print("corner     " + "  ".join(f"{d:8.0e}" for d in FOLLOWER_DENSITIES))
    for corner in CORNERS:
        vgs, current = nmos_sweep(work, corner, 0.5e-6)
        squares = WIDTH / 0.5e-6
        print(f"{corner:10s} " + "  ".join(f"{vsg_at(vgs, current, d * squares):8.3f}" for d in FOLLOWER_DENSITIES))


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ------------------------------------------------------------------
# char.py  gm*R characterization of the beta-multiplier core
# ------------------------------------------------------------------
"""Run benches/char/beta.sp for every unit ratio K = n2/n1 at the three
corners and write docs/char_gmr.csv and docs/char_gmr.png.

Usage, from the project root:  python3 benches/char/char.py
"""

import concurrent.futures
import csv
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "char" / "beta.sp"
BUILD = ROOT / "build" / "char"
CSV_OUT = ROOT / "docs" / "char_gmr.csv"
PNG_OUT = ROOT / "docs" / "char_gmr.png"

MAX_JOBS = 4
# unit ratios (n1, n2): Mn1 and Mn2 as whole units of one size
RATIOS = ((1, 4), (2, 9), (3, 14), (1, 5), (1, 6))
LENGTHS = ("2u", "4u", "6u")
WIDTHS = ("0.8u", "1u", "1.2u", "1.5u", "2u", "2.5u", "3u", "3.8u", "5u")
R_TRIM = 20e3
OFFSET = 1e-3          # gate offset of the mismatch runs, V

# corner: (MOS, RES, CAP, temperature, vdd)
CORNERS = {
    "tt":      ("tt", "typ", "typ", 27, 1.2),
    "ss_cold": ("ss", "wcs", "wcs", -40, 1.08),
    "ff_hot":  ("ff", "bcs", "bcs", 85, 1.32),
}

# Kit mismatch figures, one sigma per device, from the SG13G2 ngspice model
# library (LV MOS mismatch parameters): threshold in mV um, current factor
# in % um, both divided by sqrt(W L).
AVT_N, ABETA_N = 3.9e-3, 0.5e-2
AVT_P, ABETA_P = 2.2e-3, 0.33e-2
AREA_P = 24.0 * 4.0    # PMOS mirror unit, um2

# Selection limits
GMR_BUDGET = 0.04
HEAD_MIN = 0.050
AREA_MIN = 13.0
ITT_RANGE = (4.5, 5.5)       # about 5 uA at tt
CORNER_RANGE = (3.5, 7.0)    # I_core over the corners: outputs within the function row
L_CHOSEN = 4.0               # Mn1 length is shared by every NMOS copy from g1


def model_lines(corner):
    mos, res, cap, temp, vdd = CORNERS[corner]
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    return [
        f".lib {models}/cornerMOSlv.lib mos_{mos}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".temp {temp}",
    ], vdd


def units(n1, n2):
    """Mn1 and Mn2 as repeated units, typed out."""
    lines = [f"xmn1_{i} g1 g1 0 0 sg13_lv_nmos w={{wunit}} l={{lunit}}" for i in range(1, n1 + 1)]
    lines += [f"xmn2_{i} d2 g2 rtop 0 sg13_lv_nmos w={{wunit}} l={{lunit}}" for i in range(1, n2 + 1)]
    return lines


def write_deck(corner, ratio, folder):
    n1, n2 = ratio
    lines = DECK.read_text().splitlines()
    models, vdd = model_lines(corner)
    body = []
    for line in lines[1:]:
        if line.strip().lower() == ".end":
            continue
        if line.startswith(".param vdd="):
            line = f".param vdd={vdd}"
        if line.strip() == "* UNITS":
            body += units(n1, n2)
            continue
        line = line.replace("LENGTHS", " ".join(LENGTHS)).replace("WIDTHS", " ".join(WIDTHS))
        body.append(line.replace("* N1", f"* {n1}").replace("* N2", f"* {n2}"))
    folder.mkdir(parents=True, exist_ok=True)
    init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(init, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("set num_threads=1\n")
    (folder / "run.sp").write_text("\n".join([lines[0]] + models + body + [".end", ""]))


def run_one(job):
    corner, ratio = job
    folder = BUILD / f"{corner}_{ratio[0]}_{ratio[1]}"
    write_deck(corner, ratio, folder)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                       stderr=subprocess.STDOUT, env=env, check=False)
    return corner, ratio, (folder / "run.log").read_text()


def parse(corner, ratio, text):
    """Join the nom, off_n, off_p and supply lines of each point."""
    points = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("nom", "off_n", "off_p", "supply_lo", "supply_hi"):
            continue
        key = (words[1], words[2])
        try:
            values = [float(v) for v in words[3:]]
        except ValueError:
            continue
        points.setdefault(key, {})[words[0]] = values
    rows = []
    for (lval, wval), data in points.items():
        if len(data) != 5 or len(data["nom"]) != 15:
            continue
        (ids1, gm1, gmb1, ids2, gm2, gds2, idsp, gmp, gdsp,
         hp1, hp2, hc2, hn2, vg1, vtop) = data["nom"]
        if ids1 < 0.1e-6:
            continue                      # zero-current solution
        n1, n2 = ratio
        l_um = float(lval.rstrip("u"))
        w_um = float(wval.rstrip("u"))
        gmr = gm1 * R_TRIM
        sens_n = abs(data["off_n"][0] - gm1) * R_TRIM / OFFSET
        sens_p = abs(data["off_p"][0] - gm1) * R_TRIM / OFFSET
        area = w_um * l_um
        sigma_n = math.sqrt(AVT_N**2 / area * (1 / n1 + 1 / n2)
                            + ABETA_N**2 / area * ((ids1 / gm1)**2 / n1 + (ids2 / gm2)**2 / n2))
        sigma_p = math.sqrt(2 * AVT_P**2 / AREA_P + 2 * ABETA_P**2 / AREA_P * (idsp / gmp)**2)
        sigma = math.hypot(sens_n * sigma_n, sens_p * sigma_p) / gmr
        ilo, ihi = data["supply_lo"][0], data["supply_hi"][0]
        rows.append({
            "corner": corner, "n1": n1, "n2": n2, "K": round(n2 / n1, 4), "L_um": l_um, "W_um": w_um,
            "I_core_uA": ids1 * 1e6, "gm_uS": gm1 * 1e6, "gmR": gmr,
            "n": 1 + gmb1 / gm1,
            "gds_id_mp1": gdsp / idsp, "gds_id_mn2": gds2 / ids2,
            "sigma_gmR_pct": 100 * sigma,
            "supply_change_pct": 100 * abs(ihi - ilo) / ids1,
            "head_mp1_mV": 1e3 * hp1, "head_mp2_mV": 1e3 * hp2,
            "head_mc2_mV": 1e3 * hc2, "head_mn2_mV": 1e3 * hn2,
            "vg1_V": vg1,
        })
    return rows


def choose(rows):
    """Point whose worst |gm*R - 1| over the corners is least, within limits."""
    table = {}
    for row in rows:
        table.setdefault((row["n1"], row["n2"], row["L_um"], row["W_um"]), {})[row["corner"]] = row
    best = None
    for key, by_corner in sorted(table.items()):
        if set(by_corner) != set(CORNERS):
            continue
        n1, n2, l_um, w_um = key
        itt = by_corner["tt"]["I_core_uA"]
        cold = by_corner["ss_cold"]
        heads = [cold[h] for h in ("head_mp1_mV", "head_mp2_mV", "head_mc2_mV", "head_mn2_mV")]
        currents = [by_corner[c]["I_core_uA"] for c in CORNERS]
        if l_um != L_CHOSEN or n1 * w_um * l_um < AREA_MIN:
            continue
        if not ITT_RANGE[0] <= itt <= ITT_RANGE[1]:
            continue
        if min(currents) < CORNER_RANGE[0] or max(currents) > CORNER_RANGE[1]:
            continue
        if min(heads) < 1e3 * HEAD_MIN:
            continue
        errors = [by_corner[c]["gmR"] - 1 for c in CORNERS]
        score = (max(abs(e) for e in errors), max(errors) - min(errors))
        if best is None or score < best[0]:
            best = (score, key, by_corner)
    return best


def plot(rows, chosen):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    l_um = chosen[1][2] if chosen else L_CHOSEN
    styles = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
    colors = dict(zip(RATIOS, ("tab:blue", "tab:purple", "tab:orange", "tab:green", "tab:red")))
    fig, axis = plt.subplots(figsize=(6.4, 4.2), dpi=80)
    axis.axhspan(1 - GMR_BUDGET, 1 + GMR_BUDGET, color="0.9")
    for n1, n2 in RATIOS:
        for corner in CORNERS:
            points = sorted((r["I_core_uA"], r["gmR"]) for r in rows
                            if (r["n1"], r["n2"]) == (n1, n2) and r["corner"] == corner and r["L_um"] == l_um
                            and r["head_mp1_mV"] > 0)
            if points:
                x, y = zip(*points)
                axis.plot(x, y, styles[corner], color=colors[(n1, n2)], label=f"K={n2}/{n1} {corner}")
    if chosen:
        for corner, row in chosen[2].items():
            axis.plot(row["I_core_uA"], row["gmR"], "ko", markersize=4)
    axis.set_xlim(2, 8)
    axis.set_ylim(0.8, 1.3)
    axis.set_xlabel("I_core (uA)")
    axis.set_ylabel("gm(Mn1) * R_trim")
    axis.set_title(f"Beta-multiplier gm*R, unit L = {l_um:g} um, R_trim = 20 kOhm (Mp1 saturated)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6, ncol=4, loc="lower left")
    fig.tight_layout()
    fig.savefig(PNG_OUT)


def main():
    if "PDK_ROOT" not in os.environ or not DECK.exists():
        sys.exit("char.py: PDK_ROOT unset or beta.sp missing")
    jobs = [(corner, ratio) for corner in CORNERS for ratio in RATIOS]
    rows = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=MAX_JOBS) as pool:
        for corner, ratio, text in pool.map(run_one, jobs):
            found = parse(corner, ratio, text)
            if not found:
                sys.exit(f"char.py: no result from {corner} K={ratio[1]}/{ratio[0]}, "
                         f"see build/char/{corner}_{ratio[0]}_{ratio[1]}/run.log")
            rows.extend(found)
    rows.sort(key=lambda r: (r["K"], r["L_um"], r["W_um"], list(CORNERS).index(r["corner"])))

    CSV_OUT.parent.mkdir(parents=True, exist_ok=True)
    with open(CSV_OUT, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.5g}" if isinstance(value, float) else value)
                             for key, value in row.items()})

    chosen = choose(rows)
    plot(rows, chosen)
    if chosen is None:
        print("no point meets the limits")
        return 1
    (worst, spread), (n1, n2, l_um, w_um), by_corner = chosen
    print(f"chosen K = {n2}/{n1}, L = {l_um:g} um, W = {w_um:g} um: "
          f"worst |gm*R - 1| = {100 * worst:.1f}%, spread = {100 * spread:.1f}%")
    for corner, row in by_corner.items():
        print(f"  {corner:8s} I = {row['I_core_uA']:.2f} uA  gm*R = {row['gmR']:.3f}  "
              f"n = {row['n']:.2f}  sigma = {row['sigma_gmR_pct']:.2f}%  "
              f"supply = {row['supply_change_pct']:.2f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())

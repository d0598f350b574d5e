#!/usr/bin/env python3
# ------------------------------------------------------------------
# char.py  gm*R characterization of the beta-multiplier core
# ------------------------------------------------------------------
"""Characterization of the beta-multiplier at the three corners.

sweep: benches/char/beta.sp for every unit ratio K = n2/n1 over the unit's W and L,
in the low range's loop: docs/char_gmr.csv and docs/char_gmr.png.
range: benches/char/range.sp on the cells as built, in both ranges, on R_trim
(20 kOhm low, 10 kOhm high) and on the trim array at codes 0, 16 and 31, and the
high range's gm*R against the number of gated Mn2 units: docs/char_range.csv and
docs/char_range.png.

Usage, from the project root:  python3 benches/char/char.py [--part all|sweep|range]
"""

import argparse
import concurrent.futures
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

from benchlib import netfind  # noqa: E402

DECK = ROOT / "benches" / "char" / "beta.sp"
RANGE_DECK = ROOT / "benches" / "char" / "range.sp"
CELLS = ROOT / "cells"
BUILD = ROOT / "build" / "char"
CSV_OUT = ROOT / "docs" / "char_gmr.csv"
PNG_OUT = ROOT / "docs" / "char_gmr.png"
RANGE_CSV = ROOT / "docs" / "char_range.csv"
RANGE_PNG = ROOT / "docs" / "char_range.png"

# two ngspice runs at once, one thread each
MAX_JOBS = 2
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
MIRROR_UNITS = 2       # mirror units a side
AREA_P = MIRROR_UNITS * 24.0 * 4.0    # Mp1 or Mp2, um2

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
        if line.strip() == "* CELLS":
            body.append(f'.include "{CELLS / "omirror.sp"}"')
            continue
        line = line.replace("LENGTHS", " ".join(LENGTHS)).replace("WIDTHS", " ".join(WIDTHS))
        line = line.replace("dc = VDD", f"dc = {vdd}")
        body.append(line.replace("* N1", f"* {n1}").replace("* N2", f"* {n2}"))
    write_run(folder, "\n".join([lines[0]] + models + body + [".end", ""]))


def write_run(folder, text):
    """folder/run.sp with a start-up file that loads the kit's models on one thread."""
    folder.mkdir(parents=True, exist_ok=True)
    init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(init, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("set num_threads=1\n")
    (folder / "run.sp").write_text(text)


def simulate(folder):
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                       stderr=subprocess.STDOUT, env=env, check=False)
    return (folder / "run.log").read_text()


def run_one(job):
    corner, ratio = job
    folder = BUILD / f"{corner}_{ratio[0]}_{ratio[1]}"
    write_deck(corner, ratio, folder)
    return corner, ratio, simulate(folder)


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
    axis.set_title(f"Beta-multiplier gm*R, low range, unit L = {l_um:g} um, R_trim = 20 kOhm", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6, ncol=4, loc="lower left")
    fig.tight_layout()
    fig.savefig(PNG_OUT)


def sweep():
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
    write_csv(CSV_OUT, rows)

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


def write_csv(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.5g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


# ------------------------------------------------------------------
# Both ranges on the cells as built
# ------------------------------------------------------------------

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
R_LOW, R_HIGH = "20k", "10k"
CODES = (0, 16, 31)
K_HI_UNITS = (0, 1, 2, 3)      # gated Mn2 units in the high range's sweep
RON_MAX = 30.0                 # range switch and its twin, Ohm
RON_MATCH = 1e-3 * 20e3 / 2    # their mismatch: 0.1 % of R_ext / 2
# pc, which the output mirror makes, splits each PMOS pair's room between the mirror
# unit and its cascode; the pair's sum is the core's own
PC_PAIRS = (("mp1", "mpc1"), ("mp2", "mpc2"))

# stacked devices of bmult whose headroom is read: (column, instance, model, high range only)
STACKED = (
    ("mp1", "xmp1_1", PMOS, False),
    ("mpc1", "xmpc1_1", PMOS, False),
    ("mp2", "xmp2_1", PMOS, False),
    ("mpc2", "xmpc2_1", PMOS, False),
    ("mmc2", "xmmc2", NMOS, False),
    ("mn1", "xmn1_1", NMOS, False),
    ("mn2", "xmn2_1", NMOS, False),
    ("mnk", "xmnk_1", NMOS, True),
    ("mpb", "xmpb", PMOS, False),
)


class CharError(Exception):
    """A characterization run gave no usable figure."""


def bmult_text(gated=None):
    """bmult as built, or with its gated Mn2 units (xmnk_*) replaced by that many units."""
    text = (CELLS / "bmult.sp").read_text()
    if gated is None:
        return text
    lines = text.split("\n")
    units = [index for index, line in enumerate(lines) if line.startswith("xmnk_")]
    if not units:
        raise CharError("bmult has no gated Mn2 units (xmnk_*)")
    template = lines[units[0]]
    typed = [re.sub(r"^xmnk_\d+", f"xmnk_{unit}", template) for unit in range(1, gated + 1)]
    return "\n".join(lines[:units[0]] + typed + lines[units[-1] + 1:])


def core_units(text):
    """Instance names in bmult of Mn1's units and of every unit on rtop (Mn2 and the gated ones)."""
    mn1 = netfind.some(text, "bmult", NMOS, d="g1", g="g1", s="vss")
    on_rtop = netfind.some(text, "bmult", NMOS, s="rtop")
    return mn1, on_rtop


def levels(vdd, high, code):
    """Bench sources for hs, hsb and both strings' gates (NOT code)."""
    lines = [f"vhs      hs   0    {vdd if high else 0}", f"vhsb     hsb  0    {0 if high else vdd}"]
    for bit in range(4, -1, -1):
        level = 0 if code is not None and (code >> bit) & 1 else vdd
        lines += [f"vcbm{bit}    cbm{bit} 0    {level}", f"vcbr{bit}    cbr{bit} 0    {level}"]
    return lines


def stacked(text, high):
    """The STACKED entries that bmult holds and that work in this range."""
    names = {instance for instance, *_ in netfind.parse(text)["bmult"][1]}
    return [entry for entry in STACKED if entry[1] in names and (high or not entry[3])]


def readings(prefix, mn1, on_rtop, code, high, devices):
    """Control lines that print every figure as 'name = value'."""
    lines = []

    def show(name, vector):
        lines.append(f'echo "{name} = $&{vector}"')

    for unit in mn1:
        for quantity in ("ids", "gm", "gmb"):
            show(f"mn1.{unit}.{quantity}", f"@n.{prefix}{unit}.n{NMOS}[{quantity}]")
    for unit in on_rtop:
        show(f"rtop.{unit}.ids", f"@n.{prefix}{unit}.n{NMOS}[ids]")
    for column, instance, model, _ in devices:
        for quantity in ("vds", "vdss"):
            show(f"{column}.{quantity}", f"@n.{prefix}{instance}.n{model}[{quantity}]")
    show("v_rtop", "v(rtop)")
    show("i_out1", "i(viout1)")
    if code is not None:
        for switch in ("xsrange", "xsdummy"):
            for quantity in ("vds", "ids"):
                show(f"{switch}.{quantity}", f"@n.xcore.xtrim.{switch}.n{NMOS}[{quantity}]")
    return lines


def range_deck(corner, high, resistor, gated, folder):
    """The deck of one case: resistor is R_trim as a string ('20k') or a code (int)."""
    models, vdd = model_lines(corner)
    text = bmult_text(gated)
    mn1, on_rtop = core_units(text)
    (folder).mkdir(parents=True, exist_ok=True)
    (folder / "bmult.sp").write_text(text)
    cells = [f'.include "{folder / "bmult.sp"}"'] + [f'.include "{CELLS / name}"' for name in
                                                     ("startup.sp", "trim_array.sp", "core.sp", "omirror.sp")]
    code = resistor if isinstance(resistor, int) else None
    if code is None:
        prefix = "xbmult."
        core = ["xbmult   vdd  0    pg   g1   g1   pc   rtop hs   hsb  bmult",
                "xstartup vdd  0    pg   g1   pc   startup",
                f"rtrim    rtop 0    {resistor}"]
    else:
        prefix = "xcore.xbmult."
        core = ["xcore    vdd  0    pg   g1   g1   pc   rtop rrep hs   hsb  "
                + " ".join(f"cbm{bit}" for bit in range(4, -1, -1)) + " "
                + " ".join(f"cbr{bit}" for bit in range(4, -1, -1)) + " core"]
    mn1_sizes = netfind.sizes(text, "bmult", NMOS, d="g1", g="g1", s="vss")
    loads = [f"xload{out}_{copy}_{index} load{out} load{out} 0 0 {NMOS} w={w} l={l}"
             for out in (1, 2) for copy in range(2) for index, (w, l) in enumerate(mn1_sizes)]
    marks = {"* CELLS": cells, "* LEVELS": levels(vdd, high, code), "* RESISTOR": core, "* LOADS": loads,
             "* READINGS": readings(prefix, mn1, on_rtop, code, high, stacked(text, high))}
    lines = RANGE_DECK.read_text().split("\n")
    body = []
    for line in lines[1:]:
        if line.strip().lower() == ".end":
            continue
        if line.startswith(".param vdd="):
            line = f".param vdd={vdd}"
        body += marks.get(line.strip(), [line])
    write_run(folder, "\n".join([lines[0]] + models + body + [".end", ""]))
    return mn1, on_rtop, stacked(text, high)


def parse_values(text):
    """{name: value} of the 'name = value' lines; an unreadable value is an error."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^([A-Za-z_][\w.]*) = (\S+)$", line.strip())
        if not match:
            continue
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise CharError(f"{match[1]} reads '{match[2]}'") from None
    return found


def range_row(case, mn1, on_rtop, devices, values):
    """One row of the range table from the op readings of one case."""
    corner, high, resistor, gated = case

    def need(name):
        if name not in values or not math.isfinite(values[name]):
            raise CharError(f"{corner} {'high' if high else 'low'} {resistor}: no {name}")
        return values[name]

    ids1 = sum(need(f"mn1.{unit}.ids") for unit in mn1)
    gm1 = sum(need(f"mn1.{unit}.gm") for unit in mn1)
    gmb1 = sum(need(f"mn1.{unit}.gmb") for unit in mn1)
    i_rtop = sum(need(f"rtop.{unit}.ids") for unit in on_rtop)
    if ids1 < 0.1e-6 or i_rtop <= 0:
        raise CharError(f"{corner} {'high' if high else 'low'} {resistor}: the core carries no current")
    if isinstance(resistor, int):
        r_ohm = need("v_rtop") / i_rtop
    else:
        r_ohm = float(resistor.rstrip("k")) * 1e3
    row = {
        "corner": corner, "range": "high" if high else "low",
        "resistor": f"code {resistor}" if isinstance(resistor, int) else f"R_trim {resistor}",
        "gated_units": gated if high else 0,
        "R_ohm": r_ohm, "I_core_uA": ids1 * 1e6, "gmR": gm1 * r_ohm,
        "gm_id": gm1 / ids1, "n": 1 + gmb1 / gm1,
        "iout1_ratio": need("i_out1") / ids1,
        "ron_range_ohm": "", "ron_dummy_ohm": "", "leak_pct": "",
    }
    if isinstance(resistor, int):
        if high:
            row["ron_range_ohm"] = need("xsrange.vds") / need("xsrange.ids")
            row["ron_dummy_ohm"] = need("xsdummy.vds") / need("xsdummy.ids")
        else:
            row["leak_pct"] = 100 * need("xsrange.ids") / i_rtop
    heads = {}
    for column, *_ in STACKED:
        row[f"head_{column}_mV"] = ""
    for column, *_ in devices:
        heads[column] = 1e3 * (abs(need(f"{column}.vds")) - abs(need(f"{column}.vdss")))
        row[f"head_{column}_mV"] = heads[column]
    least = min(heads, key=heads.get)
    row["head_min_mV"], row["head_min_device"] = heads[least], least
    paired = {column for pair in PC_PAIRS for column in pair}
    own = {column: value for column, value in heads.items() if column not in paired}
    least_own = min(own, key=own.get)
    row["head_own_min_mV"], row["head_own_min_device"] = own[least_own], least_own
    for mirror, cascode in PC_PAIRS:
        row[f"pair_{mirror}_mV"] = heads[mirror] + heads[cascode]
    return row


def run_range_case(case):
    corner, high, resistor, gated = case
    name = f"range_{corner}_{'high' if high else 'low'}_{resistor}" + (f"_gated{gated}" if gated is not None else "")
    folder = BUILD / name
    mn1, on_rtop, devices = range_deck(corner, high, resistor, gated, folder)
    log = simulate(folder)
    try:
        return range_row((corner, high, resistor, gated), mn1, on_rtop, devices, parse_values(log))
    except CharError as error:
        raise CharError(f"{error} (see {folder / 'run.log'})") from None


def gated_count():
    return len(netfind.find(bmult_text(), "bmult", NMOS, s="rtop")) - len(netfind.some(bmult_text(), "bmult", NMOS, g="g2", s="rtop"))


def ranges():
    built = gated_count()
    cases = [(corner, high, resistor, None) for corner in CORNERS for high in (False, True)
             for resistor in ((R_HIGH if high else R_LOW), *CODES)]
    cases += [(corner, True, R_HIGH, gated) for corner in CORNERS for gated in K_HI_UNITS if gated != built]
    with concurrent.futures.ThreadPoolExecutor(max_workers=MAX_JOBS) as pool:
        rows = list(pool.map(run_range_case, cases))
    for row, case in zip(rows, cases):
        row["gated_units"] = case[3] if case[3] is not None else (built if case[1] else 0)
    write_csv(RANGE_CSV, rows)
    plot_range(rows, built)
    return report(rows, built)


def report(rows, built):
    """Print the table of both ranges and the high range's gm*R against the gated units."""
    print(f"both ranges, cells as built ({built} gated Mn2 units in the high range):")
    print("  headroom in mV: the least of the devices that pc leaves alone, and the room of each PMOS pair")
    print(f"  (mirror unit plus cascode, {2e3 * HEAD_MIN:g} mV needed), which pc splits")
    print(f"  {'corner':8s} {'range':5s} {'resistor':14s} {'R':>8s} {'I_core':>8s} {'gm*R':>7s} "
          f"{'iout1/I':>8s} {'least, own':>14s} {'Mp1 pair':>9s} {'Mp2 pair':>9s}")
    for row in rows:
        if row["gated_units"] != (built if row["range"] == "high" else 0):
            continue
        print(f"  {row['corner']:8s} {row['range']:5s} {row['resistor']:14s} {row['R_ohm']:8.0f} "
              f"{row['I_core_uA']:8.2f} {row['gmR']:7.4f} {row['iout1_ratio']:8.4f} "
              f"{row['head_own_min_mV']:8.1f} {row['head_own_min_device']:>5s} "
              f"{row['pair_mp1_mV']:9.1f} {row['pair_mp2_mV']:9.1f}")
    columns = [column for column, *_ in STACKED]
    print("  headroom of every stacked device, mV above Vds,sat")
    print(f"  {'corner':8s} {'range':5s} {'resistor':14s} " + " ".join(f"{column:>6s}" for column in columns))
    for row in rows:
        if row["gated_units"] != (built if row["range"] == "high" else 0):
            continue
        print(f"  {row['corner']:8s} {row['range']:5s} {row['resistor']:14s} "
              + " ".join(f"{row[f'head_{column}_mV']:6.0f}" if row[f"head_{column}_mV"] != "" else f"{'':6s}"
                         for column in columns))
    print("high range on 10 kOhm against the low range on 20 kOhm, gm*R - 1 in %:")
    for corner in CORNERS:
        low = next(r for r in rows if r["corner"] == corner and r["resistor"] == f"R_trim {R_LOW}")
        highs = sorted((r["gated_units"], r["gmR"]) for r in rows
                       if r["corner"] == corner and r["resistor"] == f"R_trim {R_HIGH}")
        print(f"  {corner:8s} low {100 * (low['gmR'] - 1):+6.2f}  high "
              + "  ".join(f"{units} gated {100 * (gmr - 1):+6.2f}" for units, gmr in highs))
    switches = [r for r in rows if r["ron_range_ohm"] != ""]
    worst_ron = max(max(r["ron_range_ohm"], r["ron_dummy_ohm"]) for r in switches)
    worst_match = max(abs(r["ron_range_ohm"] - r["ron_dummy_ohm"]) for r in switches)
    print(f"range switch and its twin: Ron up to {worst_ron:.1f} Ohm (limit {RON_MAX:g}), "
          f"mismatch up to {worst_match:.3f} Ohm (limit {RON_MATCH:g})")
    leaks = [r["leak_pct"] for r in rows if r["leak_pct"] != ""]
    print(f"off range switch in the low range: up to {max(leaks):.3f} % of the current on rtop")
    return 0


def plot_range(rows, built):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colors = {"ss_cold": "tab:blue", "tt": "tab:green", "ff_hot": "tab:red"}
    fig, axis = plt.subplots(figsize=(6.4, 4.2), dpi=80)
    axis.axhspan(0.98, 1.02, color="0.92")
    for corner in CORNERS:
        for band, style in (("low", "o-"), ("high", "s--")):
            points = sorted((r["I_core_uA"], r["gmR"]) for r in rows if r["corner"] == corner
                            and r["range"] == band and r["resistor"].startswith("code")
                            and r["gated_units"] == (built if band == "high" else 0))
            x, y = zip(*points)
            axis.plot(x, y, style, color=colors[corner], markersize=4, label=f"{corner} {band}, codes 0 to 31")
            fixed = [r for r in rows if r["corner"] == corner and r["range"] == band
                     and r["resistor"].startswith("R_trim") and r["gated_units"] == (built if band == "high" else 0)]
            axis.plot([r["I_core_uA"] for r in fixed], [r["gmR"] for r in fixed], "*", color=colors[corner],
                      markersize=9)
    axis.set_xlim(0, None)
    axis.set_xlabel("I_core (uA)")
    axis.set_ylabel("gm(Mn1) * R")
    axis.set_title(f"Core as built, both ranges (stars: R_trim 20 and 10 kOhm, K_hi = {14 + built}/3)", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6, ncol=2, loc="lower right")
    fig.tight_layout()
    fig.savefig(RANGE_PNG)


def main(argv=None):
    parser = argparse.ArgumentParser(description="characterization of the beta-multiplier")
    parser.add_argument("--part", choices=("all", "sweep", "range"), default="all")
    args = parser.parse_args(argv)
    if "PDK_ROOT" not in os.environ or not DECK.exists() or not RANGE_DECK.exists():
        sys.exit("char.py: PDK_ROOT unset or a deck missing")
    status = 0
    if args.part in ("all", "sweep"):
        status |= sweep()
    if args.part in ("all", "range"):
        try:
            status |= ranges()
        except (CharError, netfind.NetlistError) as error:
            sys.exit(f"char.py: {error}")
    return status


if __name__ == "__main__":
    sys.exit(main())

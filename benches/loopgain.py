# ------------------------------------------------------------------
# loopgain.py  core loop gain by double injection, codes 0, 16, 31
# ------------------------------------------------------------------
"""Six cores in one deck, codes 0, 16 and 31 in each range, each broken at its g1-g2 join by Tian's
double injection.

At each join a series source (vinj*) from g1 to g2 and a shunt current (iinj*) into g1 break the
loop with both sides loaded. Voltage injection gives Tv = -v(g1)/v(g2), current injection
Ti = (1 + i)/(-i) with i the current of the series source, and T = (Tv Ti - 1)/(Tv + Ti + 2).
The core loop is positive feedback: |T| < 1 is stable.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from benchlib import blocks, ngspice, whole  # noqa: E402

CODES = (0, 16, 31)
RANGES = {"": False, "h": True}


def copy(code, loads, high=False):
    """One core at code with its loads, in the low or the high range; its nets carry code and range as a
    suffix (_16, _16h)."""
    suffix = f"_{code}{'h' if high else ''}"
    level = ("high", "low") if high else ("low", "high")
    lines = [f"* code {code}, {'high' if high else 'low'} range",
             *(line.replace("cbm", f"cbm{suffix}_").replace("cbr", f"cbr{suffix}_") for line in blocks.gates(code)[1:]),
             f"xcore{suffix} vdd 0 pg{suffix} g1{suffix} g2{suffix} pc{suffix} rtop{suffix} rrep{suffix} {level[0]} {level[1]} "
             + " ".join(f"cbm{suffix}_{bit}" for bit in range(4, -1, -1)) + " "
             + " ".join(f"cbr{suffix}_{bit}" for bit in range(4, -1, -1)) + " core",
             f"vinj{suffix} g2{suffix} g1{suffix} dc 0 ac 1",
             f"iinj{suffix} 0 g1{suffix} dc 0 ac 0",
             f"xlegs{suffix} vdd 0 g1{suffix} low rrep{suffix} rext{suffix} legs",
             f"rext{suffix} rext{suffix} 0 20k",
             f"cext{suffix} rext{suffix} 0 10p",
             f"xomirror{suffix} vdd 0 pg{suffix} g1{suffix} pc{suffix} {level[0]} {level[1]} iout1{suffix} iout2{suffix} omirror",
             f"xbias_ok{suffix} vdd 0 pg{suffix} g1{suffix} okb{suffix} vokb{suffix} bias_ok",
             f"xvok{suffix} vok{suffix} vokb{suffix} vdd 0 sg13g2_buf_1",
             f"xporn{suffix} porn{suffix} okb{suffix} vdd 0 sg13g2_buf_2"]
    lines += [line.replace("iout1", f"iout1{suffix}").replace("iout2", f"iout2{suffix}")
              .replace("load1", f"load1{suffix}").replace("load2", f"load2{suffix}") for line in loads[1:]]
    return lines


def analysis():
    copies = [f"{code}{mark}" for mark in RANGES for code in CODES]
    lines = ["ac dec 20 1 10g"]
    lines += [f"let tv{name} = -v(g1_{name}) / v(g2_{name})" for name in copies]
    lines += ["set voltplot = $curplot"]
    lines += [f"alter vinj_{name} acmag = 0" for name in copies]
    lines += [f"alter iinj_{name} acmag = 1" for name in copies]
    lines += ["ac dec 20 1 10g"]
    for name in copies:
        lines += [f"let ti{name} = (1 + i(vinj_{name})) / (-i(vinj_{name}))",
                  f"let tv{name} = {{$voltplot}}.tv{name}",
                  f"let t{name} = mag((tv{name} * ti{name} - 1) / (tv{name} + ti{name} + 2))",
                  f"let t_dc_code{name} = t{name}[0]",
                  f"let t_peak_code{name} = vecmax(t{name})",
                  f'echo "t_dc_code{name} = $&t_dc_code{name}"',
                  f'echo "t_peak_code{name} = $&t_peak_code{name}"']
    for mark in RANGES:
        first, second, third = (f"t{code}{mark}" for code in CODES)
        tail = "_hi" if mark else ""
        lines += [f"let t_dc{tail} = max(max({first}[0], {second}[0]), {third}[0])",
                  f"let t_peak{tail} = max(max(vecmax({first}), vecmax({second})), vecmax({third}))",
                  f'echo "t_dc{tail} = $&t_dc{tail}"', f'echo "t_peak{tail} = $&t_peak{tail}"']
    return lines


def main():
    header, netlist, folder = whole.signoff_files()
    loads = whole.radio_loads(netlist.read_text())
    lines = ["* loopgain: Tian's double injection at the g1-g2 join, codes 0, 16, 31",
             f'.include "{header}"',
             # KLU, as in the other decks of the extracted core: with the default solver the operating
             # point at ff, 85 C, 1.08 V went into gmin stepping on a singular matrix and ran for more
             # than 10 minutes; KLU finds it at once
             ".option klu",
             f'.include "{netlist}"', whole.kit_cells(), "",
             "* supply through its source resistance", "vsupply vsrc 0 {vdd}", "rsupply vsrc vdd 2",
             "xtiehi high vdd 0 sg13g2_tiehi", "xtielo low vdd 0 sg13g2_tielo", ""]
    for high in RANGES.values():
        for code in CODES:
            lines += [*copy(code, loads, high), ""]
    lines += [".control", *analysis(), ".endc", ".end", ""]
    log = ngspice.run("\n".join(lines), folder, "loopgain")
    names = ["t_dc", "t_peak", "t_dc_hi", "t_peak_hi",
             *(f"t_{kind}_code{code}{mark}" for mark in RANGES for code in CODES for kind in ("dc", "peak"))]
    for name, value in ngspice.values(log, names).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

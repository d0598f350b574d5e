# ------------------------------------------------------------------
# loopgain.py  core loop gain by double injection, codes 0, 16, 31
# ------------------------------------------------------------------
"""Three cores in one deck, each broken at its g1-g2 join by Tian's double injection.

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


def copy(code, loads):
    """One core at code with its loads; its nets carry the code as a suffix."""
    suffix = f"_{code}"
    lines = [f"* code {code}", *(line.replace("cbm", f"cbm{suffix}_").replace("cbr", f"cbr{suffix}_")
                                 for line in blocks.gates(code)[1:]),
             f"xcore{suffix} vdd 0 pg{suffix} g1{suffix} g2{suffix} rtop{suffix} rrep{suffix} "
             + " ".join(f"cbm{suffix}_{bit}" for bit in range(4, -1, -1)) + " "
             + " ".join(f"cbr{suffix}_{bit}" for bit in range(4, -1, -1)) + " core",
             f"vinj{suffix} g2{suffix} g1{suffix} dc 0 ac 1",
             f"iinj{suffix} 0 g1{suffix} dc 0 ac 0",
             f"xlegs{suffix} vdd 0 g1{suffix} low rrep{suffix} rext{suffix} legs",
             f"rext{suffix} rext{suffix} 0 20k",
             f"cext{suffix} rext{suffix} 0 10p",
             f"xomirror{suffix} vdd 0 pg{suffix} g1{suffix} pc{suffix} iout1{suffix} iout2{suffix} omirror",
             f"xbias_ok{suffix} vdd 0 pg{suffix} g1{suffix} okb{suffix} vokb{suffix} bias_ok",
             f"xvok{suffix} vok{suffix} vokb{suffix} vdd 0 sg13g2_buf_1",
             f"xporn{suffix} porn{suffix} okb{suffix} vdd 0 sg13g2_buf_2"]
    lines += [line.replace("iout1", f"iout1{suffix}").replace("iout2", f"iout2{suffix}")
              .replace("load1", f"load1{suffix}").replace("load2", f"load2{suffix}") for line in loads[1:]]
    return lines


def analysis():
    lines = ["ac dec 20 1 10g"]
    lines += [f"let tv{code} = -v(g1_{code}) / v(g2_{code})" for code in CODES]
    lines += ["set voltplot = $curplot"]
    lines += [f"alter vinj_{code} acmag = 0" for code in CODES]
    lines += [f"alter iinj_{code} acmag = 1" for code in CODES]
    lines += ["ac dec 20 1 10g"]
    for code in CODES:
        lines += [f"let ti{code} = (1 + i(vinj_{code})) / (-i(vinj_{code}))",
                  f"let tv{code} = {{$voltplot}}.tv{code}",
                  f"let t{code} = mag((tv{code} * ti{code} - 1) / (tv{code} + ti{code} + 2))",
                  f"let t_dc_code{code} = t{code}[0]",
                  f"let t_peak_code{code} = vecmax(t{code})",
                  f'echo "t_dc_code{code} = $&t_dc_code{code}"',
                  f'echo "t_peak_code{code} = $&t_peak_code{code}"']
    lines += ["let t_dc = max(max(t0[0], t16[0]), t31[0])",
              "let t_peak = max(max(vecmax(t0), vecmax(t16)), vecmax(t31))",
              'echo "t_dc = $&t_dc"', 'echo "t_peak = $&t_peak"']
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
    for code in CODES:
        lines += [*copy(code, loads), ""]
    lines += [".control", *analysis(), ".endc", ".end", ""]
    log = ngspice.run("\n".join(lines), folder, "loopgain")
    names = ["t_dc", "t_peak", *(f"t_{kind}_code{code}" for code in CODES for kind in ("dc", "peak"))]
    for name, value in ngspice.values(log, names).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

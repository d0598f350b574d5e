# ------------------------------------------------------------------
# blocks.py  deck of the analog blocks at a fixed code
# ------------------------------------------------------------------
"""The core with its loads (legs, output mirror, core-alive detector), the code from kit tie cells.

The logic is left out: the code is what a finished calibration holds, so nothing is clocked.
"""

from . import whole


def ties(code):
    """Kit tie cells for cb = NOT code, one a bit."""
    lines = []
    for bit in range(4, -1, -1):
        high = not (code >> bit) & 1
        lines.append(f"xtie{bit} cb{bit} vdd 0 {'sg13g2_tiehi' if high else 'sg13g2_tielo'}")
    return lines


def deck(title, header, netlist, supply, analysis, code=16, legs_on=False, extra=(), saved=()):
    """supply: the source line of node vsrc; analysis: the .control body."""
    legs = "sg13g2_tielo" if legs_on else "sg13g2_tiehi"
    lines = [
        f"* {title}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        whole.kit_cells(),
        "",
        "* supply through its source resistance",
        supply,
        "rsupply vsrc vdd 2",
        "",
        f"* code {code}, cb from tie cells",
        *ties(code),
        f"xtie_legs on_b vdd 0 {legs}",
        "",
        "* blocks as the top level joins them",
        "xcore vdd 0 pg g1 g1 rtop rrep cb4 cb3 cb2 cb1 cb0 cb4 cb3 cb2 cb1 cb0 core",
        "xlegs vdd pg pc on_b rrep rext legs",
        "xomirror vdd 0 pg g1 pc iout1 iout2 omirror",
        "xbias_ok vdd 0 pg g1 okb vokb bias_ok",
        "xokb_load porn okb vdd 0 sg13g2_buf_1",
        "xvokb_load vok vokb vdd 0 sg13g2_buf_1",
        "",
        "* external resistor and pin load",
        "rext rext 0 20k",
        "cpin rext 0 10p",
        *whole.radio_loads(netlist.read_text()),
        *extra,
        "",
        ".save " + " ".join(["v(vdd)", *saved]),
        ".control",
        *analysis,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)

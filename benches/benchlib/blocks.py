# ------------------------------------------------------------------
# blocks.py  deck of the analog blocks at a fixed code
# ------------------------------------------------------------------
"""The core with its loads (legs, output mirror, core-alive detector), the code from kit tie cells.

The logic is left out: the code is what a finished calibration holds, so nothing is clocked.
"""

from . import netfind, whole

LOADS = ("legs", "omirror", "bias_ok")


def ties(code, prefix="cb"):
    """Kit tie cells for a string's gates, NOT code, one a bit."""
    lines = []
    for bit in range(4, -1, -1):
        high = not (code >> bit) & 1
        lines.append(f"xtie_{prefix}{bit} {prefix}{bit} vdd 0 {'sg13g2_tiehi' if high else 'sg13g2_tielo'}")
    return lines


def gates(code, trial=None):
    """Both strings' gates from tie cells: the main string at code, the replica at trial (default code)."""
    return [f"* main string at code {code}, replica at code {code if trial is None else trial}",
            *ties(code, "cbm"), *ties(code if trial is None else trial, "cbr")]


def range_ties(high):
    """hs and hsb from kit tie cells: the high range while high, as dio drives them after done."""
    return [f"* {'high' if high else 'low'} range",
            f"xtie_hs hs vdd 0 {'sg13g2_tiehi' if high else 'sg13g2_tielo'}",
            f"xtie_hsb hsb vdd 0 {'sg13g2_tielo' if high else 'sg13g2_tiehi'}"]


def load_cells(netlist_text):
    """Includes of the core's load blocks that the netlist lacks (a configuration of the core alone
    hands a bench only the core): their schematics, as the whole circuit's configuration has them."""
    defined = netfind.parse(netlist_text)
    return [f'.include "{whole.ROOT / "cells" / (name + ".sp")}"' for name in LOADS if name not in defined]


def deck(title, header, netlist, supply, analysis, code=16, legs_on=False, extra=(), saved=(), drive=None,
         source_ohm=2, rext_return="0", high=False, range_drive=None):
    """supply: the source line of node vsrc; analysis: the .control body; drive: lines that set the
    strings' gates (cbm4..0, cbr4..0) and on_b in place of the tie cells; high: the range that the
    tie cells on hs and hsb hold, or range_drive: lines that drive hs and hsb. vbias_ok reads the
    supply current of the core-alive detector. source_ohm = 0 puts the supply source straight
    onto vdd; rext_return is the node the external resistor returns to."""
    legs = "sg13g2_tielo" if legs_on else "sg13g2_tiehi"
    lines = [
        f"* {title}",
        f'.include "{header}"',
        # KLU, as in the whole-circuit decks: the extracted core's floating resistor bodies make the
        # default solver's factorization many times slower
        ".option klu",
        f'.include "{netlist}"',
        *load_cells(netlist.read_text()),
        whole.kit_cells(),
        "",
        *(["* supply through its source resistance", supply, f"rsupply vsrc vdd {source_ohm:g}"] if source_ohm else
          ["* supply straight onto vdd", supply.replace(" vsrc ", " vdd ", 1)]),
        "",
        *(drive or [*gates(code), f"xtie_legs on_b vdd 0 {legs}"]),
        *(range_ties(high) if range_drive is None else range_drive),
        "",
        "* blocks as the top level joins them",
        "xcore vdd 0 pg g1 g1 pc rtop rrep hs hsb cbm4 cbm3 cbm2 cbm1 cbm0 cbr4 cbr3 cbr2 cbr1 cbr0 core",
        "xlegs vdd 0 g1 on_b rrep_leg rext legs",
        "vrep rrep_leg rrep 0",
        "xomirror vdd 0 pg g1 pc hs hsb iout1 iout2 omirror",
        "vbias_ok vdd vdd_ok 0",
        "xbias_ok vdd_ok 0 pg g1 okb vokb bias_ok",
        "",
        "* the resets into dio's receivers over the top level's wires",
        "cw_okb okb 0 12f",
        "cw_vokb vokb 0 12f",
        "xrpor porn okb vdd 0 sg13g2_buf_2",
        "xrvok vok vokb vdd 0 sg13g2_buf_1",
        "",
        "* external resistor and pin load",
        f"rext rext {rext_return} 20k",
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

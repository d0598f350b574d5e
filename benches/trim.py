# ------------------------------------------------------------------
# trim.py  R(code) of the main and replica strings at all 32 codes
# ------------------------------------------------------------------
"""Both strings in place, each at the code under test: the main string carries the core's Mn2
current, the replica the replica leg's (legs on, 2 x I_core), as in a search. The codes are run
again in the high range, where the copy of the main string joins it.

R_main = V(rtop) / I(Mn2), R_replica = V(rrep) / I(replica leg), through an ammeter between the
leg and the string. The switch of the most significant bit is found by its gate (cbm4): the main
string's and its copy's, told apart as the one that carries the core's current at code 0 in the
low range; its on-resistance is read there. half_err_pct is the largest |2 R_main,high / R_main,low - 1|.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from benchlib import blocks, measures, netfind, ngspice, whole  # noqa: E402

NMOS = "sg13_lv_nmos"
CODES = range(32)


def code_drivers():
    """Gates from kit inverters on the chip's vdd, each fed by a code source, as dio drives them."""
    lines = ["* both strings at the code of the sources, NOT code from kit inverters; legs on",
             "xtie_legs on_b vdd 0 sg13g2_tielo",
             "* the range from a source through two kit inverters, as dio drives hs and hsb",
             "vrange range 0 0", "xirange hsb range vdd 0 sg13g2_inv_1", "xihs hs hsb vdd 0 sg13g2_inv_1"]
    for bit in range(4, -1, -1):
        lines += [f"vcode{bit} code{bit} 0 0",
                  f"xinvm{bit} cbm{bit} code{bit} vdd 0 sg13g2_inv_1",
                  f"xinvr{bit} cbr{bit} code{bit} vdd 0 sg13g2_inv_1"]
    return lines


def switches(text):
    """The devices on cbm4, grouped by the nets their channels join: one group a switch, its fingers."""
    groups = {}
    for path, nets in netfind.terminals(text, "core", NMOS, g="cbm4").items():
        groups.setdefault(frozenset((nets["d"], nets["s"])), []).append(path)
    if not groups:
        raise netfind.NetlistError("no device sg13_lv_nmos in core with cbm4 on its gate")
    return list(groups.values())


def analysis(vdd, ids2, groups):
    """Control lines: an op at every code; each cbm4 switch's Ron as Vds over the current of all its
    fingers, and that current; then the main string at every code in the high range."""
    lines = []
    for code in CODES:
        lines += [f"alter vcode{bit} dc = {vdd * ((code >> bit) & 1):g}" for bit in range(4, -1, -1)]
        lines += ["op", ids2, "let rmain = v(rtop) / ids2", "let rrep = v(rrep) / i(vrep)",
                  f'echo "raw_rmain{code} = $&rmain"', f'echo "raw_rrep{code} = $&rrep"']
        if code == 0:
            for index, switch in enumerate(groups):
                vds = whole.op_vector("xcore", switch[0], NMOS, "vds")
                ids, _ = whole.op_sum("ids_switch", "xcore", switch, NMOS, "ids")
                lines += [ids, f"let ron = {vds} / ids_switch", f'echo "raw_ron{index} = $&ron"',
                          f'echo "raw_ids_switch{index} = $&ids_switch"']
    lines.append(f"alter vrange dc = {vdd:g}")
    for code in CODES:
        lines += [f"alter vcode{bit} dc = {vdd * ((code >> bit) & 1):g}" for bit in range(4, -1, -1)]
        lines += ["op", ids2, "let rhigh = v(rtop) / ids2", f'echo "raw_rhigh{code} = $&rhigh"']
    return lines


def main():
    header, netlist, folder = whole.signoff_files()
    text = netlist.read_text()
    _, mn2 = whole.core_devices(text)
    groups = switches(text)
    ids2, ids2_vectors = whole.op_sum("ids2", "xcore", mn2, NMOS, "ids")
    saved = ["v(rtop)", "v(rrep)", "i(vrep)", *ids2_vectors]
    for switch in groups:
        saved += [*whole.op_sum("ids_switch", "xcore", switch, NMOS, "ids")[1], whole.op_vector("xcore", switch[0], NMOS, "vds")]
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = blocks.deck("trim: R(code) of both strings in place, both ranges", header, netlist, "vsupply vsrc 0 {vdd}",
                       analysis(vdd, ids2, groups), drive=code_drivers(), range_drive=[], saved=saved)
    names = [*(f"raw_{kind}{index}" for index in range(len(groups)) for kind in ("ron", "ids_switch")),
             *(f"raw_{string}{code}" for code in CODES for string in ("rmain", "rrep", "rhigh"))]
    raw = ngspice.values(ngspice.run(deck, folder, "trim"), names)
    main = [raw[f"raw_rmain{code}"] for code in CODES]
    found = measures.trim_figures(main, [raw[f"raw_rrep{code}"] for code in CODES])
    found["half_err_pct"] = measures.half_error_pct(main, [raw[f"raw_rhigh{code}"] for code in CODES])
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    # the main string's switch carries the core's current at code 0; its copy's, in the low range, none
    carrying = max(range(len(groups)), key=lambda index: abs(raw[f"raw_ids_switch{index}"]))
    print(f"ron_ohm = {raw[f'raw_ron{carrying}']:.6g}")


if __name__ == "__main__":
    main()

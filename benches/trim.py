# ------------------------------------------------------------------
# trim.py  R(code) of the main and replica strings at all 32 codes
# ------------------------------------------------------------------
"""Both strings in place, each at the code under test: the main string carries the core's Mn2
current, the replica the replica leg's (legs on, 2 x I_core), as in a search. The codes are run
again in the high range, where the copy of the main string joins it.

R_main = V(rtop) / I(Mn2), R_replica = V(rrep) / I(replica leg), through an ammeter between the
leg and the string. The switch of the most significant bit is found by its gate (cbm4), its
on-resistance read at code 0. half_err_pct is the largest |2 R_main,high / R_main,low - 1|.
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


def analysis(vdd, ids2, switch):
    """Control lines: an op at every code; the switch's Ron as Vds over the current of all its fingers;
    then the main string at every code in the high range."""
    lines = []
    for code in CODES:
        lines += [f"alter vcode{bit} dc = {vdd * ((code >> bit) & 1):g}" for bit in range(4, -1, -1)]
        lines += ["op", ids2, "let rmain = v(rtop) / ids2", "let rrep = v(rrep) / i(vrep)",
                  f'echo "raw_rmain{code} = $&rmain"', f'echo "raw_rrep{code} = $&rrep"']
        if code == 0:
            vds = whole.op_vector("xcore", switch[0], NMOS, "vds")
            ids, _ = whole.op_sum("ids_switch", "xcore", switch, NMOS, "ids")
            lines += [ids, f"let ron = {vds} / ids_switch", 'echo "raw_ron = $&ron"']
    lines.append(f"alter vrange dc = {vdd:g}")
    for code in CODES:
        lines += [f"alter vcode{bit} dc = {vdd * ((code >> bit) & 1):g}" for bit in range(4, -1, -1)]
        lines += ["op", ids2, "let rhigh = v(rtop) / ids2", f'echo "raw_rhigh{code} = $&rhigh"']
    return lines


def main():
    header, netlist, folder = whole.signoff_files()
    text = netlist.read_text()
    _, mn2 = whole.core_devices(text)
    switch = netfind.some(text, "core", NMOS, g="cbm4")
    ids2, ids2_vectors = whole.op_sum("ids2", "xcore", mn2, NMOS, "ids")
    _, switch_vectors = whole.op_sum("ids_switch", "xcore", switch, NMOS, "ids")
    saved = ["v(rtop)", "v(rrep)", "i(vrep)", *ids2_vectors, *switch_vectors,
             whole.op_vector("xcore", switch[0], NMOS, "vds")]
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = blocks.deck("trim: R(code) of both strings in place, both ranges", header, netlist, "vsupply vsrc 0 {vdd}",
                       analysis(vdd, ids2, switch), drive=code_drivers(), range_drive=[], saved=saved)
    names = ["raw_ron", *(f"raw_{string}{code}" for code in CODES for string in ("rmain", "rrep", "rhigh"))]
    raw = ngspice.values(ngspice.run(deck, folder, "trim"), names)
    main = [raw[f"raw_rmain{code}"] for code in CODES]
    found = measures.trim_figures(main, [raw[f"raw_rrep{code}"] for code in CODES])
    found["half_err_pct"] = measures.half_error_pct(main, [raw[f"raw_rhigh{code}"] for code in CODES])
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"ron_ohm = {raw['raw_ron']:.6g}")


if __name__ == "__main__":
    main()

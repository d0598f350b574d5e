# ------------------------------------------------------------------
# core_current.py  core current and trim voltage at code 16
# ------------------------------------------------------------------
"""The core alone at code 16 after a 10 us ramp, with its loads on pg and g1 (legs on, output
mirror into the radio's bias inputs, core-alive detector): Mn1's current (its units found by
their nets) and the voltage on the main string, averaged once the core has settled, in the low
range and in the high range."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from benchlib import blocks, ngspice, whole  # noqa: E402

NMOS = "sg13_lv_nmos"


def main():
    header, netlist, folder = whole.signoff_files()
    mn1, _ = whole.core_devices(netlist.read_text())
    ids1, ids1_vectors = whole.op_sum("ids1", "xcore", mn1, NMOS, "ids")
    analysis = ["tran 10n 40u 0 50n", ids1,
                *ngspice.measure("icore", "avg ids1 from=35u to=40u"),
                *ngspice.measure("vrtop", "avg v(rtop) from=35u to=40u")]
    for high in (False, True):
        label, tail = ("high", "_hi") if high else ("low", "")
        deck = blocks.deck(f"core_current: the core at code 16 with its loads, {label} range", header, netlist,
                           "vsupply vsrc 0 pwl(0 0 10u {vdd})", analysis, legs_on=True, saved=[*ids1_vectors, "v(rtop)"],
                           high=high)
        raw = ngspice.values(ngspice.run(deck, folder, f"core_current{tail}"), ["raw_icore", "raw_vrtop"])
        print(f"icore{tail}_ua = {raw['raw_icore'] * 1e6:.6g}")
        print(f"vrtop{tail}_mv = {raw['raw_vrtop'] * 1e3:.6g}")


if __name__ == "__main__":
    main()

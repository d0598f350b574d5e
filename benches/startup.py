# ------------------------------------------------------------------
# startup.py  core start-up time and residual start-up injection
# ------------------------------------------------------------------
"""Every node starts at 0 V and the supply ramps to vdd in 10 us, code 16, legs on, outputs loaded.

The core current is Mn1's (its units found by their nets); it is settled once it stays within
2% of its value at the end. The start-up device (the NMOS of the core with its drain on pg and its
source on vss) must then carry next to nothing: inject_pct is its current in % of Mn1's.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from benchlib import blocks, measures, netfind, ngspice, whole  # noqa: E402

T_STOP = 40e-6
NMOS = "sg13_lv_nmos"


def main():
    header, netlist, folder = whole.signoff_files()
    text = netlist.read_text()
    mn1, _ = whole.core_devices(text)
    start = netfind.some(text, "core", NMOS, d="pg", s="vss")
    ids1, ids1_vectors = whole.op_sum("ids1", "xcore", mn1, NMOS, "ids")
    istart, istart_vectors = whole.op_sum("istart", "xcore", start, NMOS, "ids")
    analysis = [f"tran 5n {T_STOP:g} uic", ids1, istart,
                "wrdata startup_core.txt ids1",
                *ngspice.measure("ids1_end", f"find ids1 at={T_STOP - 0.1e-6:g}"),
                *ngspice.measure("istart_end", f"find istart at={T_STOP - 0.1e-6:g}")]
    supply = "vramp vsrc 0 pwl(0 0 10u {vdd})"
    deck = blocks.deck("startup: 10 us ramp from zero, code 16, legs on", header, netlist, supply, analysis,
                       legs_on=True, saved=[*ids1_vectors, *istart_vectors])
    raw = ngspice.values(ngspice.run(deck, folder, "startup"), ["raw_ids1_end", "raw_istart_end"])
    times, currents = measures.read_columns(folder / "startup_core.txt")
    print(f"icore_ua = {raw['raw_ids1_end'] * 1e6:.6g}")
    print(f"settle_us = {measures.settle_time(times, currents, 0.02) * 1e6:.6g}")
    print(f"inject_pct = {100 * raw['raw_istart_end'] / raw['raw_ids1_end']:.6g}")


if __name__ == "__main__":
    main()

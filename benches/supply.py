# ------------------------------------------------------------------
# supply.py  core current over the supply range, code 16
# ------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from benchlib import blocks, measures, ngspice, whole  # noqa: E402

# vdd steps of the sweep, each held 10 us after a 10 us start-up ramp to the first
LEVELS = [1.08, 1.11, 1.14, 1.17, 1.20, 1.23, 1.26, 1.29, 1.32]
HOLD = 10e-6


def main():
    header, netlist, folder = whole.signoff_files()
    mn1, _ = whole.core_devices(netlist.read_text())
    ids1_line, ids1_vectors = whole.op_sum("ids1", "xcore", mn1, "sg13_lv_nmos", "ids")
    points, times = ["0 0", f"10u {LEVELS[0]}"], []
    for step, level in enumerate(LEVELS):
        start = 10e-6 + step * HOLD
        points += [f"{start + 0.5e-6:g} {level}", f"{start + HOLD:g} {level}"]
        times.append(start + HOLD - 0.5e-6)
    supply = f"vramp vsrc 0 pwl({' '.join(points[:1] + points[1:])})"
    analysis = [f"tran 50n {times[-1] + 0.5e-6:g} 0 200n", ids1_line]
    for step, time in enumerate(times):
        analysis += ngspice.measure(f"ids{step}", f"find ids1 at={time:g}")
        analysis += ngspice.measure(f"vdd{step}", f"find v(vdd) at={time:g}")
    names = [f"raw_{kind}{step}" for step in range(len(LEVELS)) for kind in ("ids", "vdd")]
    for high in (False, True):
        label, tail = ("high", "_hi") if high else ("low", "")
        text = blocks.deck(f"supply: core current from 1.08 V to 1.32 V, code 16, {label} range", header, netlist, supply,
                           analysis, saved=ids1_vectors, high=high)
        raw = ngspice.values(ngspice.run(text, folder, f"supply{tail}"), names)
        currents = [raw[f"raw_ids{step}"] for step in range(len(LEVELS))]
        supplies = [raw[f"raw_vdd{step}"] for step in range(len(LEVELS))]
        print(f"core{tail}_ua_low = {currents[0] * 1e6:.6g}")
        print(f"core{tail}_ua_high = {currents[-1] * 1e6:.6g}")
        print(f"core_change{tail}_pct = {measures.change_pct(currents, supplies, LEVELS[0], LEVELS[-1]):.6g}")


if __name__ == "__main__":
    main()

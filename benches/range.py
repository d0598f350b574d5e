# ------------------------------------------------------------------
# range.py  range changes after calibration, and hi tied high
# ------------------------------------------------------------------
"""Two whole-circuit runs from a 10 us supply ramp, en tied high.

With hi tied high from t = 0 the search runs in the low range and the high range follows done;
hi then falls at T_FALL and rises again at T_RISE, and both outputs must settle within 2 % of
their new value after each change, with the code and done unchanged. A second run with hi tied
low gives the code that the first run's must equal.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from benchlib import figures, measures, ngspice, whole  # noqa: E402

T_FALL = 50e-6
T_RISE = 70e-6
T_END = 90e-6
T_LOW = 62e-6          # the run with hi low: done at most 50 us after the ramp
SIGNALS = {"iout1": "i(viout1)", "iout2": "i(viout2)", "done": "v(done)",
           **{f"code{bit}": f"v(code{bit})" for bit in range(4, -1, -1)}}


def main():
    header, netlist, folder = whole.signoff_files()
    hi = f"pwl(0 {{vdd}} {T_FALL:g} {{vdd}} {T_FALL + 2e-9:g} 0 {T_RISE:g} 0 {T_RISE + 2e-9:g} {{vdd}})"
    written = [f"wrdata range_{name}.txt {vector}" for name, vector in SIGNALS.items()]
    text = whole.deck("range: hi high from t = 0, then falling and rising after done", header, netlist, t_stop=T_END,
                      extra=written, hi=hi)
    raw = ngspice.values(ngspice.run(text, folder, "range"), whole.RAW)
    text = whole.deck("range: hi low from t = 0, the code to compare", header, netlist, t_stop=T_LOW, hi="low")
    low = ngspice.values(ngspice.run(text, folder, "range_low"), whole.RAW)

    waves = {name: measures.read_columns(folder / f"range_{name}.txt") for name in SIGNALS}
    settle = {}
    for out in ("iout1", "iout2"):
        times, values = waves[out]
        settle[f"{out}_fall"] = measures.settle_after(times, values, T_FALL, T_RISE - 0.1e-6)
        settle[f"{out}_rise"] = measures.settle_after(times, values, T_RISE, T_END - 0.1e-6)
    vdd = raw["raw_vdd"]
    changes = sum(measures.level_changes(*waves[name], vdd / 2, T_FALL - 1e-6, T_END - 0.1e-6)
                  for name in SIGNALS if name not in ("iout1", "iout2"))

    t_done = raw["raw_t_done"]
    if not 0 < t_done < T_FALL:
        print(f"note: done did not rise before hi fell at {T_FALL * 1e6:g} us; done_us is that time after the ramp")
        t_done = T_FALL
    code, code_low = figures.code(raw, vdd), figures.code(low, low["raw_vdd"])
    print(f"done_us = {(t_done - whole.RAMP_END) * 1e6:.6g}")
    print(f"code = {code}")
    print(f"code_low = {code_low}")
    print(f"code_shift = {abs(code - code_low)}")
    for name, value in settle.items():
        print(f"settle_{name}_us = {value * 1e6:.6g}")
    print(f"settle_us = {max(settle.values()) * 1e6:.6g}")
    print(f"changes = {changes}")
    for out in ("iout1", "iout2"):
        times, values = waves[out]
        low_value = [value for time, value in zip(times, values) if time <= T_RISE - 0.1e-6][-1]
        print(f"{out}_low_ua = {low_value * 1e6:.6g}")
        print(f"{out}_high_ua = {values[-1] * 1e6:.6g}")


if __name__ == "__main__":
    main()

# ------------------------------------------------------------------
# search.py  one search at a fixed supply, resets from the bench
# ------------------------------------------------------------------
"""The whole circuit but bias_ok, its resets driven by the bench, the supply up in 1 us and then
held: 'signoff sim benches/records.toml search --at vdd=...' finds V_work, the lowest supply at
which a search still ends within 1 LSB of the code it reaches in range (make vwork)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from benchlib import figures, ngspice, whole  # noqa: E402

RAMP = 1e-6
T_STOP = 33e-6


def main():
    header, netlist, folder = whole.signoff_files()
    text = whole.deck("search: one search at a fixed supply, resets from the bench", header, netlist,
                      t_stop=T_STOP, ramp=RAMP, bench_resets=True)
    found = figures.calibration(ngspice.values(ngspice.run(text, folder, "search"), whole.RAW), RAMP, T_STOP)
    if not found["done_seen"]:
        print("note: done did not rise within the run; done_us is the run's length after the ramp")
    for name in ("code", "done_us", "gmr", "trim_abs_err_pct"):
        print(f"{name} = {found[name]:.6g}")


if __name__ == "__main__":
    main()

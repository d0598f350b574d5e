# ------------------------------------------------------------------
# calibrate.py  whole-circuit calibration from a supply ramp
# ------------------------------------------------------------------
"""After the low range's figures are read, hi rises and the high range's are read HIGH_READ later.

Board conditions other than the plan's come as sign-off parameters ('signoff sim ... --at NAME=VALUE'):
rext (Ohm; 1e12 stands for an open pin), pincap (F), endrop (s: en falls there for 5 us, then rises again),
ramp (s: the supply ramp's length; the run ends as long after the ramp as after the plan's 10 us one).
"""
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from benchlib import figures, ngspice, whole  # noqa: E402

T_STOP = 64e-6
T_AGAIN = 100e-6
HIGH_READ = 4e-6
OPEN = 1e12


def parameter(name, default):
    text = os.environ.get(f"SIGNOFF_{name.upper()}", "")
    return float(text) if text else default


def main():
    header, netlist, folder = whole.signoff_files()
    r_ext, pin_cap, en_drop = parameter("rext", figures.R_EXT), parameter("pincap", 10e-12), parameter("endrop", 0)
    ramp = parameter("ramp", whole.RAMP_END)
    options = {"r_ext": "open" if r_ext >= OPEN else f"{r_ext:g}", "pin_cap": f"{pin_cap:g}", "ramp": ramp}
    t_stop, extra, seen = T_STOP - whole.RAMP_END + ramp, [], []
    if en_drop:
        # en low for 5 us, then a second search: done must fall at once and rise again
        t_stop, seen = T_AGAIN - whole.RAMP_END + ramp, ["raw_done_low_v", "raw_done_end_v"]
        options["en"] = f"pwl(0 {{vdd}} {en_drop:g} {{vdd}} {en_drop + 2e-9:g} 0 {en_drop + 5e-6:g} 0 {en_drop + 5e-6 + 2e-9:g} {{vdd}})"
        extra = ngspice.measure("done_low_v", f"max v(done) from={en_drop + 0.5e-6:g} to={en_drop + 5e-6:g}")
        extra += ngspice.measure("done_end_v", f"find v(done) at={t_stop - 0.1e-6:g}")
    title = f"calibrate: annex_gm, {ramp * 1e6:g} us ramp, en high from t = 0"
    text = whole.deck(title, header, netlist, t_stop=t_stop, extra=extra, high_read=HIGH_READ, **options)
    log = ngspice.run(text, folder, "calibrate")
    for name, value in ngspice.values(log, seen).items():
        print(f"{name[4:]} = {value:.6g}")
    found = figures.calibration(ngspice.values(log, whole.RAW), ramp, t_stop, r_ext=r_ext)
    if not found["done_seen"]:
        print("note: done did not rise within the run; done_us is the run's length after the ramp")
    for name in ("done_us", "code", "gmr", "gmr_err_pct", "gmr_abs_err_pct", "r_trim_kohm", "trim_abs_err_pct",
                 "idd_ua", "iout1_ua", "iout2_ua", "iout_dev_pct", "release_vdd_v", "client_err_pct", "client_abs_err_pct",
                 "ratio_abs_err_pct"):
        print(f"{name} = {found[name]:.6g}")
    for name, value in figures.high_range(ngspice.values(log, whole.RAW_HIGH), r_ext=r_ext).items():
        print(f"{name} = {value:.6g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.4g}")


if __name__ == "__main__":
    main()

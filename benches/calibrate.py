# ------------------------------------------------------------------
# calibrate.py  whole-circuit calibration from a supply ramp
# ------------------------------------------------------------------
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from benchlib import figures, ngspice, whole  # noqa: E402

T_STOP = 64e-6


def main():
    header, netlist, folder = whole.signoff_files()
    text = whole.deck("calibrate: annex_gm, 10 us ramp, en high from t = 0", header, netlist, t_stop=T_STOP)
    log = ngspice.run(text, folder, "calibrate", minutes=12)
    found = figures.calibration(ngspice.values(log, whole.RAW), whole.RAMP_END, T_STOP)
    if not found["done_seen"]:
        print("note: done did not rise within the run; done_us is the run's length after the ramp")
    for name in ("done_us", "code", "gmr", "gmr_err_pct", "gmr_abs_err_pct", "r_trim_kohm", "trim_abs_err_pct",
                 "idd_ua", "iout1_ua", "iout2_ua", "iout_dev_pct", "release_vdd_v"):
        print(f"{name} = {found[name]:.6g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.4g}")


if __name__ == "__main__":
    main()

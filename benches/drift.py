# ------------------------------------------------------------------
# drift.py  gm*R_ext over temperature, code frozen at 27 C
# ------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from benchlib import blocks, figures, measures, ngspice, whole  # noqa: E402

T_STOP = 64e-6
TEMPERATURES = (-40, 27, 85)
T_SETTLED = 30e-6


def main():
    header, netlist, folder = whole.signoff_files()
    calibration = whole.deck("drift: calibration at 27 C", header, netlist, t_stop=T_STOP)
    calibration = calibration.replace(".control\n", ".control\noption temp=27\n", 1)
    found = figures.calibration(ngspice.values(ngspice.run(calibration, folder, "calibrate27"), whole.RAW),
                                whole.RAMP_END, T_STOP)
    if not found["done_seen"]:
        raise SystemExit("the calibration at 27 C never raised done")
    mn1, _ = whole.core_devices(netlist.read_text())
    gm1_line, gm1_vectors = whole.op_sum("gm1", "xcore", mn1, "sg13_lv_nmos", "gm")
    analysis, names = [], []
    for temp in TEMPERATURES:
        names.append(f"raw_gm_{temp + 100}")
        analysis += [f"option temp={temp}", f"tran 50n {T_SETTLED:g} 0 200n", gm1_line]
        analysis += ngspice.measure(f"gm_{temp + 100}", f"find gm1 at={T_SETTLED - 1e-6:g}")
    supply = "vramp vsrc 0 pwl(0 0 10u {vdd})"
    print(f"code = {found['code']}")
    # gm R_ext in the low range, gm R_ext / 2 in the high range
    for high, scale in ((False, 1), (True, 0.5)):
        label, tail = ("high", "_hi") if high else ("low", "")
        text = blocks.deck(f"drift: code {found['code']} frozen, -40 to 85 C, {label} range", header, netlist, supply,
                           analysis, code=found["code"], saved=gm1_vectors, high=high)
        raw = ngspice.values(ngspice.run(text, folder, f"drift{tail}"), names)
        gmr = {temp: raw[f"raw_gm_{temp + 100}"] * figures.R_EXT * scale for temp in TEMPERATURES}
        for temp in TEMPERATURES:
            print(f"gmr{tail}_{'m' if temp < 0 else ''}{abs(temp)}c = {gmr[temp]:.6g}")
        print(f"gmr{tail}_drift_pct = {measures.drift_pct(gmr):.6g}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ------------------------------------------------------------------
# records.py  tables and plots of the model at three corners
# ------------------------------------------------------------------
"""PLOT_PYTHON model/records.py FOLDER, after the model bench's sweeps (make model-records).

Reads the runs under FOLDER/rext, FOLDER/temp and FOLDER/supply (each run's model_params.json),
writes FOLDER/summary.csv, gmr_rext.csv, gmr_temp.csv, gmr_temp_hi.csv, gmr_supply.csv and
noise.csv, and the plots docs/gmr_rext.png, docs/gmr_temp.png, docs/gmr_temp_hi.png,
docs/gmr_supply.png and docs/noise.png. Model curves are lines; transistor points, from the same
runs' search and op points, are markers. A run missing from a sweep (a bench that stopped) is
left out of every figure, each figure names what it lacks, and the script then exits 1.

The high range's transistor points at a frozen code read Mn1's gm at that code from the bench's
op of the high range at every code (check_hi in model_params.json), which the model's own
parameters leave out.
"""
import csv
import datetime
import json
import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import annex_gm  # noqa: E402

CORNERS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ff_hot": "tab:red"}
SWEEPS = {"rext": ("r_ext", (16000.0, 20000.0, 24000.0)), "temp": ("temp_c", (-40.0, 27.0, 85.0)),
          "supply": ("vdd", (1.08, 1.2, 1.32))}
COMMAND = "make model-records"


def runs(folder, sweep):
    """{(corner, value): (params, raw)} of one sweep and the (corner, value) pairs it lacks; a sweep without
    any run stops the script."""
    key, values = SWEEPS[sweep]
    found = {}
    for path in sorted((folder / sweep).glob("spec/model/*/model_params.json")):
        params = annex_gm.load(path)
        if "transistor" not in params or "noise_sim" not in params:
            raise SystemExit(f"records: {path} holds no transistor results")
        if sweep == "temp":
            params["gm1_hi"] = high_gm1(path)
        found[(params["corner"], round(params[key], 6))] = (params, params)
    if not found:
        raise SystemExit(f"records: the {sweep} sweep holds no run; run make model-records")
    missing = [(corner, value) for corner in CORNERS for value in values if (corner, round(value, 6)) not in found]
    return found, missing


UNITS = {"rext": (1e-3, "kOhm"), "temp": (1, "C"), "supply": (1, "V")}


def gaps(sweep, missing):
    """What a sweep's figure lacks, in words; empty when it lacks nothing."""
    scale, unit = UNITS[sweep]
    return "; ".join(f"no run at {corner}, {value * scale:g} {unit}" for corner, value in missing)


def high_gm1(path):
    """Mn1's gm at each of the 32 codes in the high range, from the bench's check_hi table."""
    try:
        with open(path) as handle:
            table = json.load(handle).get("check_hi")
    except OSError as error:
        raise annex_gm.ParameterError(f"{path}: {error.strerror}") from None
    except (json.JSONDecodeError, AttributeError):
        raise annex_gm.ParameterError(f"{path} is no JSON table") from None
    if not isinstance(table, list) or len(table) != annex_gm.CODES:
        raise annex_gm.ParameterError(f"{path}: check_hi is not a table of {annex_gm.CODES} operating points")
    gm1 = [row.get("gm1") if isinstance(row, dict) else None for row in table]
    for code, value in enumerate(gm1):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value > 0):
            raise annex_gm.ParameterError(f"{path}: check_hi's gm1 at code {code} = {value!r} is no positive number")
    return [float(value) for value in gm1]


def footer(figure, note=""):
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise SystemExit(f"records: no commit to name: {error}")
    figure.text(0.01, 0.01, f"{COMMAND}, commit {commit}, {datetime.date.today()}", fontsize=6, color="0.4")
    if note:
        figure.text(0.99, 0.01, f"{note} (the bench stopped)", fontsize=6, color="tab:red", ha="right")


def pyplot():
    """matplotlib's pyplot on the file backend, loaded only to plot (the readers' tests run without it)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def figure(title, xlabel, ylabel):
    fig, axis = pyplot().subplots(figsize=(6, 4), dpi=100)
    axis.set_title(title, fontsize=9)
    axis.set_xlabel(xlabel, fontsize=8)
    axis.set_ylabel(ylabel, fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, linewidth=0.3)
    return fig, axis


def save(fig, axis, path, note=""):
    axis.legend(fontsize=6, loc="best")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    footer(fig, note)
    fig.savefig(path)
    pyplot().close(fig)


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def gmr_rext(folder, found, missing=()):
    rows = []
    fig, axis = figure("gm*R_ext after calibration against R_ext", "R_ext (kOhm)", "gm(Mn1) * R_ext - 1 (%)")
    for corner, color in CORNERS.items():
        if (corner, 20000.0) in found:
            params, _ = found[(corner, 20000.0)]
            core = annex_gm.fit_core(params["op"][params["fit_code"]], params["k"], params["temp_c"])
            sweep = [16000 + 25 * step for step in range(321)]
            model = [annex_gm.calibration(params, r_ext, core) for r_ext in sweep]
            axis.plot([r / 1e3 for r in sweep], [point["gmr_err_pct"] for point in model], "-", color=color,
                      linewidth=1, label=f"{corner} model")
            rows += [(corner, r_ext, "model", point["code"], f"{point['gmr_err_pct']:.4f}")
                     for r_ext, point in zip(sweep, model)]
        points = sorted((value, raw["transistor"]) for (name, value), (_, raw) in found.items() if name == corner)
        axis.plot([value / 1e3 for value, _ in points], [(t["gmr"] - 1) * 100 for _, t in points], "o", color=color,
                  markersize=5, markerfacecolor="none", label=f"{corner} transistor points")
        rows += [(corner, value, "transistor", t["code"], f"{(t['gmr'] - 1) * 100:.4f}") for value, t in points]
    axis.axhline(0, color="0.5", linewidth=0.5)
    save(fig, axis, ROOT / "docs" / "gmr_rext.png", gaps("rext", missing))
    write_csv(folder / "gmr_rext.csv", ["corner", "r_ext_ohm", "kind", "code", "gmr_err_pct"], rows)


def frozen(params, code):
    """gm*R_ext of the main string held at code, the model fitted at this run's temperature."""
    core = annex_gm.fit_core(params["op"][params["fit_code"]], params["k"], params["temp_c"])
    r = params["r_main"][code]
    return (core.operating_point(r)["gmr"] * params["r_ext"] / r - 1) * 100


def gmr_temp(folder, found, missing=()):
    rows = []
    fig, axis = figure("gm*R_ext against temperature, code frozen at the 27 C calibration", "temperature (C)",
                       "gm(Mn1) * R_ext - 1 (%)")
    for corner, color in CORNERS.items():
        if (corner, 27.0) not in found:
            continue
        temps = [temp for temp in SWEEPS["temp"][1] if (corner, temp) in found]
        base, base_raw = found[(corner, 27.0)]
        model_code = annex_gm.calibration(base)["code"]
        code = base_raw["transistor"]["code"]
        model = [frozen(found[(corner, temp)][0], model_code) for temp in temps]
        transistor = [(found[(corner, temp)][0]["op"][code]["gm1"] * found[(corner, temp)][0]["r_ext"] - 1) * 100
                      for temp in temps]
        axis.plot(temps, model, "-", color=color, linewidth=1, label=f"{corner} model, code {model_code}")
        axis.plot(temps, transistor, "o", color=color, markersize=5, markerfacecolor="none",
                  label=f"{corner} transistor points, code {code}")
        rows += [(corner, temp, model_code, f"{m:.4f}", code, f"{t:.4f}") for temp, m, t in zip(temps, model, transistor)]
    axis.axhline(0, color="0.5", linewidth=0.5)
    save(fig, axis, ROOT / "docs" / "gmr_temp.png", gaps("temp", missing))
    write_csv(folder / "gmr_temp.csv", ["corner", "temp_c", "model_code", "model_gmr_err_pct", "code", "gmr_err_pct"], rows)


def gmr_temp_hi(folder, found, missing=()):
    """gm R_ext / 2 - 1 in the high range at each temperature, the code frozen at the 27 C calibration (made
    in the low range); the model fitted on the high range's op at each run's temperature."""
    curves = {}
    for corner in CORNERS:
        if (corner, 27.0) not in found:
            continue
        temps = [temp for temp in SWEEPS["temp"][1] if (corner, temp) in found]
        base = found[(corner, 27.0)][0]
        if "high" not in base:
            raise annex_gm.ParameterError(f"the {corner} run at 27 C holds no high range")
        model_code = annex_gm.calibration(base)["code"]
        code = base["transistor"]["code"]
        model, transistor = [], []
        for temp in temps:
            params = found[(corner, temp)][0]
            model.append(annex_gm.high_range(params["high"], params["temp_c"], model_code, params["r_ext"])["gmr_hi_err_pct"])
            transistor.append(high_error_pct(params["gm1_hi"], code, params["r_ext"]))
        curves[corner] = (temps, model_code, model, code, transistor)
    rows = []
    fig, axis = figure("gm*R_ext / 2 in the high range against temperature, code frozen at 27 C",
                       "temperature (C)", "gm(Mn1) * R_ext / 2 - 1 (%)")
    for corner, (temps, model_code, model, code, transistor) in curves.items():
        axis.plot(temps, model, "-", color=CORNERS[corner], linewidth=1, label=f"{corner} model, code {model_code}")
        axis.plot(temps, transistor, "o", color=CORNERS[corner], markersize=5, markerfacecolor="none",
                  label=f"{corner} transistor points, code {code}")
        rows += [(corner, temp, model_code, f"{m:.4f}", code, f"{t:.4f}") for temp, m, t in zip(temps, model, transistor)]
    axis.axhline(0, color="0.5", linewidth=0.5)
    save(fig, axis, ROOT / "docs" / "gmr_temp_hi.png", gaps("temp", missing))
    write_csv(folder / "gmr_temp_hi.csv", ["corner", "temp_c", "model_code", "model_gmr_hi_err_pct", "code",
                                           "gmr_hi_err_pct"], rows)


def high_error_pct(gm1, code, r_ext):
    """gm(Mn1) R_ext / 2 - 1 in % at code, from Mn1's gm at every code in the high range."""
    if len(gm1) != annex_gm.CODES or not 0 <= code < annex_gm.CODES:
        raise annex_gm.ParameterError(f"no gm of Mn1 at code {code} in {len(gm1)} codes")
    return (gm1[code] * r_ext / 2 - 1) * 100


def gmr_supply(folder, found, missing=()):
    rows = []
    fig, axis = figure("gm*R_ext after calibration against supply", "vdd (V)", "gm(Mn1) * R_ext - 1 (%)")
    for corner, color in CORNERS.items():
        supplies = [vdd for vdd in SWEEPS["supply"][1] if (corner, vdd) in found]
        model = [annex_gm.calibration(found[(corner, vdd)][0]) for vdd in supplies]
        transistor = [found[(corner, vdd)][1]["transistor"] for vdd in supplies]
        axis.plot(supplies, [point["gmr_err_pct"] for point in model], "-", color=color, linewidth=1, label=f"{corner} model")
        axis.plot(supplies, [(t["gmr"] - 1) * 100 for t in transistor], "o", color=color, markersize=5,
                  markerfacecolor="none", label=f"{corner} transistor points")
        rows += [(corner, vdd, m["code"], f"{m['gmr_err_pct']:.4f}", t["code"], f"{(t['gmr'] - 1) * 100:.4f}")
                 for vdd, m, t in zip(supplies, model, transistor)]
    axis.axhline(0, color="0.5", linewidth=0.5)
    save(fig, axis, ROOT / "docs" / "gmr_supply.png", gaps("supply", missing))
    write_csv(folder / "gmr_supply.csv", ["corner", "vdd_v", "model_code", "model_gmr_err_pct", "code", "gmr_err_pct"], rows)


def noise(folder, found, missing=()):
    rows = []
    fig, axis = figure("iout1 current noise density (estimate from .noise; clocked parts off)", "frequency (Hz)",
                       "A / sqrt(Hz)")
    for corner, color in CORNERS.items():
        if (corner, 20000.0) not in found:
            continue
        params, raw = found[(corner, 20000.0)]
        spectrum = raw["noise_sim"]["spectrum"]
        if len(spectrum) < 10 or not all(math.isfinite(f) and math.isfinite(s) and s > 0 for f, s in spectrum):
            raise SystemExit(f"records: the {corner} noise spectrum is garbled")
        frequencies = [f for f, _ in spectrum]
        model = [math.sqrt(annex_gm.output_noise(params["noise"], params["temp_c"], f)) for f in frequencies]
        axis.loglog(frequencies, [s for _, s in spectrum], "-", color=color, linewidth=1.2,
                    label=f"{corner} .noise, transistors, code {raw['transistor']['code']}")
        axis.loglog(frequencies, model, "--", color=color, linewidth=1, label=f"{corner} model (hand equation)")
        rows += [(corner, f"{f:.6g}", f"{s:.6g}", f"{m:.6g}") for (f, s), m in zip(spectrum, model)]
    save(fig, axis, ROOT / "docs" / "noise.png", gaps("rext", [pair for pair in missing if pair[1] == 20000.0]))
    write_csv(folder / "noise.csv", ["corner", "frequency_hz", "noise_sim_a_rthz", "noise_model_a_rthz"], rows)


def summary(folder, sweeps):
    rows = []
    for sweep, found in sweeps.items():
        for (corner, value), (params, raw) in sorted(found.items()):
            model = annex_gm.calibration(params)
            t = raw["transistor"]
            rows.append((sweep, corner, params["temp_c"], params["vdd"], params["r_ext"], model["code"], t["code"],
                         f"{model['gmr_err_pct']:.4f}", f"{(t['gmr'] - 1) * 100:.4f}",
                         f"{abs(model['gmr_err_pct'] - (t['gmr'] - 1) * 100):.4f}",
                         f"{raw['noise_sim']['spot_1k']:.4g}", f"{raw['noise_sim']['spot_1m']:.4g}", f"{raw['noise_sim']['rms']:.4g}"))
    write_csv(folder / "summary.csv", ["sweep", "corner", "temp_c", "vdd_v", "r_ext_ohm", "model_code", "code",
                                       "model_gmr_err_pct", "gmr_err_pct", "delta_pp", "noise_1k_a_rthz",
                                       "noise_1m_a_rthz", "noise_rms_a"], rows)


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: records.py FOLDER (make model-records)")
    folder = Path(sys.argv[1])
    try:
        read = {sweep: runs(folder, sweep) for sweep in SWEEPS}
        sweeps = {sweep: found for sweep, (found, _) in read.items()}
        missing = {sweep: lacking for sweep, (_, lacking) in read.items()}
        gmr_rext(folder, sweeps["rext"], missing["rext"])
        gmr_temp(folder, sweeps["temp"], missing["temp"])
        gmr_temp_hi(folder, sweeps["temp"], missing["temp"])
        gmr_supply(folder, sweeps["supply"], missing["supply"])
        noise(folder, sweeps["rext"], missing["rext"])
        summary(folder, sweeps)
    except (annex_gm.ParameterError, annex_gm.ModelError) as error:
        raise SystemExit(f"records: {error}")
    if lacking := "; ".join(gaps(sweep, pairs) for sweep, pairs in missing.items() if pairs):
        raise SystemExit(f"records: the figures leave out what the sweeps lack: {lacking}")


if __name__ == "__main__":
    main()

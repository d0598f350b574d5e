# ------------------------------------------------------------------
# curves.py  the datasheet's typical curves from recorded runs
# ------------------------------------------------------------------
"""make curves runs it in three steps (the plots need matplotlib, the first step does not):

  python3 docs/curves.py calibration-run RUN RAW
      copies the calibrate bench's deck from the sign-off run folder RUN, saves the waveforms of
      the calibration, writes them to the raw file RAW, runs ngspice on the copy and writes the
      run's keys beside RAW (RAW with .run in place of .raw)
  PYTHON docs/curves.py calibration RAW PNG
  PYTHON docs/curves.py iout-supply FOLDER PNG
      FOLDER is the spec folder of 'signoff sim benches/records.toml iout_supply'
  python3 docs/curves.py range-run RUN
      after 'signoff sim signoff/annex_gm.toml range ... --out RUN': writes the run's keys (corners,
      core view, commit, command) to RUN/range.run
  PYTHON docs/curves.py range RUN PNG
      both outputs through the range changes at each corner of RUN, from the range bench's wrdata
      files and printed figures

Each plot names its run (command, corner, commit) and whether the core was extracted.
"""
import importlib
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import calibrate  # noqa: E402
import iout_supply  # noqa: E402
from benchlib import figures, measures, ngspice, whole  # noqa: E402

range_bench = importlib.import_module("range")  # benches/range.py; its name would hide the builtin

SIZE = (6.0, 4.0)  # inches at 100 dpi: 600 x 400 px
DPI = 100
GENERATOR = "docs/curves.py"
CALIBRATE = "signoff sim signoff/annex_gm.toml calibrate --corner tt --samples 0"

# the FSM's code outputs, MSB first: trial (replica string), code (main string and pins)
TRIAL = [f"v(xdut.ftrial{bit})" for bit in range(4, -1, -1)]
MAIN = [f"v(xdut.fcode{bit})" for bit in range(4, -1, -1)]
# waveforms of one calibration: the resets as the logic receives them, the FSM's outputs, both currents
WRITTEN = ["v(vdd)", "v(vbench)", "v(done)", "v(xdut.porn_i)", "v(xdut.vok_i)", "i(viout1)", "i(viout2)",
           "v(xdut.cmp_clk)", "v(xdut.flegson)", "v(xdut.cmpo)", *TRIAL, *MAIN]


class CurveError(Exception):
    """A run, deck or raw file that can't give the curve."""


# ---- the calibration's deck copy ----

def copy_deck(text, raw_path):
    """The calibrate deck with WRITTEN saved and written to raw_path as ASCII after the transient."""
    lines = text.split("\n")
    saves = [index for index, line in enumerate(lines) if line.startswith(".save ")]
    trans = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    if len(saves) != 1 or len(trans) != 1:
        raise CurveError(f"the deck holds {len(saves)} .save and {len(trans)} tran lines, not one each")
    saved = lines[saves[0]].split()[1:]
    lines[saves[0]] = ".save " + " ".join([*saved, *(vector for vector in WRITTEN if vector not in saved)])
    lines[trans[0] + 1:trans[0] + 1] = ["set filetype=ascii", f"write {raw_path} {' '.join(WRITTEN)}"]
    return "\n".join(lines)


def write_keys(path, meta, keys=iout_supply.KEYS):
    if missing := [key for key in keys if key not in meta]:
        raise CurveError(f"no {', '.join(missing)} for {path}")
    Path(path).write_text("".join(f"# {key} = {meta[key]}\n" for key in keys))


def read_keys(path, keys=iout_supply.KEYS):
    try:
        lines = [line for line in Path(path).read_text().split("\n") if line.strip()]
    except OSError as error:
        raise CurveError(f"{path}: {error.strerror}") from None
    meta = {}
    for line in lines:
        key, equals, value = line.removeprefix("# ").partition(" = ")
        if not line.startswith("# ") or not equals or not value:
            raise CurveError(f"{path}: '{line}' is no '# key = value' line")
        meta[key] = value
    if missing := [key for key in keys if key not in meta]:
        raise CurveError(f"{path}: no {', '.join(missing)}")
    return meta


def calibration_run(run, raw_path):
    """Copy the deck of RUN (a folder of 'signoff sim ... calibrate --corner tt'), run it, write the keys."""
    run, raw_path = Path(run).resolve(), Path(raw_path).resolve()
    folder = run / "spec" / "calibrate" / "tt"
    deck, cells, init = folder / "calibrate.sp", folder / "cells.spice", run / "spice" / ".spiceinit"
    for path in (deck, cells, init):
        if not path.is_file():
            raise CurveError(f"{path} is missing: run '{CALIBRATE} --out {run}' first")
    raw_path.parent.mkdir(parents=True, exist_ok=True)
    copy = raw_path.with_suffix(".sp")
    copy.write_text(copy_deck(deck.read_text(), raw_path))
    raw_path.unlink(missing_ok=True)
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(init.parent), OPENBLAS_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", copy.name], cwd=copy.parent, env=environment, capture_output=True,
                          text=True)
    log = done.stdout + done.stderr
    copy.with_suffix(".log").write_text(log)
    if done.returncode != 0 or ngspice.FATAL.search(log) or not raw_path.is_file():
        raise CurveError(f"ngspice failed on {copy}: {ngspice.tail(log)}")
    found = figures.calibration(ngspice.values(log, whole.RAW), whole.RAMP_END, calibrate.T_STOP)
    meta = {"corner": "tt", "code": found["code"], "core": iout_supply.core_view(cells.read_text()),
            "commit": iout_supply.commit(), "command": f"{CALIBRATE}, its deck rerun with the waveforms saved"}
    write_keys(raw_path.with_suffix(".run"), meta)
    print(f"code = {found['code']}")
    print(f"done_us = {found['done_us']:.6g}")
    print(f"iout1_ua = {found['iout1_ua']:.6g}")


# ---- the range bench's run ----

RANGE = "signoff sim signoff/annex_gm.toml range --samples 0"
RANGE_KEYS = ("corners", "core", "commit", "command")
RANGE_FIGURES = ("done_us", "code", "settle_iout1_fall_us", "settle_iout1_rise_us", "settle_iout2_fall_us",
                 "settle_iout2_rise_us", "iout1_low_ua", "iout1_high_ua", "iout2_low_ua", "iout2_high_ua")
SAME_OUTPUTS = 1e-3    # iout2 drawn as iout1 only within 0.1 % of it


def range_folders(run):
    """{corner: folder} of the range bench's runs under RUN, each with what the plot reads."""
    folders = {path.name: path for path in sorted((Path(run) / "spec" / "range").glob("*")) if path.is_dir()}
    if not folders:
        raise CurveError(f"{run} holds no spec/range/CORNER: run '{RANGE} --corner ... --out {run}' first")
    for corner, folder in folders.items():
        for name in ("range_iout1.txt", "range_iout2.txt", "command.log", "cells.spice"):
            if not (folder / name).is_file():
                raise CurveError(f"{folder / name} is missing: the {corner} run did not finish")
    return folders


def range_run(run):
    """The keys of RUN, a folder of 'signoff sim ... range', written to RUN/range.run."""
    folders = range_folders(run)
    views = {iout_supply.core_view((folder / "cells.spice").read_text()) for folder in folders.values()}
    if len(views) != 1:
        raise CurveError(f"the corners of {run} differ in the core's view: {sorted(views)}")
    meta = {"corners": ",".join(folders), "core": views.pop(), "commit": iout_supply.commit(), "command": RANGE}
    write_keys(Path(run) / "range.run", meta, RANGE_KEYS)
    print(f"range runs: {meta['corners']}, core {meta['core']}, commit {meta['commit']}")


def read_figures(path, names):
    """The figures a bench printed ('name = value' lines; notes and other lines pass), each named one a number."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CurveError(f"{path}: {error.strerror}") from None
    printed = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    if missing := [name for name in names if name not in printed]:
        raise CurveError(f"{path} prints no {', '.join(missing)}")
    found = {}
    for name in names:
        try:
            found[name] = float(printed[name])
        except ValueError:
            raise CurveError(f"{path}: {name} = {printed[name]} is no number") from None
        if math.isnan(found[name]):
            raise CurveError(f"{path}: {name} is not a number")
    return found


def same_outputs(time, first, second, start, tolerance=SAME_OUTPUTS):
    """The largest |second / first - 1| from start on, on one time grid; beyond tolerance, or with an output
    that carries no current there, it fails."""
    if not (len(time) == len(first) == len(second)) or len(time) < 2:
        raise CurveError(f"{len(time)} times for {len(first)} and {len(second)} values")
    after = [(a, b) for moment, a, b in zip(time, first, second) if moment >= start]
    if not after:
        raise CurveError(f"no sample after {start:g} s")
    if not all(math.isfinite(value) for pair in after for value in pair):
        raise CurveError("a sample is not finite")
    if min(min(a, b) for a, b in after) <= 0:
        raise CurveError(f"an output carries no current after {start:g} s")
    worst = max(abs(b / a - 1) for a, b in after)
    if worst > tolerance:
        raise CurveError(f"the outputs differ by {worst * 100:.3f} % after {start:g} s, more than "
                         f"{tolerance * 100:g} %: draw both")
    return worst


def read_range(run):
    """The run's keys and {corner: (time, iout1, iout2, figures)}; times in s, currents in A."""
    meta = read_keys(Path(run) / "range.run", RANGE_KEYS)
    folders = range_folders(run)
    if meta["corners"].split(",") != list(folders):
        raise CurveError(f"{run} holds the corners {','.join(folders)}, its keys name {meta['corners']}")
    found = {}
    for corner, folder in folders.items():
        if iout_supply.core_view((folder / "cells.spice").read_text()) != meta["core"]:
            raise CurveError(f"the {corner} run's core is not {meta['core']}")
        try:
            time, first = measures.read_columns(folder / "range_iout1.txt")
            time2, second = measures.read_columns(folder / "range_iout2.txt")
        except measures.MeasureError as error:
            raise CurveError(str(error)) from None
        if time2 != time:
            raise CurveError(f"the {corner} run wrote iout1 and iout2 on different time points")
        if time[-1] < range_bench.T_END * (1 - 1e-6):
            raise CurveError(f"the {corner} run ends at {time[-1]:g} s, before {range_bench.T_END:g} s")
        same_outputs(time, first, second, whole.RAMP_END)
        found[corner] = (time, first, second, read_figures(folder / "command.log", RANGE_FIGURES))
    return meta, found


# ---- reading what the runs wrote ----

def read_raw(path):
    """The vectors of an ASCII ngspice raw file of real values, by name; anything else fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CurveError(f"{path}: {error.strerror}") from None
    head, marker, body = text.partition("\nValues:\n")
    fields = dict(re.findall(r"^(No\. Variables|No\. Points|Flags):\s*(.+)$", head, re.M))
    if not marker or fields.get("Flags", "").strip() != "real" or "No. Variables" not in fields:
        raise CurveError(f"{path} is no ASCII raw file of real values")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise CurveError(f"{path}: no count of variables or points") from None
    names = re.findall(r"^\t(\d+)\t(\S+)\t\S+$", head.partition("\nVariables:\n")[2], re.M)
    if [int(index) for index, _ in names] != list(range(count)):
        raise CurveError(f"{path}: {len(names)} variables listed, not {count}")
    tokens = body.split()
    if len(tokens) != points * (count + 1):
        raise CurveError(f"{path}: {len(tokens)} numbers for {points} points of {count} variables")
    try:
        numbers = [float(token) for token in tokens]
    except ValueError:
        raise CurveError(f"{path}: a value that is no number") from None
    rows = [numbers[index * (count + 1):(index + 1) * (count + 1)] for index in range(points)]
    if [row[0] for row in rows] != list(range(points)) or not all(map(math.isfinite, numbers)):
        raise CurveError(f"{path}: the points are out of order or not finite")
    return {name.lower(): [row[index + 1] for row in rows] for index, (_, name) in enumerate(names)}


def vector(raw, name):
    """A vector by its deck name: v(node) is written as node, i(source) as source#branch."""
    name = name.lower()
    for written in (name, name[2:-1] if name.startswith("v(") else None,
                    name[2:-1] + "#branch" if name.startswith("i(") else None):
        if written in raw:
            return raw[written]
    raise CurveError(f"the raw file holds no {name}")


def code_trace(raw, bits, threshold):
    """The code that the bit vectors (MSB first) spell at each point, each bit against threshold."""
    if len(bits) != 5:
        raise CurveError(f"{len(bits)} bits, not 5")
    levels = [vector(raw, bit) for bit in bits]
    values = []
    for point in zip(*levels):
        values.append(sum(1 << (4 - index) for index, level in enumerate(point) if level > threshold))
    return values


def last_rise(time, values, level):
    """The time of the last upward crossing of level, interpolated; a trace that ends below level, or
    never lies below it, fails."""
    if len(time) != len(values) or len(time) < 2:
        raise CurveError(f"{len(time)} times for {len(values)} values")
    if values[-1] <= level:
        raise CurveError(f"the trace ends at {values[-1]:.3g}, below {level:.3g}")
    for index in range(len(values) - 1, 0, -1):
        if values[index - 1] <= level < values[index]:
            t0, t1, v0, v1 = time[index - 1], time[index], values[index - 1], values[index]
            return t0 + (level - v0) / (v1 - v0) * (t1 - t0)
    raise CurveError(f"the trace never lies below {level:.3g}")


def read_iout_supply(folder):
    """{corner: (keys, columns)} from the CSV of each corner's run of the iout_supply bench."""
    paths = sorted(Path(folder).glob(f"iout_supply/*/{iout_supply.CSV_NAME}"))
    if not paths:
        raise CurveError(f"{folder} holds no iout_supply/CORNER/{iout_supply.CSV_NAME}")
    found = {}
    for path in paths:
        meta, columns = iout_supply.read_csv(path)
        if meta["corner"] != path.parent.name:
            raise CurveError(f"{path} names corner {meta['corner']}")
        found[meta["corner"]] = (meta, columns)
    return found


def one_run(metas):
    """The commit, command and core view shared by every run of a plot; runs that differ fail."""
    shared = {(meta["commit"], meta["command"], meta["core"]) for meta in metas}
    if len(shared) != 1:
        raise CurveError(f"the runs differ in commit, command or core view: {sorted(shared)}")
    return dict(zip(("commit", "command", "core"), shared.pop()))


def capital(text):
    return text[:1].upper() + text[1:]


def view_words(core):
    return {"extracted": "core extracted (Magic, capacitance), other blocks schematic",
            "schematic": "every block schematic"}[core]


# ---- plots ----

def figure(rows):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 7, "axes.titlesize": 7, "axes.labelsize": 7, "legend.fontsize": 6,
                         "xtick.labelsize": 6, "ytick.labelsize": 6, "lines.linewidth": 0.9})
    return plt, plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)


def save(plt, fig, png, footer):
    fig.text(0.01, 0.005, footer, fontsize=5.5, va="bottom", ha="left", color="0.25")
    fig.savefig(png, dpi=DPI, metadata={"Software": GENERATOR})
    plt.close(fig)


def plot_calibration(raw_path, png):
    raw_path = Path(raw_path)
    raw, meta = read_raw(raw_path), read_keys(raw_path.with_suffix(".run"))
    time = [value * 1e6 for value in vector(raw, "time")]
    rail = vector(raw, "v(vbench)")[-1]
    plt, (fig, axes) = figure(4)
    axes = axes[:, 0]
    supply, ok, vok = vector(raw, "v(vdd)"), vector(raw, "v(xdut.porn_i)"), vector(raw, "v(xdut.vok_i)")
    # the logic leaves reset once both receivers are high; levels against half the bench rail
    release = last_rise(time, [min(a, b) for a, b in zip(ok, vok)], rail / 2)
    done = last_rise(time, vector(raw, "v(done)"), rail / 2)
    axes[0].plot(time, supply, color="k", label="vdd")
    axes[0].plot(time, ok, color="tab:blue", label="okb at the logic")
    axes[0].plot(time, vok, color="tab:orange", linestyle="--", label="vokb at the logic")
    axes[0].set_ylabel("V")
    axes[0].set_ylim(-0.15, 1.45)
    axes[0].legend(loc="lower right", ncol=3, frameon=False)
    # hi rises once the low range's figures are read, and the high range's are read after it
    high = (calibrate.T_STOP + whole.HIGH_AFTER) * 1e6
    for moment, words, side in ((release, "release", 1), (done, "done", 1), (high, "hi rises", -1)):
        for axis in axes:
            axis.axvline(moment, color="0.5", linestyle=":", linewidth=0.8)
        axes[0].text(moment + side * 0.4, 1.3, f"{words} {moment:.1f} us", fontsize=6, va="center",
                     ha="left" if side > 0 else "right")
    digital = [("legs on", "v(xdut.flegson)"), ("cmp clock", "v(xdut.cmp_clk)"), ("cmp out", "v(xdut.cmpo)"),
               ("done", "v(done)")]
    for level, (label, name) in enumerate(digital):
        axes[1].plot(time, [1.5 * (len(digital) - 1 - level) + value / rail for value in vector(raw, name)],
                     color="k")
    axes[1].set_yticks([1.5 * (len(digital) - 1 - level) + 0.5 for level in range(len(digital))])
    axes[1].set_yticklabels([label for label, _ in digital])
    axes[1].tick_params(axis="y", length=0)
    threshold = rail / 2
    axes[2].step(time, code_trace(raw, TRIAL, threshold), where="post", color="tab:orange", label="trial code")
    axes[2].step(time, code_trace(raw, MAIN, threshold), where="post", color="k", linestyle="--",
                 label="main code")
    axes[2].set_ylim(-1, 32)
    axes[2].set_yticks([0, 8, 16, 24, 31])
    axes[2].set_ylabel("code")
    axes[2].legend(loc="lower right", ncol=2, frameon=False)
    for out, style in ((1, "-"), (2, ":")):
        axes[3].plot(time, [value * 1e6 for value in vector(raw, f"i(viout{out})")], linestyle=style,
                     label=f"iout{out}")
    axes[3].set_ylabel("uA")
    axes[3].set_xlabel("time (us), supply ramp 0 to 1.2 V in 10 us, en tied high, clk 1 MHz, hi low until its rise")
    axes[3].legend(loc="lower right", ncol=2, frameon=False)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    axes[-1].set_xlim(0, time[-1])
    axes[0].set_title(f"One calibration at {meta['corner']} (27 C, 1.2 V), R_ext 20 kOhm: code {meta['code']}")
    fig.tight_layout(rect=(0, 0.04, 1, 1), h_pad=0.3)
    save(plt, fig, png, f"Run: {meta['command']}, commit {meta['commit']}.\n"
                        f"{capital(view_words(meta['core']))}. Plot: {GENERATOR}.")


COLOURS = {"tt": "k", "ss_cold": "tab:blue", "ff_hot": "tab:red"}


def corner_order(runs):
    """The sign-off's corners first, in their usual order, then any other corner of the runs."""
    return [name for name in COLOURS if name in runs] + [name for name in runs if name not in COLOURS]


def plot_iout_supply(folder, png):
    runs = read_iout_supply(folder)
    run = one_run(meta for meta, _ in runs.values())
    plt, (fig, axes) = figure(1)
    axis = axes[0, 0]
    words = {"tt": "tt, 27 C", "ss_cold": "ss, -40 C, passives wcs", "ff_hot": "ff, 85 C, passives bcs"}
    order = corner_order(runs)
    for corner in order:
        meta, columns = runs[corner]
        colour = COLOURS.get(corner, "0.5")
        axis.plot(columns["vdd_v"], columns["iout1_ua"], color=colour,
                  label=f"{words.get(corner, corner)}, code {meta['code']}")
        axis.plot(columns["vdd_v"], columns["iout2_ua"], color=colour, linestyle="none", marker="o", markersize=2)
    axis.set_xlabel("supply (V)")
    axis.set_ylabel("output current (uA), into the radio load")
    axis.set_xlim(1.08, 1.32)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="center left", bbox_to_anchor=(0.0, 0.7), frameon=False)
    axis.set_title("Both outputs over the supply at each corner's calibrated code: iout1 lines, iout2 dots")
    fig.tight_layout(rect=(0, 0.08, 1, 1))
    codes = ("codes given to the bench" if "--at code" in run["command"] else
             "codes of the calibrate bench in the CI run of commit 80ded9d")
    save(plt, fig, png, f"Run: {run['command']} --corner {','.join(order)}, commit {run['commit']}, DC sweeps.\n"
                        f"{capital(view_words(run['core']))}; {codes}. Plot: {GENERATOR}.")


def plot_range(run, png):
    meta, runs = read_range(run)
    plt, (fig, axes) = figure(1)
    axis = axes[0, 0]
    words = {"tt": "tt (27 C, 1.2 V)", "ss_cold": "ss_cold (-40 C, 1.08 V)", "ff_hot": "ff_hot (85 C, 1.32 V)"}
    order = corner_order(runs)
    for corner in order:
        time, first, _, found = runs[corner]
        colour = COLOURS.get(corner, "0.5")
        settle = max(found["settle_iout1_fall_us"], found["settle_iout2_fall_us"]), \
            max(found["settle_iout1_rise_us"], found["settle_iout2_rise_us"])
        axis.plot([moment * 1e6 for moment in time], [value * 1e6 for value in first], color=colour,
                  label=f"{words.get(corner, corner)}, code {found['code']:.0f}: {found['iout1_low_ua']:.2f} / "
                        f"{found['iout1_high_ua']:.1f} uA, {settle[0]:.1f} / {settle[1]:.1f} us")
        done = (whole.RAMP_END + found["done_us"] * 1e-6) * 1e6
        axis.plot([done], [found["iout1_high_ua"]], color=colour, marker="v", markersize=4, linestyle="none")
    top = max(found["iout1_high_ua"] for *_, found in runs.values())
    for moment, words_at in ((range_bench.T_FALL, "hi falls"), (range_bench.T_RISE, "hi rises")):
        axis.axvline(moment * 1e6, color="0.5", linestyle=":", linewidth=0.8)
        axis.text(moment * 1e6 + 0.5, top * 1.12, f"{words_at}, {moment * 1e6:g} us", fontsize=6, va="center")
    axis.set_xlim(0, range_bench.T_END * 1e6)
    axis.set_ylim(0, top * 1.2)
    axis.set_xlabel("time (us): supply ramp 0 to 10 us, en and hi tied high, the high range from done (triangles)")
    axis.set_ylabel("iout1 (uA), into the radio load")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper left", frameon=False)
    axis.set_title(f"Both outputs through the range changes: iout1 drawn, iout2 within {SAME_OUTPUTS * 100:g} % of it "
                   "(checked)\nlegend: outputs in the low / high range, settling to 2 % after hi falls / rises")
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    save(plt, fig, png, f"Run: {meta['command']} --corner {','.join(order)}, commit {meta['commit']}.\n"
                        f"{capital(view_words(meta['core']))}. Plot: {GENERATOR}.")


def main(argv):
    steps = {"calibration-run": calibration_run, "calibration": plot_calibration, "iout-supply": plot_iout_supply,
             "range-run": range_run, "range": plot_range}
    arguments = {"range-run": 1}
    if argv[:1] == [] or argv[0] not in steps or len(argv) != 1 + arguments.get(argv[0], 2):
        raise SystemExit(__doc__)
    try:
        steps[argv[0]](*argv[1:])
    except (CurveError, iout_supply.measures.MeasureError, figures.FigureError, ngspice.SimulationError) as error:
        raise SystemExit(f"curves.py {argv[0]}: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])

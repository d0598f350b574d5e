# ------------------------------------------------------------------
# breakdown.py  mismatch spread of calibration, block by block
# ------------------------------------------------------------------
"""python3 benches/breakdown.py [--samples 30] [--jobs 3] [--corner tt] [--reuse] [VARIANT ...]

The whole-circuit calibration of the mismatch run, repeated with mismatch left on one group of
devices at a time and switched off (mm_ok=0) on every other kit device of the cells.
"""
import argparse
import fnmatch
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build/breakdown"
CONFIG = "signoff/annex_gm.toml"
FIGURES = ("code", "gmr_err_pct", "trim_abs_err_pct")

# kit devices that carry a mismatch draw
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rhigh", "rsil",
               "cap_cmim", "cap_rfcmim"}
KIT_CELL = re.compile(r"sg13g2_\w+$", re.I)

# what each variant leaves on: cell -> instance patterns; CELLS stands for every kit standard cell
CELLS = "@cells"
VARIANTS = {
    "cmp":        {"cmp": ["*"]},
    "cmp_latch":  {"cmp": ["xlp*", "xln*"]},
    "cmp_pair":   {"cmp": ["xinp*", "xinn*"]},
    "cmp_inputs": {"cmp": ["xrf*", "xsw*", "xcf*"]},
    "cmp_cells":  {"cmp": [CELLS]},
    "legs":       {"legs": ["*"]},
    "core":       {"bmult": ["*"], "startup": ["*"], "trim_array": ["*"]},
    "rest":       {"omirror": ["*"], "bias_ok": ["*"], "dio": ["*"]},
}


class BreakdownError(Exception):
    """A netlist, a variant or a run that gives no figure."""


# ---- netlist rewrite ----

def _words(line):
    """Tokens of a device line without its comment; 'x = 1' becomes 'x=1'."""
    body = re.split(r"\s[$;]", line)[0]
    return re.sub(r"\s*=\s*", "=", body).split()


def _logical(text):
    """Physical lines joined with their '+' continuations, as lists of physical lines."""
    groups = []
    for line in text.split("\n"):
        if line.lstrip().startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def _instance(group):
    """(name, nodes, model, parameters) of an X line, or None."""
    words = _words(" ".join(line.lstrip().lstrip("+") if n else line for n, line in enumerate(group)))
    if not words or words[0][0].lower() != "x":
        return None
    plain = [word for word in words[1:] if "=" not in word]
    if not plain:
        raise BreakdownError(f"an instance with no model: {group[0].strip()}")
    return words[0], plain[:-1], plain[-1], [word for word in words[1:] if "=" in word]


def cells(text):
    """{name (lower case): [logical line groups]} of every .subckt, first definition only."""
    found, current, body = {}, None, []
    for group in _logical(text):
        head = group[0].strip().lower()
        if head.startswith(".subckt"):
            if current is not None:
                raise BreakdownError(f".subckt {current} has no .ends")
            parts = head.split()
            if len(parts) < 2:
                raise BreakdownError("a .subckt with no name")
            current, body = parts[1], [group]
        elif head.startswith(".ends"):
            if current is None:
                raise BreakdownError(".ends with no .subckt")
            body.append(group)
            found.setdefault(current, body)
            current = None
        elif current is not None:
            body.append(group)
    if current is not None:
        raise BreakdownError(f".subckt {current} has no .ends")
    return found


def _off(group, instance):
    """The device with mm_ok=0, and after it a grounded copy that takes the same draws.

    ngspice draws nothing for a device with mm_ok=0, so every later device would get another
    device's draw; the copy keeps the sequence of draws the same as with mismatch on."""
    name, nodes, model, parameters = instance
    kept = [word for word in parameters if not word.lower().startswith("mm_ok=")]
    device = f"{name} {' '.join(nodes)} {model} {' '.join(kept)} mm_ok=0".rstrip()
    draws = f"{name}_draws {' '.join('0' for _ in nodes)} {model} {' '.join(kept)}".rstrip()
    return [[device], [draws]]


def _matches(name, patterns, is_cell):
    return any((pattern == CELLS and is_cell) or fnmatch.fnmatch(name.lower(), pattern.lower()) for pattern in patterns)


def switch_off(text, keep):
    """The netlist with mismatch off on every kit device of its cells but those that keep names.

    keep maps a cell to instance patterns (CELLS: its kit standard cells). A kit standard cell
    that loses its mismatch is instantiated as a copy NAME_mm0 with every device off, since the
    kit's definition is shared by every block."""
    defined = cells(text)
    own = {name for name in defined if not KIT_CELL.match(name)}
    if unknown := sorted(set(name.lower() for name in keep) - own):
        raise BreakdownError(f"no cell {', '.join(unknown)} in the netlist")
    used = {name.lower(): [False] * len(patterns) for name, patterns in keep.items()}
    patterns_of = {name.lower(): patterns for name, patterns in keep.items()}
    copies, out, current = [], [], None
    for group in _logical(text):
        head = group[0].strip().lower()
        if head.startswith(".subckt"):
            current = head.split()[1]
        elif head.startswith(".ends"):
            current = None
        instance = _instance(group) if current in own else None
        if instance is None:
            out.append(group)
            continue
        model = instance[2].lower()
        is_cell = bool(KIT_CELL.match(model)) and model in defined
        if model not in KIT_DEVICES and not is_cell:
            out.append(group)
            continue
        patterns = patterns_of.get(current, [])
        for index, pattern in enumerate(patterns):
            if _matches(instance[0], [pattern], is_cell):
                used[current][index] = True
        if _matches(instance[0], patterns, is_cell):
            out.append(group)
        elif is_cell:
            if model not in copies:
                copies.append(model)
            name, nodes, _, parameters = instance
            out.append([f"{name} {' '.join(nodes)} {model}_mm0 {' '.join(parameters)}".rstrip()])
        else:
            out.extend(_off(group, instance))
    for cell, hits in used.items():
        if missing := [pattern for pattern, hit in zip(patterns_of[cell], hits) if not hit]:
            raise BreakdownError(f"{', '.join(missing)} match no device of {cell}")
    lines = ["\n".join(group) for group in out]
    for model in copies:
        lines += ["", f"* {model} with its mismatch off"] + _cell_off(defined[model], model)
    return "\n".join(lines)


def _cell_off(body, model):
    lines = []
    for group in body:
        head = group[0].strip()
        if head.lower().startswith(".subckt"):
            words = head.split()
            lines.append(" ".join([words[0], f"{model}_mm0", *words[2:]]))
            lines.extend(group[1:])
            continue
        instance = _instance(group)
        if instance and instance[2].lower() in KIT_DEVICES:
            lines.extend("\n".join(part) for part in _off(group, instance))
        elif instance:
            raise BreakdownError(f"{model} holds {instance[2]}, which is no kit device")
        else:
            lines.append("\n".join(group))
    return lines


# ---- figures ----

def figures(log):
    """code, gmr_err_pct and trim_abs_err_pct as the calibrate bench printed them."""
    found = {}
    for line in log.split("\n"):
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match and match[1] in FIGURES:
            try:
                value = float(match[2])
            except ValueError:
                raise BreakdownError(f"{match[1]} = {match[2]} is no number") from None
            if not math.isfinite(value) or match[1] in found:
                raise BreakdownError(f"{match[1]} is {match[2]} or printed twice")
            found[match[1]] = value
    if missing := [name for name in FIGURES if name not in found]:
        raise BreakdownError(f"the run printed no {', '.join(missing)}")
    return found


def statistics(values):
    """mean, sigma (n - 1), least and largest of a list of figures."""
    if len(values) < 2:
        raise BreakdownError(f"{len(values)} samples give no sigma")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return {"mean": mean, "sigma": sigma, "min": min(values), "max": max(values)}


def table(results):
    """Rows of the printed table, one per variant: {variant: [figures of each sample]}."""
    rows = [f"{'variant':<12} {'code mean':>9} {'sigma':>6} {'range':>7}   {'gmr_err_pct mean':>16} {'sigma':>6}"
            f"   {'trim_abs_err_pct mean':>21} {'sigma':>6}"]
    for variant, samples in results.items():
        code, gmr, trim = (statistics([sample[name] for sample in samples]) for name in FIGURES)
        rows.append(f"{variant:<12} {code['mean']:>9.2f} {code['sigma']:>6.2f} {code['min']:>3.0f}-{code['max']:<3.0f}"
                    f"   {gmr['mean']:>16.3f} {gmr['sigma']:>6.3f}   {trim['mean']:>21.3f} {trim['sigma']:>6.3f}")
    return rows


# ---- runs ----

def signoff_samples(corner, samples, jobs, reuse=False):
    """The mismatch run itself, through signoff: its header and cells of each sample.

    With reuse, the samples of the last run are taken again, so more variants can follow."""
    folder = OUT / "signoff"
    if reuse:
        return folder / "spice", sample_runs(folder, corner, samples, ": run without --reuse first")
    command = ["signoff", "sim", CONFIG, "calibrate", "--corner", corner, "--samples", str(samples), "-j", str(jobs),
               "--out", str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / "signoff.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BreakdownError(f"{' '.join(command)} exit {done.returncode}: {done.stderr.strip()[-400:]}")
    return folder / "spice", sample_runs(folder, corner, samples)


def sample_runs(folder, corner, samples, hint=""):
    """The run folders of the mismatch samples, each with its header, cells and log."""
    runs = [folder / f"spec/calibrate/{corner}_sample_{sample}" for sample in range(1, samples + 1)]
    for run in runs:
        for name in ("header.spice", "cells.spice", "command.log"):
            if not (run / name).is_file():
                raise BreakdownError(f"{run / name} is missing{hint}")
    return runs


def calibrate(run, netlist, folder, spice_init):
    """The calibrate bench on one sample's header with another netlist."""
    folder.mkdir(parents=True, exist_ok=True)
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    env.update(SIGNOFF_HEADER=str(run / "header.spice"), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder),
               SPICE_USERINIT_DIR=str(spice_init))
    done = subprocess.run([sys.executable, "benches/calibrate.py"], cwd=ROOT, env=env, capture_output=True, text=True)
    (folder / "command.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BreakdownError(f"calibrate in {folder} exit {done.returncode}: {done.stderr.strip()[-400:]}")
    return figures(done.stdout)


def keep_of(name, text):
    """What variant name leaves on in this netlist. The drawn core is extracted as one cell,
    core, in place of bmult, startup and trim_array."""
    keep = VARIANTS[name]
    if name == "core" and "bmult" not in {cell.lower() for cell in cells(text)}:
        return {"core": ["*"]}
    return keep


def variant_runs(name, runs, spice_init, pool):
    jobs = []
    for number, run in enumerate(runs, 1):
        folder = OUT / name / f"sample_{number}"
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / "cells.spice"
        text = (run / "cells.spice").read_text()
        netlist.write_text(switch_off(text, keep_of(name, text)))
        jobs.append(pool.submit(calibrate, run, netlist, folder, spice_init))
    return [job.result() for job in jobs]


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[1])
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--reuse", action="store_true", help="take the signoff samples of the last run")
    parser.add_argument("variants", nargs="*", default=list(VARIANTS))
    options = parser.parse_args()
    if unknown := [name for name in options.variants if name not in VARIANTS]:
        raise SystemExit(f"no variant {', '.join(unknown)}; the variants are {', '.join(VARIANTS)}")
    OUT.mkdir(parents=True, exist_ok=True)

    spice_init, runs = signoff_samples(options.corner, options.samples, options.jobs, options.reuse)
    results = {"all": [figures((run / "command.log").read_text()) for run in runs]}
    with ThreadPoolExecutor(options.jobs) as pool:
        # the first sample again with its netlist unchanged must give signoff's figures
        if not options.reuse:
            again = calibrate(runs[0], runs[0] / "cells.spice", OUT / "all_again", spice_init)
            if again != results["all"][0]:
                raise BreakdownError(f"sample 1 run again gives {again}, signoff's run {results['all'][0]}")
        for name in options.variants:
            results[name] = variant_runs(name, runs, spice_init, pool)
            print("\n".join(table({name: results[name]})[1:]), flush=True)

    rows = table(results)
    print(f"\nmismatch on one group at a time, {options.samples} samples at {options.corner} (seeds as signoff's)")
    print("\n".join(rows))
    with open(OUT / f"breakdown_{'_'.join(options.variants) or 'all'}.csv", "w") as csv:
        csv.write("variant,sample," + ",".join(FIGURES) + "\n")
        for name, samples in results.items():
            for number, sample in enumerate(samples, 1):
                csv.write(f"{name},{number}," + ",".join(f"{sample[figure]:g}" for figure in FIGURES) + "\n")


if __name__ == "__main__":
    try:
        main()
    except BreakdownError as error:
        raise SystemExit(f"breakdown: {error}")

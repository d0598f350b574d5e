# ------------------------------------------------------------------
# merge_fingers.py  one device for each multi-finger transistor
# ------------------------------------------------------------------
"""python3 layout/merge_fingers.py EXTRACTED.spice OUT.spice

Magic writes every finger of a kit MOS generator as a device of its own: the drawn core's
extraction holds 262 MOS devices where the schematic holds about 40, and each one costs a
PSP evaluation at every iteration of every whole-circuit run. This script joins the
fingers that are in parallel (the same gate, bulk, model and length, the same pair of
source and drain nets in either order, and the same finger width) into one device with
the summed width, ng fingers and the summed junction areas and perimeters, which the kit's
model takes as given when they are not zero. Every other line (capacitors, resistors, other
devices) is copied unchanged, so the parasitic capacitance is Magic's.

The kit's mismatch scales with 1 / sqrt(W L) of the device, so one device of the summed
width draws the sigma of its fingers' mean.
"""
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)$")
NEEDED = ("w", "l", "ad", "as", "pd", "ps")


class MergeError(Exception):
    """A netlist that this script can't read."""


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"'{text}' is no number with a unit prefix")
    return float(match[1]) * SCALE[match[2]]


def logical_lines(text):
    """The netlist's lines with '+' continuations joined."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+"):
            if not lines:
                raise MergeError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line):
    """(name, d, g, s, b, model, params) of a MOS line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or fields[0][0] not in "Xx" or fields[5] not in MOS_MODELS:
        return None
    params = {}
    for field in fields[6:]:
        key, equals, text = field.partition("=")
        if not equals or not text:
            raise MergeError(f"'{field}' in '{line}' is no key=value")
        params[key.lower()] = text
    if missing := [key for key in NEEDED if key not in params]:
        raise MergeError(f"'{line}' gives no {', '.join(missing)}")
    if "m" in params and value(params["m"]) != 1:
        raise MergeError(f"'{line}' has m={params['m']}: only single devices are merged")
    return fields[0], *fields[1:6], params


def merge_group(devices):
    """One line for devices in parallel, oriented as the first; the others' areas follow their own drain."""
    name, drain, gate, source, bulk, model, first = devices[0]
    width = fingers = 0
    sums = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    for _, d, _, s, _, _, params in devices:
        width += value(params["w"])
        fingers += int(value(params.get("ng", "1")))
        same = d == drain
        sums["ad"] += value(params["ad" if same else "as"])
        sums["as"] += value(params["as" if same else "ad"])
        sums["pd"] += value(params["pd" if same else "ps"])
        sums["ps"] += value(params["ps" if same else "pd"])
    extra = "".join(f" {key}={text}" for key, text in first.items() if key not in (*NEEDED, "ng"))
    return (f"{name} {drain} {gate} {source} {bulk} {model} ad={sums['ad']:.6g} pd={sums['pd']:.6g} "
            f"as={sums['as']:.6g} ps={sums['ps']:.6g} w={width:.6g} l={first['l']} ng={fingers}{extra}")


def merge(text):
    """(merged netlist text, MOS devices before, after)."""
    out, body, inside = [], [], False
    before = after = 0
    for line in logical_lines(text):
        lower = line.lower()
        if lower.startswith(".subckt"):
            if inside:
                raise MergeError("a .subckt inside a .subckt")
            inside, body = True, []
            out.append(line)
        elif lower.startswith(".ends"):
            if not inside:
                raise MergeError(".ends with no .subckt")
            groups, others = {}, []
            for item in body:
                device = parse_mos(item)
                if device is None:
                    others.append(item)
                    continue
                _, d, g, s, b, model, params = device
                per_finger = value(params["w"]) / value(params.get("ng", "1"))
                key = (frozenset((d, s)), g, b, model, value(params["l"]), round(per_finger * 1e9))
                groups.setdefault(key, []).append(device)
            before += sum(len(devices) for devices in groups.values())
            after += len(groups)
            out += [merge_group(devices) for devices in groups.values()]
            out += others
            out.append(line)
            inside = False
        elif inside:
            body.append(line)
        else:
            out.append(line)
    if inside:
        raise MergeError("a .subckt with no .ends")
    if before == 0:
        raise MergeError("the netlist holds no MOS device of the kit")
    return "\n".join(out) + "\n", before, after


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__.split("\n")[0])
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        text, before, after = merge(source.read_text())
    except (OSError, MergeError) as error:
        raise SystemExit(f"merge_fingers: {source}: {error}") from None
    header = f"* Generated by layout/merge_fingers.py from {source.name}: {before} MOS fingers as {after} devices\n"
    target.write_text(header + text)
    print(f"{before} MOS devices as {after}")


if __name__ == "__main__":
    main()

# ------------------------------------------------------------------
# headroom.py  least Vds - Vds,sat over the bias devices
# ------------------------------------------------------------------
"""Codes 0 and 31 in each range, outputs into the radio's bias inputs, at the corner's supply. The
legs are on in the low range, where a search runs, and off in the high range, where none does:
their devices carry no current there and are left out.

The bias devices are found by their nets: the core's mirror and its cascodes, Mn1, Mn2 (the high range's
units too, off in the low range) and Mn2's cascode, and
every device of the legs and the output mirror whose gate sits on a bias net (pg, pc, pgl, g1), but
the lower half of a self-cascode, which works in triode by design.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from benchlib import blocks, measures, netfind, ngspice, whole  # noqa: E402

T_SETTLED = 30e-6
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"


def bias_devices(text):
    """(instance path in the deck, model) of every device that must stay saturated."""
    mn1, mn2 = whole.core_devices(text)
    found = [(f"xcore.{unit}", NMOS) for unit in (*mn1, *mn2)]
    found += [(f"xcore.{path}", PMOS) for path in netfind.some(text, "core", PMOS, g="pg", s="vdd")]
    # the mirror's cascodes on pc, and Mn2's cascode (drain on pg)
    found += [(f"xcore.{path}", PMOS) for path in netfind.find(text, "core", PMOS, g="pc")]
    found += [(f"xcore.{path}", NMOS) for path in netfind.find(text, "core", NMOS, d="pg")]
    for cell, instance in (("legs", "xlegs"), ("omirror", "xomirror")):
        for model in (NMOS, PMOS):
            every = netfind.terminals(text, cell, model)
            triode = self_cascode_lower(every)
            for gate in ("pg", "pc", "pgl", "g1"):
                found += [(f"{instance}.{path}", model) for path, nets in every.items()
                          if nets["g"] == gate and path not in triode]
    return list(dict.fromkeys(found))


def self_cascode_lower(devices):
    """Devices in series with a diode-connected device on the same gate: a self-cascode's
    lower half, which sets a voltage in triode. Drain and source may be written either way."""
    lower = set()
    for path, nets in devices.items():
        channel = {nets["d"], nets["s"]}
        for other, upper in devices.items():
            upper_channel = {upper["d"], upper["s"]}
            if (other != path and upper["g"] == nets["g"] and len(channel & upper_channel) == 1
                    and upper["g"] in upper_channel and nets["g"] not in channel):
                lower.add(path)
    return lower


def main():
    header, netlist, folder = whole.signoff_files()
    devices = bias_devices(netlist.read_text())
    for high in (False, True):
        results = []
        judged = [(path, model) for path, model in devices if not (high and path.startswith("xlegs."))]
        for code in (0, 31):
            names, analysis, saved = [], [f"tran 50n {T_SETTLED + 1e-6:g} 0 200n"], []
            for index, (path, model) in enumerate(judged):
                for quantity in ("vds", "vdss"):
                    vector = whole.op_vector(path.split(".", 1)[0], path.split(".", 1)[1], model, quantity)
                    saved.append(vector)
                    names.append(f"raw_{quantity}{index}")
                    analysis += ngspice.measure(f"{quantity}{index}", f"find {vector} at={T_SETTLED:g}")
            supply = "vramp vsrc 0 pwl(0 0 10u {vdd})"
            label = "high" if high else "low"
            text = blocks.deck(f"headroom: bias devices at code {code}, legs {'off' if high else 'on'}, {label} range",
                               header, netlist, supply, analysis, code=code, legs_on=not high, saved=saved, high=high)
            raw = ngspice.values(ngspice.run(text, folder, f"headroom{code}{'_hi' if high else ''}"), names)
            results += [(f"{path} (code {code}, {label} range)", raw[f"raw_vds{index}"], raw[f"raw_vdss{index}"])
                        for index, (path, _) in enumerate(judged)]
        margin, device = measures.headroom_mv(results)
        tail = "_hi" if high else ""
        print(f"note: the least margin in the {'high' if high else 'low'} range is at {device}")
        print(f"margin{tail}_mv = {margin:.6g}")
    print(f"devices = {len(devices)}")


if __name__ == "__main__":
    main()

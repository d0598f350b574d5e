# ------------------------------------------------------------------
# model.py  the model's parameters, its prediction and the transistors'
# ------------------------------------------------------------------
"""Everything the model (model/annex_gm.py) needs, simulated at the corner, and the transistors' answer.

1. op: both strings at each of the 32 codes, legs on: Mn1 and Mn2 (I, gm, gmb, found by their
   nets), R_main, R_rep, the legs' ratio I_ext / I_rep and gain I_rep / I_core; then the 32 codes
   again in the high range: R_main,hi and Mn1's gm there.
2. trip: the comparator alone through its input networks, fed as in a search at code 16
   (currents into R_rep and into R_ext with the pin's 10 pF); one evaluation a run, bisection.
3. search: core, legs and comparator at a fixed supply, no FSM: for bit 4..0 the replica
   string takes the trial code, one clock through a kit buffer, outp keeps or clears the bit;
   then the main string at the code found, legs off, and an op: gm(Mn1) x R_ext; and one more op
   in the high range: gm(Mn1) x R_ext / 2.
4. noise: core and omirror into the radio loads at that code, legs off, no clock, without KLU
   (KLU breaks .noise); iout1 through a 0 V ammeter into a 1 Ohm current-controlled source.
5. units: each device of the hand equation as a lone unit at its own bias, for its flicker.

The model is fitted at code 16 in the low range and checked at every code in both ranges; its
calibration is compared with the transistors' search in both ranges. The noise is the low
range's. Parameters and results go to model_params.json in the run folder.
R_ext comes from 'signoff sim ... --at rext=OHM' (default 20 kOhm).
"""
import json
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import annex_gm  # noqa: E402
from benchlib import blocks, measures, netfind, ngspice, noise, whole  # noqa: E402

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
CODES = range(32)
FIT_CODE = annex_gm.POWER_UP_CODE
TRIP_SPAN = 5e-3       # bisection of the trip point over +-5 mV about zero input
TRIP_STEPS = 8         # to 40 uV; finer steps meet metastable decisions
PIN_CAP = 10e-12
REPLICA_CAP = 0.25e-12
# one evaluation: the clock rises at 0.5 us, outp is read at 1.1 us. A 2 ns largest step: with
# the extracted core, longer steps met 'timestep too small' at the first clock edge in one of
# nine searches (tt, R_ext 16 kOhm), and 2 ns passed there
EVALUATION = "tran 5n 1.2u 0 2n"
OP_NAMES = ("ids1", "gm1", "gmb1", "ids2", "gm2", "gmb2", "vr", "vrep", "irep", "iext")
HIGH_NAMES = ("ids1", "gm1", "gmb1", "ids2", "gm2", "gmb2", "vr")


def parameter(name, default):
    text = os.environ.get(f"SIGNOFF_{name.upper()}", "")
    return float(text) if text else default


def bits(code):
    return [(bit, (code >> bit) & 1) for bit in range(4, -1, -1)]


RANGE_DRIVE = ["* the range from a source through two kit inverters, as dio drives hs and hsb",
               "vrange range 0 0", "xirange hsb range vdd 0 sg13g2_inv_1", "xihs hs hsb vdd 0 sg13g2_inv_1"]


def drivers(main, replica, vdd, legs_on=True):
    """Both strings' gates from kit inverters on vdd, each fed by a code source; on_b likewise."""
    lines = ["* strings' gates: NOT code from kit inverters, as dio drives them; legs' enable the same way",
             f"vlegs legs_on 0 {vdd if legs_on else 0:g}", "xinvlegs on_b legs_on vdd 0 sg13g2_inv_1"]
    for (bit, main_bit), (_, replica_bit) in zip(bits(main), bits(replica)):
        lines += [f"vcm{bit} cm{bit} 0 {vdd * main_bit:g}", f"xinvm{bit} cbm{bit} cm{bit} vdd 0 sg13g2_inv_1",
                  f"vcr{bit} cr{bit} 0 {vdd * replica_bit:g}", f"xinvr{bit} cbr{bit} cr{bit} vdd 0 sg13g2_inv_1"]
    return lines


def with_rext(text, r_ext):
    """The blocks deck's 20 kOhm external resistor set to r_ext."""
    lines = text.split("\n")
    found = [index for index, line in enumerate(lines) if line.split()[:1] == ["rext"]]
    if len(found) != 1 or not lines[found[0]].endswith(" 20k"):
        raise SystemExit("the blocks deck has no single 20k rext line")
    lines[found[0]] = lines[found[0]][: -len("20k")] + f"{r_ext:g}"
    return "\n".join(lines)


def for_noise(text):
    """A blocks deck without KLU (it breaks .noise) and without its .save line (.noise saves its own)."""
    lines = text.split("\n")
    solver = [index for index, line in enumerate(lines) if line.strip() == ".option klu"]
    saves = [index for index, line in enumerate(lines) if line.startswith(".save ")]
    if len(solver) != 1 or len(saves) != 1:
        raise SystemExit("the blocks deck has no single KLU option and .save line")
    return "\n".join(line for index, line in enumerate(lines) if index not in (*solver, *saves))


# ------------------------------------------------------------------
# the devices, by their nets
# ------------------------------------------------------------------

def mirror(text):
    """Mp1 and Mp2, {path: parameters} each: the units on pg whose drains feed g1 and pg through the
    mirror's cascodes on pc (pg also straight, as a plain diode)."""
    on_pg = netfind.parameters(text, "core", PMOS, g="pg", s="vdd")
    drains = netfind.terminals(text, "core", PMOS, g="pg", s="vdd")
    cascodes = netfind.terminals(text, "core", PMOS, g="pc").values()

    def feeding(node):
        inner = {nets["s"] if nets["d"] == node else nets["d"] for nets in cascodes if node in (nets["d"], nets["s"])}
        return {path: on_pg[path] for path, nets in drains.items()
                if (nets["s"] if nets["d"] == "vdd" else nets["d"]) in inner | ({node} - {"g1"})}

    mp1, mp2 = feeding("g1"), feeding("pg")
    if not mp1 or len(mp1) != len(mp2):
        raise SystemExit(f"the core's PMOS mirror has {len(mp1)} units of Mp1 and {len(mp2)} of Mp2")
    return mp1, mp2


def devices(text):
    """{name: (instance, {path: parameters})} of every device of the hand equation."""
    mp1, mp2 = mirror(text)
    cascodes = netfind.terminals(text, "omirror", PMOS, d="iout1")
    inner = {net for nets in cascodes.values() for net in (nets["d"], nets["s"]) if net != "iout1"}
    if len(inner) != 1:
        raise SystemExit(f"iout1's cascodes sit on {sorted(inner)}, not one mirror node")
    out = netfind.parameters(text, "omirror", PMOS, g="pg", d=inner.pop(), s="vdd")
    return {
        "mn1": ("xcore", netfind.parameters(text, "core", NMOS, d="g1", g="g1", s="vss")),
        "mn2": ("xcore", netfind.parameters(text, "core", NMOS, g="g2", s="rtop")),  # the low range's units
        "mp1": ("xcore", mp1),
        "mp2": ("xcore", mp2),
        "out": ("xomirror", out),
    }


def sums(name, instance, paths, model, quantities):
    """Control lines that sum op values over a device's units and print them as raw_NAME_Q."""
    lines, vectors = [], []
    for quantity in quantities:
        line, used = whole.op_sum(f"{name}_{quantity}", instance, paths, model, quantity)
        lines += [line, f'echo "raw_{name}_{quantity} = $&{name}_{quantity}"']
        vectors += used
    return lines, vectors


# ------------------------------------------------------------------
# 1. op at every code
# ------------------------------------------------------------------

def op_analysis(text, vdd):
    mn1, mn2 = whole.core_devices(text)
    lines, vectors = [], ["v(rtop)", "v(rrep)", "i(vrep)", "i(vext)"]
    for code in CODES:
        lines += [f"alter vcm{bit} dc = {vdd * value:g}" for bit, value in bits(code)]
        lines += [f"alter vcr{bit} dc = {vdd * value:g}" for bit, value in bits(code)]
        lines.append("op")
        for device, paths in (("1", mn1), ("2", mn2)):
            for quantity in ("ids", "gm", "gmb"):
                line, used = whole.op_sum(f"{quantity}{device}", "xcore", paths, NMOS, quantity)
                lines += [line, f'echo "raw_{quantity}{device}_{code} = $&{quantity}{device}"']
                vectors += used
        for name, vector in (("vr", "v(rtop)"), ("vrep", "v(rrep)"), ("irep", "i(vrep)"), ("iext", "i(vext)")):
            lines += [f"let {name} = {vector}", f'echo "raw_{name}_{code} = $&{name}"']
    lines.append(f"alter vrange dc = {vdd:g}")
    for code in CODES:
        lines += [f"alter vcm{bit} dc = {vdd * value:g}" for bit, value in bits(code)]
        lines.append("op")
        for device, paths in (("1", mn1), ("2", mn2)):
            for quantity in ("ids", "gm", "gmb"):
                line, _ = whole.op_sum(f"{quantity}{device}", "xcore", paths, NMOS, quantity)
                lines += [line, f'echo "raw_{quantity}{device}_{code}_hi = $&{quantity}{device}"']
        lines += ["let vr = v(rtop)", f'echo "raw_vr_{code}_hi = $&vr"']
    return lines, sorted(set(vectors))


def run_op(header, netlist, folder, text, vdd, r_ext):
    analysis, saved = op_analysis(text, vdd)
    deck = blocks.deck("model: op of core and legs at every code, both strings alike, legs on, both ranges", header,
                       netlist, "vsupply vsrc 0 {vdd}", analysis, drive=drivers(FIT_CODE, FIT_CODE, vdd),
                       range_drive=RANGE_DRIVE, extra=["* ammeter in R_ext's return", "vext rext_return 0 0"],
                       rext_return="rext_return", saved=saved)
    raw = ngspice.values(ngspice.run(with_rext(deck, r_ext), folder, "model_op"),
                         [f"raw_{name}_{code}" for code in CODES for name in OP_NAMES]
                         + [f"raw_{name}_{code}_hi" for code in CODES for name in HIGH_NAMES])
    table = [{name: raw[f"raw_{name}_{code}"] for name in OP_NAMES} for code in CODES]
    high = [{name: raw[f"raw_{name}_{code}_hi"] for name in HIGH_NAMES} for code in CODES]
    for code, row in enumerate(table):
        if min(row["ids1"], row["ids2"], row["irep"], row["iext"], high[code]["ids1"], high[code]["ids2"]) <= 0:
            raise SystemExit(f"code {code}: the core or a leg carries no current: {row}, high range {high[code]}")
    return table, high


# ------------------------------------------------------------------
# 2. the comparator's trip point
# ------------------------------------------------------------------

def trip_control():
    """Bisection of the pin's return step. Each run opens a new plot, so what the bisection keeps
    lives in control variables; each run's measure has a name of its own, so a measure that
    fails leaves no old value behind (a later line then stops on the missing vector)."""
    lines = ["op", "let vd0 = v(inp) - v(inn)", "set vd0 = $&vd0", "let half = v(vdd) / 2", "set half = $&half",
             'echo "raw_vd0 = $vd0"', "* both ends first: outp high below the span, low above it"]
    for end, sign in (("low", "-"), ("high", "+")):
        lines += [f"let edge = $vd0 {sign} {TRIP_SPAN:g}", f"set {end} = $&edge", "alter vstep dc = $&edge", EVALUATION,
                  f"meas tran out_{end} find v(outp) at=1.1u", f'echo "raw_out_{end} = $&out_{end}"']
    for step in range(TRIP_STEPS):
        lines += ["let middle = ($low + $high) / 2", "set middle = $&middle", "alter vstep dc = $middle", EVALUATION,
                  f"meas tran out_step{step} find v(outp) at=1.1u",
                  f"if out_step{step} > $half", "  set low = $middle", "else", "  set high = $middle", "end"]
    lines += ["let trip = $vd0 - ($low + $high) / 2", 'echo "raw_trip_v = $&trip"']
    return lines


def run_trip(header, netlist, folder, row, r_main_rep, r_ext):
    """Trip point of V_rep - V_ext in volts: outp = 1 above it. The pin's return is stepped."""
    lines = [
        "* model: comparator trip point through its input networks, one evaluation a run",
        f'.include "{header}"', ".option klu", f'.include "{netlist}"', whole.kit_cells(), "",
        "* supply through its source resistance", "vsupply vsrc 0 {vdd}", "rsupply vsrc vdd 2", "",
        "* replica string at code 16 fed by its leg, the pin fed by the other leg",
        f"irep 0 inp dc {row['irep']:.6g}", f"rrep inp 0 {r_main_rep:.6g}", f"crep inp 0 {REPLICA_CAP:g}",
        f"iext 0 inn dc {row['iext']:.6g}", f"rext inn step {r_ext:g}", f"cpin inn 0 {PIN_CAP:g}",
        "vstep step 0 dc 0", "",
        "* 1 MHz clock from a kit buffer, first rising edge at 0.5 us",
        "vclkin clkin 0 pulse(0 {vdd} 0.5u 1n 1n 0.5u 1u)", "xclkbuf clk clkin vdd 0 sg13g2_buf_1",
        "xcmp vdd 0 clk inp inn outp cmp", "xoutload fsm_in outp vdd 0 sg13g2_buf_1", "",
        ".save v(vdd) v(inp) v(inn) v(outp)", ".control",
        *trip_control(), ".endc", ".end", ""]
    raw = ngspice.values(ngspice.run("\n".join(lines), folder, "model_trip"),
                         ["raw_vd0", "raw_out_low", "raw_out_high", "raw_trip_v"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    if not (raw["raw_out_low"] > 0.7 * vdd and raw["raw_out_high"] < 0.3 * vdd):
        raise SystemExit(f"the trip point lies outside +-{TRIP_SPAN * 1e3:g} mV (outp {raw['raw_out_low']:.3g} V "
                         f"below, {raw['raw_out_high']:.3g} V above)")
    return raw["raw_trip_v"]


# ------------------------------------------------------------------
# 3. the transistors' search
# ------------------------------------------------------------------

def search_analysis(text, vdd):
    """The SAR in control lines; its bits live in control variables, as each run opens a new plot."""
    mn1, mn2 = whole.core_devices(text)
    lines = ["op", "let half = v(vdd) / 2", "set half = $&half"]
    for bit in range(4, -1, -1):
        lines += [f"* bit {bit}: trial on the replica string, one evaluation",
                  f"alter vcr{bit} dc = {vdd:g}", EVALUATION,
                  f"meas tran out{bit} find v(outp) at=1.1u", f'echo "raw_out{bit} = $&out{bit}"',
                  f"if out{bit} > $half", f"  alter vcr{bit} dc = 0", f"  set b{bit} = 0", "else",
                  f"  set b{bit} = 1", "end"]
    lines += ["* the main string at the code found, legs off"]
    for bit in range(4, -1, -1):
        lines += [f"let level = $b{bit} * {vdd:g}", f"alter vcm{bit} dc = $&level"]
    lines += ["alter vlegs dc = 0", "op", "let code = 16 * $b4 + 8 * $b3 + 4 * $b2 + 2 * $b1 + $b0",
              'echo "raw_code = $&code"']
    vectors = []
    for name, paths, quantities in (("mn1", mn1, ("ids", "gm")), ("mn2", mn2, ("ids",))):
        more, used = sums(name, "xcore", paths, NMOS, quantities)
        lines += more
        vectors += used
    lines += ["let final_vr = v(rtop)", 'echo "raw_final_vr = $&final_vr"']
    lines += ["* the high range at the code found", f"alter vrange dc = {vdd:g}", "op"]
    for name, paths, quantities in (("mn1hi", mn1, ("ids", "gm")), ("mn2hi", mn2, ("ids",))):
        lines += sums(name, "xcore", paths, NMOS, quantities)[0]
    lines += ["let final_vr_hi = v(rtop)", 'echo "raw_final_vr_hi = $&final_vr_hi"']
    return lines, vectors


def run_search(header, netlist, folder, text, vdd, r_ext, table):
    analysis, vectors = search_analysis(text, vdd)
    extra = ["", "* 1 MHz clock from a kit buffer, first rising edge at 0.5 us",
             "vclkin clkin 0 pulse(0 {vdd} 0.5u 1n 1n 0.5u 1u)", "xclkbuf clk clkin vdd 0 sg13g2_buf_1",
             "", "* comparator on the replica string and the pin, into the FSM's receiver",
             "xcmp vdd 0 clk rrep rext outp cmp", "xoutload fsm_in outp vdd 0 sg13g2_buf_1"]
    deck = blocks.deck("model: search of core, legs and comparator, no FSM, main string at code 16", header, netlist,
                       "vsupply vsrc 0 {vdd}", analysis, extra=extra, drive=drivers(FIT_CODE, 0, vdd),
                       range_drive=RANGE_DRIVE, saved=["v(outp)", "v(rtop)", *vectors])
    names = ["raw_code", "raw_mn1_ids", "raw_mn1_gm", "raw_mn2_ids", "raw_final_vr", *(f"raw_out{bit}" for bit in range(5)),
             "raw_mn1hi_ids", "raw_mn1hi_gm", "raw_mn2hi_ids", "raw_final_vr_hi"]
    raw = ngspice.values(ngspice.run(with_rext(deck, r_ext), folder, "model_search"), names)
    for bit in range(5):
        level = raw[f"raw_out{bit}"]
        if 0.3 * vdd < level < 0.7 * vdd:
            raise SystemExit(f"outp reads {level:.3g} V at bit {bit}: no decision")
    code = round(raw["raw_code"])
    # the legs move no node of the core, so the final op must meet the op table at that code
    if abs(raw["raw_mn1_ids"] / table[code]["ids1"] - 1) > 0.01:
        raise SystemExit(f"the final op at code {code} is not the core's: I(Mn1) {raw['raw_mn1_ids']:.4g} A, "
                         f"{table[code]['ids1']:.4g} A in the op at every code")
    low = {"code": code, "gm1": raw["raw_mn1_gm"], "ids1": raw["raw_mn1_ids"], "ids2": raw["raw_mn2_ids"],
           "v_r": raw["raw_final_vr"], "gmr": raw["raw_mn1_gm"] * r_ext, "r_trim": raw["raw_final_vr"] / raw["raw_mn2_ids"]}
    high = {"gm1": raw["raw_mn1hi_gm"], "gmr": raw["raw_mn1hi_gm"] * r_ext / 2,
            "r_trim": raw["raw_final_vr_hi"] / raw["raw_mn2hi_ids"]}
    return low, high


# ------------------------------------------------------------------
# 4. .noise of iout1 and 5. the units
# ------------------------------------------------------------------

def gates_on_pg(text):
    """(instance, model, path) of every MOS whose gate sits on pg: the core's mirror, omirror and bias_ok."""
    found = []
    for instance, cell in (("xcore", "core"), ("xomirror", "omirror"), ("xbias_ok", "bias_ok")):
        for model in (NMOS, PMOS):
            found += [(instance, model, path) for path in netfind.find(text, cell, model, g="pg")]
    return found


def noise_analysis(found, text):
    lines = ["op"]
    on_pg = gates_on_pg(text)
    lines += ["let c_pg = " + " + ".join(whole.op_vector(instance, path, model, "cgg") for instance, model, path in on_pg),
              'echo "raw_c_pg = $&c_pg"']
    for name, (instance, units) in found.items():
        model = NMOS if name.startswith("mn") else PMOS
        more, _ = sums(name, instance, list(units), model, ("ids", "gm", "gmb"))
        lines += more
        first = next(iter(units))
        for quantity in ("vgs", "vds", "vsb"):
            lines += [f"let {name}_{quantity} = {whole.op_vector(instance, first, model, quantity)}",
                      f'echo "raw_{name}_{quantity} = $&{name}_{quantity}"']
    lines += ['let r_string = v(rtop) / mn2_ids', 'echo "raw_r_string = $&r_string"',
              "noise v(nout) vsupply dec 10 1k 10meg 1",
              "setplot noise1",
              "let f_1k = frequency[0]", "let f_1m = frequency[30]",
              "let spot_1k = onoise_spectrum[0]", "let spot_1m = onoise_spectrum[30]",
              *(f'echo "raw_{name} = $&{name}"' for name in ("f_1k", "f_1m", "spot_1k", "spot_1m")),
              "setplot noise2", "print all",
              "noise v(nout) vsupply dec 10 100 100meg",
              "setplot noise3", "wrdata noise_spectrum.txt onoise_spectrum"]
    return lines


def run_noise(header, netlist, folder, text, code, r_ext, found):
    deck = blocks.deck(f"model: .noise of iout1, code {code}, legs off, no clock", header, netlist,
                       "vsupply vsrc 0 dc {vdd} ac 1", noise_analysis(found, text), code=code,
                       extra=["* iout1 as a voltage: 1 V per A of the radio load's ammeter", "hout nout 0 viout1 1"])
    log = ngspice.run(for_noise(with_rext(deck, r_ext)), folder, "model_noise")
    names = ["raw_f_1k", "raw_f_1m", "raw_spot_1k", "raw_spot_1m", "raw_r_string", "raw_c_pg"]
    names += [f"raw_{name}_{quantity}" for name in found for quantity in ("ids", "gm", "gmb", "vgs", "vds", "vsb")]
    raw = ngspice.values(log, names)
    if abs(raw["raw_f_1k"] / 1e3 - 1) > 1e-6 or abs(raw["raw_f_1m"] / 1e6 - 1) > 1e-6:
        raise SystemExit(f"the noise run's points are {raw['raw_f_1k']:g} and {raw['raw_f_1m']:g} Hz, not 1 kHz and 1 MHz")
    total, sources = noise.contributions(log)
    try:
        frequencies, spectrum = measures.read_columns(folder / "noise_spectrum.txt")
    except measures.MeasureError as error:
        raise SystemExit(f"noise spectrum: {error}")
    return raw, total, sources, list(zip(frequencies, spectrum))


FIXTURE_POINTS = (0, 1, 6)   # 1 Hz, 10 Hz and the 1 MHz floor of a 'dec 1 1 1meg' run


def fixtures(found, raw, string_current, text):
    """Deck lines and control of each unit at its bias, and of the two rppd units at the string's current.

    A MOS unit copies its device's netlist line, its source on 0 V and its other terminals on
    sources at the device's op values, its drain current through a 0 V ammeter. An rppd unit
    takes the string's current from a current source, so its noise shows as voltage.
    """
    lines, control, names = [], ["op"], []
    outputs = []
    for name, (_, units) in found.items():
        polarity = 1 if name.startswith("mn") else -1
        model = NMOS if polarity > 0 else PMOS
        values = " ".join(f"{key}={value}" for key, value in next(iter(units.values())).items())
        vgs, vds, vsb = (abs(raw[f"raw_{name}_{quantity}"]) for quantity in ("vgs", "vds", "vsb"))
        lines += [f"* {name}: one unit at its bias",
                  f"vd_{name} d_{name} 0 dc {polarity * vds:.6g} ac 1", f"va_{name} d_{name} dd_{name} 0",
                  f"vg_{name} g_{name} 0 {polarity * vgs:.6g}", f"vb_{name} b_{name} 0 {-polarity * vsb:.6g}",
                  f"xu_{name} dd_{name} g_{name} 0 b_{name} {model} {values}", f"h_{name} n_{name} 0 va_{name} 1", ""]
        control += [f"let ids_{name} = i(va_{name})", f'echo "raw_fix_{name}_ids = $&ids_{name}"']
        names.append(f"raw_fix_{name}_ids")
        outputs.append((name, f"v(n_{name})", f"vd_{name}"))
    for unit, (w, l) in string_units(text).items():
        lines += [f"* {unit} rppd unit of the trim string at its current",
                  f"ir_{unit} 0 r_{unit} dc {string_current:.6g} ac 1", f"xr_{unit} r_{unit} 0 0 rppd w={w} l={l}", ""]
        outputs.append((unit, f"v(r_{unit})", f"ir_{unit}"))
    for index, (name, output, source) in enumerate(outputs):
        # each noise run makes two plots, its spectra first
        control += [f"noise {output} {source} dec 1 1 1meg", f"setplot noise{2 * index + 1}",
                    *(line for point in FIXTURE_POINTS for line in (f"let s{point} = onoise_spectrum[{point}]",
                                                                   f'echo "raw_fix_{name}_s{point} = $&s{point}"'))]
        names += [f"raw_fix_{name}_s{point}" for point in FIXTURE_POINTS]
    return lines, control, names


def string_units(text):
    """{'base': (w, l), 'lsb': (w, l)} of the trim array's rppd units: the longest and the shortest."""
    sizes = {(values["w"], values["l"]) for _, _, child, values in _all(netfind.parse(text), "core") if child == "rppd"}
    if len(sizes) != 2:
        raise SystemExit(f"the core's rppd comes in {len(sizes)} sizes, not a base and an LSB unit: {sorted(sizes)}")
    ordered = sorted(sizes, key=lambda size: _metres(size[1]))
    return {"lsb": ordered[0], "base": ordered[1]}


def _metres(text):
    scale = {"u": 1e-6, "n": 1e-9, "m": 1e-3, "p": 1e-12}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def run_fixtures(header, folder, found, raw, string_current, text):
    lines, control, names = fixtures(found, raw, string_current, text)
    deck = "\n".join(["* model: lone units at the devices' biases, for their flicker", f'.include "{header}"', "",
                      *lines, ".control", *control, ".endc", ".end", ""])
    values = ngspice.values(ngspice.run(deck, folder, "model_units"), names)
    flicker = {}
    for name, (_, units) in found.items():
        unit_current = raw[f"raw_{name}_ids"] / len(units)
        if abs(abs(values[f"raw_fix_{name}_ids"]) / unit_current - 1) > 0.02:
            raise SystemExit(f"the lone {name} unit carries {abs(values[f'raw_fix_{name}_ids']):.4g} A, "
                             f"its units in the core {unit_current:.4g} A: the bias was not copied")
    for name in [*found, "base", "lsb"]:
        s = [values[f"raw_fix_{name}_s{point}"] ** 2 for point in FIXTURE_POINTS]
        flicker[name] = noise.flicker_fit(s[0], s[1], s[2])
    return flicker


def string_counts(text, code, strings):
    """Units of the main string that carry its current at code: its base units, one head unit and
    code LSB units (cells/trim_array.sp); a shorted segment carries next to nothing. strings: how
    many strings share the base units (main, replica, and the high range's copy). A unit with both
    ends on one net is a dummy of the drawn array and counts in no string."""
    cells = netfind.parse(text)
    units = string_units(text)
    base = sum(1 for _, nets, child, values in _all(cells, "core")
               if child == "rppd" and (values["w"], values["l"]) == units["base"] and nets[0] != nets[1])
    if base % strings:
        raise SystemExit(f"{base} base units in the core, not {strings} strings' worth")
    return {"base": base // strings, "lsb": 1 + code}


def _all(cells, name, depth=0):
    """Every element under a cell, through its subcircuits."""
    if depth > 20:
        raise SystemExit(f"{name} nests too deep")
    for element in cells[name][1]:
        if element[2] in cells:
            yield from _all(cells, element[2], depth + 1)
        else:
            yield element


# ------------------------------------------------------------------
# the run
# ------------------------------------------------------------------

def main():
    header, netlist, folder = whole.signoff_files()
    text = netlist.read_text()
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    r_ext = parameter("rext", 20e3)
    _, mn2 = whole.core_devices(text)
    # units counted by fingers: the drawn core's extraction may join a device's fingers into one
    low_units = netfind.units(text, "core", NMOS, g="g2", s="rtop")
    mn1_units = netfind.units(text, "core", NMOS, d="g1", g="g1", s="vss")
    on_rtop = netfind.parameters(text, "core", NMOS, s="rtop")
    mn2_units = [unit for path in mn2 for unit in netfind.finger_units(on_rtop[path], path)]
    if len(set(mn1_units) | set(mn2_units) | set(low_units)) != 1:
        raise SystemExit("Mn1 and Mn2 are not built from one unit: K is no ratio of unit counts")
    k, k_hi = len(low_units) / len(mn1_units), len(mn2_units) / len(mn1_units)

    table, high = run_op(header, netlist, folder, text, vdd, r_ext)
    r_main_hi = [row["vr"] / row["ids2"] for row in high]
    r_main = [row["vr"] / row["ids2"] for row in table]
    r_rep = [row["vrep"] / row["irep"] for row in table]
    fit_row = table[FIT_CODE]
    trip = run_trip(header, netlist, folder, fit_row, r_rep[FIT_CODE], r_ext)
    transistors, transistors_hi = run_search(header, netlist, folder, text, vdd, r_ext, table)
    found = devices(text)
    raw, total, sources, spectrum = run_noise(header, netlist, folder, text, transistors["code"], r_ext, found)
    flicker = run_fixtures(header, folder, found, raw, raw["raw_mn2_ids"], text)
    counts = string_counts(text, transistors["code"], 3 if k_hi != k else 2)

    params = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""), "temp_c": temp, "vdd": vdd, "r_ext": r_ext, "k": k,
        "fit_code": FIT_CODE, "r_main": r_main, "r_rep": r_rep,
        "op": [{"ids1": row["ids1"], "gm1": row["gm1"], "gmb1": row["gmb1"], "ids2": row["ids2"], "gm2": row["gm2"],
                "gmb2": row["gmb2"], "v_r": row["vr"]} for row in table],
        "legs_gain": fit_row["irep"] / fit_row["ids1"], "legs_ratio": fit_row["iext"] / fit_row["irep"], "trip_v": trip,
        "noise": {
            "c_pg": raw["raw_c_pg"],
            "devices": {name: {"gm": raw[f"raw_{name}_gm"], "gmb": raw[f"raw_{name}_gmb"], "ids": raw[f"raw_{name}_ids"],
                               "units": len(units), "flicker": flicker[name]} for name, (_, units) in found.items()},
            "string": {"r": raw["raw_r_string"],
                       "units": [{"count": counts[unit], "flicker": flicker[unit]} for unit in ("base", "lsb")]},
        },
        "transistor": transistors,
        "high": {"k": k_hi, "r_main": r_main_hi,
                 "op": {**{name: high[FIT_CODE][name] for name in ("ids1", "gm1", "gmb1", "ids2", "gm2", "gmb2")},
                        "v_r": high[FIT_CODE]["vr"]}},
        "transistor_hi": transistors_hi,
        "check_hi": [{"gm1": row["gm1"], "ids1": row["ids1"]} for row in high],
        "noise_sim": {"spot_1k": raw["raw_spot_1k"], "spot_1m": raw["raw_spot_1m"], "rms": total,
                      "rppd_pct": noise.share_pct(total, sources, r"n\.xcore\..*\.nr1_"), "spectrum": spectrum},
    }
    (folder / "model_params.json").write_text(json.dumps(params, indent=1))
    model = annex_gm.load(folder / "model_params.json")
    report(model, params, transistors, trip, r_ext)


def report(model, params, transistors, trip, r_ext):
    core = annex_gm.fit_core(model["op"][FIT_CODE], model["k"], model["temp_c"])
    core95 = annex_gm.fit_core(model["op"][FIT_CODE], model["k"], model["temp_c"], annex_gm.EKV95_LAW)
    checks = {"charge": [], "ekv95": [], "current": []}
    for code in CODES:
        r = model["r_main"][code]
        simulated = model["op"][code]["gm1"] * r
        point = core.operating_point(r)
        checks["charge"].append(abs(point["gmr"] - simulated) * 100)
        checks["ekv95"].append(abs(core95.operating_point(r)["gmr"] - simulated) * 100)
        checks["current"].append(abs(point["i"] / model["op"][code]["ids1"] - 1) * 100)
    found = annex_gm.calibration(model, core=core)
    transistor_err = (transistors["gmr"] - 1) * 100
    lsb = (model["r_main"][31] - model["r_main"][0]) / 31
    figures = {
        "gmr_delta_pp": abs(found["gmr_err_pct"] - transistor_err),
        "model_gmr_err_pct": found["gmr_err_pct"],
        "model_gmr_abs_err_pct": found["gmr_abs_err_pct"],
        "gmr_err_pct": transistor_err,
        "gmr_abs_err_pct": abs(transistor_err),
        "model_code": found["code"],
        "code": transistors["code"],
        "theta_per_v": core.theta,
        "ispec_ua": core.ispec1 * 1e6,
        "n1": core.n1,
        "n2": core.n2,
        "check_gmr_pp": max(checks["charge"]),
        "check_gmr_ekv95_pp": max(checks["ekv95"]),
        "check_current_pct": max(checks["current"]),
        "loop_gain": core.loop_gain(model["r_main"][FIT_CODE]),
        "legs_ratio": model["legs_ratio"],
        "legs_gain": model["legs_gain"],
        "trip_mv": trip * 1e3,
        "trip_lsb": trip / (model["legs_gain"] * model["op"][FIT_CODE]["ids1"] * lsb),
    }
    core_hi = annex_gm.fit_core(model["high"]["op"], model["high"]["k"], model["temp_c"])
    checks_hi = []
    for code in CODES:
        r = model["high"]["r_main"][code]
        checks_hi.append(abs(core_hi.operating_point(r)["gmr"] - params["check_hi"][code]["gm1"] * r) * 100)
    transistor_hi_err = (model["transistor_hi"]["gmr"] - 1) * 100
    figures.update({
        "gmr_hi_delta_pp": abs(found["gmr_hi_err_pct"] - transistor_hi_err),
        "model_gmr_hi_err_pct": found["gmr_hi_err_pct"],
        "model_gmr_hi_abs_err_pct": found["gmr_hi_abs_err_pct"],
        "gmr_hi_err_pct": transistor_hi_err,
        "gmr_hi_abs_err_pct": abs(transistor_hi_err),
        "k_hi": model["high"]["k"],
        "theta_hi_per_v": core_hi.theta,
        "check_gmr_hi_pp": max(checks_hi),
        "loop_gain_hi": core_hi.loop_gain(model["high"]["r_main"][FIT_CODE]),
    })
    for name, table in (("main", model["r_main"]), ("rep", model["r_rep"])):
        ladder = annex_gm.fit_ladder(table)
        figures.update({f"{name}_r_base_ohm": ladder["r_base"], f"{name}_r_lsb_ohm": ladder["r_lsb"],
                        f"{name}_r_on_ohm": ladder["r_on"], f"{name}_fit_residual_ohm": ladder["worst_residual"]})
    hand, temp, sim = model["noise"], model["temp_c"], params["noise_sim"]
    figures.update({
        "noise_1k_est": sim["spot_1k"], "model_noise_1k": math.sqrt(annex_gm.output_noise(hand, temp, 1e3)),
        "noise_1m_est": sim["spot_1m"], "model_noise_1m": math.sqrt(annex_gm.output_noise(hand, temp, 1e6)),
        "noise_rms_est": sim["rms"], "model_noise_rms": annex_gm.integrated_noise(hand, temp, 1e3, 1e7),
        "rppd_noise_pct": sim["rppd_pct"],
    })
    if not figures["rppd_noise_pct"] > 0:
        raise SystemExit("the trim array's rppd resistors make no noise in .noise: their noise model is off")
    print("note: noise_*_est are estimates from .noise at the calibrated code (ngspice has no periodic noise "
          "analysis; the clocked parts are off after calibration), model_noise_* the hand equation: A/sqrt(Hz) "
          "at 1 kHz and 1 MHz, A rms from 1 kHz to 10 MHz")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

# ------------------------------------------------------------------
# whole.py  deck of the whole bias generator in its board
# ------------------------------------------------------------------
"""The calibrate deck: annex_gm from a 10 us supply ramp, with the FSM under d_cosim."""

import os
from pathlib import Path

from . import netfind

ROOT = Path(__file__).resolve().parents[2]
RAMP_END = 10e-6
HIGH_AFTER = 1e-6      # hi rises this long after the low range's figures are read
HIGH_WINDOW = 0.5e-6   # the high range's currents are averaged over this window before the read


def signoff_files():
    """The header (models, corner, seed) and the cells that the sign-off tool hands a command bench."""
    try:
        header, netlist, folder = (Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set: this bench runs under 'signoff sim' or 'signoff run'")
    for path in (header, netlist):
        if not path.is_file():
            raise SystemExit(f"{path} is missing")
    return header, netlist, folder


def kit_cells():
    """The kit's standard cells, for the board's drivers and tie cells."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    if not path.is_file():
        raise SystemExit(f"{path} is missing")
    return f'.include "{path}"'


TOP_PORTS = ".subckt annex_gm vdd vss clk en hi rext iout1 iout2 done code4 code3 code2 code1 code0"


def top_level(bench_resets=False):
    """top/annex_gm.sp with the project's root filled in (d_cosim loads the FSM library from build/).

    bench_resets: bias_ok is left out and okb, vokb become ports of annex_gm, driven by the bench.
    """
    library = ROOT / "build/cosim/annex_fsm_cosim.so"
    if not library.is_file():
        raise SystemExit(f"{library} is missing: run 'make cosim' first")
    text = (ROOT / "top/annex_gm.sp").read_text().replace("$ROOT", str(ROOT))
    if bench_resets:
        lines = text.split("\n")
        ports = [index for index, line in enumerate(lines) if line.strip() == TOP_PORTS]
        resets = [index for index, line in enumerate(lines) if line.split()[:1] == ["xbias_ok"]]
        if len(ports) != 1 or len(resets) != 1:
            raise SystemExit("top/annex_gm.sp: no single port line or bias_ok instance to take the resets from")
        lines[ports[0]] += " okb vokb"
        lines[resets[0]] = "* bias_ok left out: okb and vokb come from the bench"
        text = "\n".join(lines)
    return text


def core_devices(netlist_text):
    """Mn1 and Mn2, each a list of its units, by their nets in the core. Mn2 is every unit between
    the drain of the units on g2 and rtop: the high range's units, whose gates switch, too."""
    mn1 = netfind.some(netlist_text, "core", "sg13_lv_nmos", d="g1", g="g1", s="vss")
    on_g2 = netfind.terminals(netlist_text, "core", "sg13_lv_nmos", g="g2", s="rtop")
    if not on_g2:
        raise netfind.NetlistError("no device sg13_lv_nmos in core with g2 on its gate and rtop on its source")
    drains = {nets["d"] if nets["s"] == "rtop" else nets["s"] for nets in on_g2.values()}
    if len(drains) != 1:
        raise netfind.NetlistError(f"the units on g2 have {len(drains)} drain nets: {sorted(drains)}")
    mn2 = netfind.some(netlist_text, "core", "sg13_lv_nmos", d=drains.pop(), s="rtop")
    return mn1, mn2


def radio_loads(netlist_text):
    """Each output into a diode-connected NMOS at Mn1's current density: twice Mn1's units for 10 uA."""
    units = netfind.units(netlist_text, "core", "sg13_lv_nmos", d="g1", g="g1", s="vss")
    lines = ["* radio bias inputs: diode-connected NMOS at Mn1's current density (twice Mn1's units)"]
    for out in (1, 2):
        lines.append(f"viout{out} iout{out} load{out} 0")
        lines += [f"{name} load{out} load{out} 0 0 sg13_lv_nmos w={w:.6g} l={l:.6g}"
                  for name, (w, l) in zip(load_names(len(units), out), units * 2)]
    return lines


def load_names(units, out=1):
    """Instance names of one output's radio load, units being Mn1's unit count."""
    return [f"xload{out}_{copy}_{index}" for copy in range(2) for index in range(units)]


def op_vector(instance, path, model, quantity):
    """The ngspice name of an op value of a kit MOS under the given instance of core."""
    return f"@n.{instance}.{path}.n{model}[{quantity}]"


def op_sum(name, instance, paths, model, quantity):
    """A control line that sums an op value over the units of one device, and the vectors it reads."""
    vectors = [op_vector(instance, path, model, quantity) for path in paths]
    return f"let {name} = {' + '.join(vectors)}", vectors


def board(loads, r_ext="20k", pin_cap="10p", en="tied", hi="low", ramp=RAMP_END, bench_resets=False):
    """Sources and loads of the board around xdut; the DUT supply ramps from 0 to vdd in 10 us unless told.
    en: "tied" high from t = 0, or a source's waveform; hi: "low" or "high" (tied from t = 0), or a
    source's waveform. bench_resets: okb rises 2 us and vokb 3 us after the ramp, from kit buffers on
    the bench rail."""
    lines = [
        "* supplies: bench rail for the drivers, DUT rail ramps through its source resistance",
        "vbench vbench 0 {vdd}",
        f"vramp vsrc 0 pwl(0 0 {ramp:g} {{vdd}})",
        "rsupply vsrc vdd 2",
        "",
        "* 1 MHz clock from a kit buffer on the bench rail, 200 Ohm of trace, 1 pF pin",
        "vclock clock_gen 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)",
        "xclock clock_drv clock_gen vbench 0 sg13g2_buf_2",
        "rclock clock_drv clk 200",
        "cclock clk 0 1p",
        "",
    ]
    if en == "tied":
        lines += ["* en tied high from t = 0", "ren vdd en 1k", "cen en 0 1p", ""]
    else:
        lines += ["* en from a kit buffer on the bench rail", f"ven en_gen 0 {en}", "xenable en_drv en_gen vbench 0 sg13g2_buf_2",
                  "ren en_drv en 200", "cen en 0 1p", ""]
    if hi in ("low", "high"):
        lines += [f"* hi tied {hi} from t = 0", "rhi vdd hi 1k" if hi == "high" else "rhi hi 0 1k", "chi hi 0 1p", ""]
    else:
        lines += ["* hi from a kit buffer on the bench rail", f"vhi hi_gen 0 {hi}", "xhi hi_drv hi_gen vbench 0 sg13g2_buf_2",
                  "rhi hi_drv hi 200", "chi hi 0 1p", ""]
    if r_ext == "open":
        lines += ["* R_ext open: pin load only", f"cpin rext 0 {pin_cap}", ""]
    else:
        lines += ["* external resistor and pin load", f"rext rext 0 {r_ext}", f"cpin rext 0 {pin_cap}", ""]
    lines += [
        *loads,
        "",
        "* logic pins",
        *(f"c{pin} {pin} 0 2p" for pin in ("done", "code4", "code3", "code2", "code1", "code0")),
        "",
        "xdut vdd 0 clk en hi rext iout1 iout2 done code4 code3 code2 code1 code0"
        + " okb vokb" * bench_resets + " annex_gm",
    ]
    if bench_resets:
        lines += ["", "* resets from the bench",
                  f"vokb_gen okb_gen 0 pwl(0 0 {ramp + 2e-6:g} 0 {ramp + 2.002e-6:g} {{vdd}})",
                  "xokb_drv okb okb_gen vbench 0 sg13g2_buf_1",
                  f"vvokb_gen vokb_gen 0 pwl(0 0 {ramp + 3e-6:g} 0 {ramp + 3.002e-6:g} {{vdd}})",
                  "xvokb_drv vokb vokb_gen vbench 0 sg13g2_buf_1"]
    return "\n".join(lines)


def deck(title, header, netlist, t_stop=64e-6, window=4e-6, extra=(), high_read=None, **board_options):
    """The whole deck; the .control part prints raw_* figures at the end of the run, and extra control lines after.

    The low range's figures are read at t_stop (currents averaged over the window before it). With
    high_read, hi rises 1 us after t_stop and the high range's figures (RAW_HIGH) are read high_read
    later, averaged over the last 0.5 us."""
    text = netlist.read_text()
    mn1, mn2 = core_devices(text)
    model = "sg13_lv_nmos"
    gm1, gm1_vectors = op_sum("gm1", "xdut.xcore", mn1, model, "gm")
    ids1, ids1_vectors = op_sum("ids1", "xdut.xcore", mn1, model, "ids")
    ids2, ids2_vectors = op_sum("ids2", "xdut.xcore", mn2, model, "ids")
    mn1_units = len(netfind.units(text, "core", model, d="g1", g="g1", s="vss"))
    client = [f"@n.{name}.n{model}[gm]" for name in load_names(mn1_units)]
    saved = ["v(vdd)", "v(vbench)", "v(done)", "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)", "v(xdut.rtop)",
             "v(xdut.porn_i)", "v(xdut.vok_i)", "i(vramp)", "i(viout1)", "i(viout2)", *gm1_vectors, *ids1_vectors,
             *ids2_vectors, *client]
    start = t_stop - window
    end = t_stop - 0.1e-6  # a find at the last time point is out of interval
    run_end = t_stop
    reads = []
    if high_read is not None:
        t_hi = t_stop + HIGH_AFTER
        read = t_hi + high_read
        run_end = read + 0.1e-6
        board_options["hi"] = f"pwl(0 0 {t_hi:g} 0 {t_hi + 2e-9:g} {{vdd}})"
        reads = [
            f"meas tran m_gm1_hi find gm1 at={read:g}",
            f"meas tran m_ids1_hi find ids1 at={read:g}",
            f"meas tran m_ids2_hi find ids2 at={read:g}",
            f"meas tran m_gml_hi find gml at={read:g}",
            f"meas tran m_v_rtop_hi find v(xdut.rtop) at={read:g}",
            f"meas tran m_iout1_hi avg i(viout1) from={read - HIGH_WINDOW:g} to={read:g}",
            f"meas tran m_iout2_hi avg i(viout2) from={read - HIGH_WINDOW:g} to={read:g}",
            f"meas tran m_idd_hi avg i(vramp) from={read - HIGH_WINDOW:g} to={read:g}",
            *(f'echo "{name} = $&m_{name[4:]}"' for name in RAW_HIGH),
        ]
    control = [
        ".control",
        f"tran 10n {run_end:g} 0 50n",
        # a failed measure keeps the value set here, which the figures read as 'never'
        "let m_t_done = -1",
        # levels against half the final supply (node vbench), where the FSM's bridges switch: against
        # half of the ramping vdd, any node a few nV above 0 V read as high at the ramp's start
        "meas tran m_t_done when v(done)=0.5*v(vbench) rise=1",
        # the logic leaves reset once both receivers, por_n and vok, are high as the bridges see them
        "let released = (v(xdut.porn_i) gt 0.5*v(vbench)) * (v(xdut.vok_i) gt 0.5*v(vbench))",
        "let m_t_release = -1",
        "meas tran m_t_release when released=0.5 rise=last",
        "let m_v_release = -1",
        "meas tran m_v_release find v(vdd) when released=0.5 rise=last",
        *(f"meas tran m_{bit} find v({bit}) at={end:g}" for bit in ("code4", "code3", "code2", "code1", "code0")),
        f"meas tran m_vdd find v(vdd) at={end:g}",
        gm1,
        f"meas tran m_gm1 find gm1 at={end:g}",
        ids1,
        f"meas tran m_ids1 find ids1 at={end:g}",
        ids2,
        f"meas tran m_ids2 find ids2 at={end:g}",
        f"let gml = {' + '.join(client)}",
        f"meas tran m_gml find gml at={end:g}",
        f"meas tran m_v_rtop find v(xdut.rtop) at={end:g}",
        f"meas tran m_iout1 avg i(viout1) from={start:g} to={t_stop:g}",
        f"meas tran m_iout2 avg i(viout2) from={start:g} to={t_stop:g}",
        f"meas tran m_idd avg i(vramp) from={start:g} to={t_stop:g}",
        *(f'echo "{name} = $&m_{name[4:]}"' for name in RAW),
        *reads,
        *extra,
        ".endc",
    ]
    bench_resets = board_options.get("bench_resets", False)
    # KLU factors the extracted core's matrix, whose floating resistor bodies (tied to ground through
    # 1e15 Ohm) cost the default solver 190 of 334 s a run; KLU takes 8 s, with the same figures.
    # No .noise runs in these decks.
    solver = ".option klu"
    return "\n".join([f"* {title}", f'.include "{header}"', solver, f'.include "{netlist}"', kit_cells(), top_level(bench_resets), "",
                      board(radio_loads(text), **board_options), "", ".save " + " ".join(saved), *control, ".end", ""])


RAW = ["raw_t_done", "raw_t_release", "raw_v_release", "raw_code4", "raw_code3", "raw_code2", "raw_code1", "raw_code0",
       "raw_vdd", "raw_gm1", "raw_ids1", "raw_ids2", "raw_gml", "raw_v_rtop", "raw_iout1", "raw_iout2", "raw_idd"]
RAW_HIGH = ["raw_gm1_hi", "raw_ids1_hi", "raw_ids2_hi", "raw_gml_hi", "raw_v_rtop_hi", "raw_iout1_hi", "raw_iout2_hi",
            "raw_idd_hi"]

# ------------------------------------------------------------------
# figures.py  figures of a calibration run from its raw values
# ------------------------------------------------------------------
import math

R_EXT = 20e3
I_OUT = 10e-6
BITS = ("raw_code4", "raw_code3", "raw_code2", "raw_code1", "raw_code0")


class FigureError(Exception):
    """The raw values can't give a figure: missing, not finite, or a logic level between the rails."""


def _finite(raw, name):
    if name not in raw:
        raise FigureError(f"no {name}")
    value = raw[name]
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FigureError(f"{name} is {value!r}")
    return float(value)


def code(raw, vdd):
    """The code on the pins, MSB first; a pin between 30% and 70% of vdd is no logic level."""
    value = 0
    for name in BITS:
        level = _finite(raw, name)
        if 0.3 * vdd < level < 0.7 * vdd:
            raise FigureError(f"{name} = {level:.3g} V is neither 0 nor 1 at vdd = {vdd:.3g} V")
        value = 2 * value + (level >= 0.7 * vdd)
    return value


def calibration(raw, ramp_end, t_stop, r_ext=R_EXT):
    """Figures of the calibrate bench. A done that never rose reads as the run's length after the ramp."""
    vdd = _finite(raw, "raw_vdd")
    gm1, ids1, ids2, v_rtop = (_finite(raw, name) for name in ("raw_gm1", "raw_ids1", "raw_ids2", "raw_v_rtop"))
    if gm1 <= 0 or ids1 <= 0 or ids2 <= 0:
        raise FigureError(f"the core carries no current (gm1 = {gm1:.3g} S, I(Mn1) = {ids1:.3g} A, I(Mn2) = {ids2:.3g} A)")
    t_done = _finite(raw, "raw_t_done")
    done_seen = 0 < t_done <= t_stop
    # ammeters point into the loads; the ramp source delivers negative current
    iout1, iout2 = _finite(raw, "raw_iout1"), _finite(raw, "raw_iout2")
    idd = -_finite(raw, "raw_idd")
    v_release = _finite(raw, "raw_v_release")
    gmr = gm1 * r_ext
    r_trim = v_rtop / ids2
    client = _finite(raw, "raw_gml") * r_ext / 2
    return {
        "done_us": ((t_done if done_seen else t_stop) - ramp_end) * 1e6,
        "done_seen": int(done_seen),
        "code": code(raw, vdd),
        "gmr": gmr,
        "gmr_err_pct": (gmr - 1) * 100,
        "gmr_abs_err_pct": abs(gmr - 1) * 100,
        "r_trim_kohm": r_trim / 1e3,
        "trim_abs_err_pct": abs(r_trim / r_ext - 1) * 100,
        "idd_ua": (idd - iout1 - iout2) * 1e6,
        "iout1_ua": iout1 * 1e6,
        "iout2_ua": iout2 * 1e6,
        "iout_dev_pct": max(abs(iout1 - I_OUT), abs(iout2 - I_OUT)) / I_OUT * 100,
        "release_vdd_v": v_release if v_release > 0 else 0.0,
        "client_err_pct": (client - 1) * 100,
        "client_abs_err_pct": abs(client - 1) * 100,
        "ratio_abs_err_pct": ratio_error_pct(iout1, iout2, ids1),
    }


def ratio_error_pct(iout1, iout2, ids1):
    """The worse output's departure from twice Mn1's current, in %."""
    return max(abs(iout / (2 * ids1) - 1) for iout in (iout1, iout2)) * 100


def high_range(raw, r_ext=R_EXT):
    """Figures of the high range, read after hi rose: gm(Mn1) against 2 / R_ext, the radio's device
    (twice Mn1's units) against 4 / R_ext, the core's resistor against R_ext / 2."""
    gm1, ids1, ids2, v_rtop = (_finite(raw, name) for name in ("raw_gm1_hi", "raw_ids1_hi", "raw_ids2_hi", "raw_v_rtop_hi"))
    if gm1 <= 0 or ids1 <= 0 or ids2 <= 0:
        raise FigureError(f"the core carries no current in the high range (gm1 = {gm1:.3g} S, I(Mn1) = {ids1:.3g} A)")
    iout1, iout2 = _finite(raw, "raw_iout1_hi"), _finite(raw, "raw_iout2_hi")
    idd = -_finite(raw, "raw_idd_hi")
    gmr = gm1 * r_ext / 2
    client = _finite(raw, "raw_gml_hi") * r_ext / 4
    r_trim = v_rtop / ids2
    return {
        "gmr_hi": gmr,
        "gmr_hi_err_pct": (gmr - 1) * 100,
        "gmr_hi_abs_err_pct": abs(gmr - 1) * 100,
        "r_trim_hi_kohm": r_trim / 1e3,
        "trim_hi_abs_err_pct": abs(2 * r_trim / r_ext - 1) * 100,
        "idd_hi_ua": (idd - iout1 - iout2) * 1e6,
        "iout1_hi_ua": iout1 * 1e6,
        "iout2_hi_ua": iout2 * 1e6,
        "client_hi_err_pct": (client - 1) * 100,
        "client_hi_abs_err_pct": abs(client - 1) * 100,
        "ratio_hi_abs_err_pct": ratio_error_pct(iout1, iout2, ids1),
    }

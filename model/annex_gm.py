#!/usr/bin/env python3
# ------------------------------------------------------------------
# annex_gm.py  model of gm*R_ext error and output noise
# ------------------------------------------------------------------
"""The Annex-gm model, in the order a calibration runs.

1. Core: gm*R of the beta-multiplier in moderate inversion (EKV), with Mn2's body effect
   and one mobility and velocity-saturation term theta, fitted at one code (16) and checked
   at all 32. Both interpolations below are kept; the model predicts with the charge-based one
   of [EV06], which the kit's devices follow more closely in moderate inversion: over the 32
   codes its gm*R lies within 0.31, 1.57 and 0.44 pp of the transistors at tt, ss_cold and
   ff_hot, that of [EKV95] within 1.72, 2.80 and 1.01 pp (model bench, check_gmr_pp and
   check_gmr_ekv95_pp, 2026-12-25).
2. Trim: R(code) of both strings, as simulated, and as R_base + code x R_lsb + switches.
3. Search: the SAR over the replica string against I_ext * R_ext plus the comparison's offset.
4. gm*R_ext after calibration, and in the high range gm*R_ext / 2: the same code, the main
   string's copy in parallel (R_hi(code), as simulated) and K_hi = the Mn2 units of the high
   range over Mn1's, with I_spec, theta, n and the mirror's ratio fitted again on the high
   range's op at code 16: theta fitted at the low range's current moved the high range's gm*R
   by up to 10 pp at ss, -40 C (model bench, 2026-12-26).
5. Output current noise of iout1, a hand equation against ngspice .noise.

Sources
- [EKV95] C. C. Enz, F. Krummenacher, E. A. Vittoz, "An Analytical MOS Transistor Model Valid
  in All Regions of Operation and Dedicated to Low-Voltage and Low-Current Applications",
  Analog Integrated Circuits and Signal Processing 8, 1995: the static model's interpolation
  function, the pinch-off voltage and slope factor, the transconductances.
- [EV06] C. C. Enz, E. A. Vittoz, "Charge-Based MOS Transistor Modeling", Wiley 2006: the
  chapters on the long-channel static model (specific current, inversion coefficient, source
  and bulk reference), on noise (thermal noise excess factor) and on mobility reduction and
  velocity saturation.
- [RAZ] B. Razavi, "Design of Analog CMOS Integrated Circuits", chapter "Bandgap References",
  section "Constant-Gm Biasing": the square-law result gm = 2 (1 - 1/sqrt(K)) / R.
- [NOTES] docs/design-notes.md, section 1 (K, L and I_core), and cells/trim_array.sp (the
  replica string half an LSB shorter than the main string).

Parameters come from the model bench (benches/model.py), which writes them to
model_params.json in its run folder; load() refuses a file with any parameter missing or garbled.

Usage:  python3 model/annex_gm.py PARAMS.json [--rext OHM] [--range low|hi]
"""

import argparse
import json
import math
import sys

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
BITS = 5
CODES = 2 ** BITS
POWER_UP_CODE = 16


class ParameterError(Exception):
    """A model parameter is missing, not a number, or out of its range."""


class ModelError(Exception):
    """An equation has no solution for the given parameters."""


def thermal_voltage(temp_c):
    """U_T = k T / q."""
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


# ------------------------------------------------------------------
# 1. Core: the beta-multiplier in moderate inversion
# ------------------------------------------------------------------

def ic_of_v(v):
    """Interpolation of [EKV95]: IC = ln^2(1 + exp(v / 2)), v = (V_P - V_S) / U_T."""
    half = v / 2
    soft = max(half, 0.0) + math.log1p(math.exp(-abs(half)))
    return soft * soft


def v_of_ic(ic):
    """Its inverse: v(IC) = 2 ln(exp(sqrt(IC)) - 1)."""
    if ic <= 0:
        raise ModelError(f"inversion coefficient {ic!r} is not positive")
    root = math.sqrt(ic)
    if root > 1:
        return 2 * (root + math.log1p(-math.exp(-root)))
    return 2 * math.log(math.expm1(root))


def gm_ekv95(ic):
    """gm n U_T / I = (1 - exp(-sqrt(IC))) / sqrt(IC) [EKV95]: 1 in weak, 1/sqrt(IC) in strong inversion."""
    root = math.sqrt(ic)
    return -math.expm1(-root) / root


def charge_of_ic(ic):
    """Normalized inversion charge at the source in saturation, from IC = q^2 + q [EV06]."""
    return (math.sqrt(1 + 4 * ic) - 1) / 2


def v_of_charge(q):
    """(V_P - V_S) / U_T = 2 q + ln q [EV06]."""
    return 2 * q + math.log(q)


def gm_charge(ic):
    """gm n U_T / I = 1 / (1 + q) [EV06]: the same limits as gm_ekv95."""
    return 1 / (1 + charge_of_ic(ic))


def gamma_thermal(ic):
    """Thermal noise excess factor in saturation, 1/2 in weak to 2/3 in strong inversion [EV06]."""
    q = charge_of_ic(ic)
    return 0.5 + q / (6 * (1 + q))


def gmr_weak(k, n):
    """Weak-inversion limit: gm R = ln(K) / n."""
    return math.log(k) / n


def gmr_strong(k, n):
    """Strong-inversion (square-law) limit: gm R = 2 (1 - 1/sqrt(K)) / n [RAZ] (n = 1 there)."""
    return 2 * (1 - 1 / math.sqrt(k)) / n


class Interpolation:
    """One device's law in terms of an inversion variable x: IC(x), v(x) and their slopes.

    EKV95: x = sqrt(IC), v = 2 ln(exp(x) - 1) [EKV95]. CHARGE: x = q, IC = q^2 + q,
    v = 2 q + ln q [EV06]. Both give v = ln IC in weak and 2 sqrt(IC) in strong inversion; in
    moderate inversion they part by several %, and the kit's devices follow the charge form
    (the model bench prints the check of both over the 32 codes).
    """

    def __init__(self, name):
        if name not in ("ekv95", "charge"):
            raise ParameterError(f"no interpolation {name!r}")
        self.name = name

    def ic(self, x):
        return x * x if self.name == "ekv95" else x * x + x

    def dic(self, x):
        return 2 * x if self.name == "ekv95" else 2 * x + 1

    def v(self, x):
        return v_of_ic(x * x) if self.name == "ekv95" else v_of_charge(x)

    def dv(self, x):
        return 2 / -math.expm1(-x) if self.name == "ekv95" else 2 + 1 / x

    def x_at(self, ic_scaled, a):
        """x where IC(x) = ic_scaled (1 + a x), a = 2 theta U_T: the root of a quadratic."""
        if self.name == "ekv95":
            b, c = -a * ic_scaled, -ic_scaled
        else:
            b, c = 1 - a * ic_scaled, -ic_scaled
        return (-b + math.sqrt(b * b - 4 * c)) / 2


EKV95_LAW, CHARGE_LAW = Interpolation("ekv95"), Interpolation("charge")


class Core:
    """Mn1 (diode, source on vss) and Mn2 (K units of Mn1's size, source on the trim string at V_R),
    Mn2 carrying m times Mn1's current (the PMOS mirror's ratio, Mp1 cascoded and Mp2 a diode).

    Each device carries I = I_spec IC(x) / D, D = 1 + theta 2 U_T x, with x the inversion
    variable of the interpolation: 2 U_T x is V_P - V_S in strong inversion and zero in weak
    inversion, so theta takes up mobility reduction and velocity saturation, which lower the
    current of the more strongly inverted Mn1 most [EV06]. I_spec = 2 n beta U_T^2, so Mn2's
    is K n2 / n1 times Mn1's.

    Both gates sit on g1 and both bulks on vss. With V_P = (V_G - V_T0) / n, Mn2's threshold
    rises by (n2 - 1) V_R above Mn1's (its body effect), and V_GS1 - V_GS2 = V_R gives

        V_R = U_T (n1 v1 - n2 v2) / n2

    which with n1 = n2 is the bulk-referenced U_T (v1 - v2) [EKV95]. With Mn1 at I and Mn2 at m I,
    m I R = V_R fixes I for a given R, and gm(Mn1) follows as

        gm1 n1 U_T / I = (IC'/IC - D'/D) / v'      (' = d/dx)

    which is (1 - exp(-sqrt(IC))) / sqrt(IC) [EKV95] or 1 / (1 + q) [EV06] at theta = 0.
    """

    def __init__(self, ispec, theta, n1, n2, k, temp_c, law=CHARGE_LAW, m=1.0):
        for name, value in (("ispec", ispec), ("n1", n1), ("n2", n2), ("k", k), ("m", m)):
            if not (math.isfinite(value) and value > 0):
                raise ParameterError(f"core parameter {name} = {value!r} is not a positive number")
        if not math.isfinite(theta):
            raise ParameterError(f"core parameter theta = {theta!r} is not a number")
        self.ispec1, self.theta, self.n1, self.n2, self.k, self.law, self.m = ispec, theta, n1, n2, k, law, m
        self.ispec2 = k * ispec * n2 / n1
        self.temp_c = temp_c
        self.ut = thermal_voltage(temp_c)
        self.a = 2 * theta * self.ut

    def x_at(self, current, ispec):
        x = self.law.x_at(current / ispec, self.a)
        if not (x > 0 and 1 + self.a * x > 0):
            raise ModelError(f"no inversion level carries {current:.3g} A at theta = {self.theta:.3g} /V")
        return x

    def gm_ratio(self, x):
        """gm n U_T / I of a device at inversion variable x."""
        law = self.law
        return (law.dic(x) / law.ic(x) - self.a / (1 + self.a * x)) / law.dv(x)

    def v_r(self, current):
        """Drop on the trim string that Mn1 needs to carry current and Mn2 m times it."""
        v1 = self.law.v(self.x_at(current, self.ispec1))
        v2 = self.law.v(self.x_at(self.m * current, self.ispec2))
        return self.ut * (self.n1 * v1 - self.n2 * v2) / self.n2

    def gm1(self, current):
        return self.gm_ratio(self.x_at(current, self.ispec1)) * current / (self.n1 * self.ut)

    def gm2(self, current):
        """Mn2's gm with Mn1 at current."""
        mine = self.m * current
        return self.gm_ratio(self.x_at(mine, self.ispec2)) * mine / (self.n2 * self.ut)

    def operating_point(self, r):
        """Mn1's current that R sets, m I R = V_R(I), by bisection in log I; gm1 and gm1 R there."""
        if not (math.isfinite(r) and r > 0):
            raise ModelError(f"R = {r!r} is not a positive resistance")
        low, high = math.log(1e-10), math.log(1e-3)
        excess = lambda log_i: self.v_r(math.exp(log_i)) - self.m * math.exp(log_i) * r  # noqa: E731
        if not (excess(low) > 0 > excess(high)):
            raise ModelError(f"no core current between 0.1 nA and 1 mA for R = {r:g} Ohm")
        current = math.exp(falling_root(excess, low, high))
        gm1 = self.gm1(current)
        return {"i": current, "gm1": gm1, "gmr": gm1 * r, "ic1": self.law.ic(self.x_at(current, self.ispec1)),
                "ic2": self.law.ic(self.x_at(self.m * current, self.ispec2))}

    def loop_gain(self, r):
        """DC gain around the positive loop, gm2 / (m gm1 (1 + gms2 R)) with gms2 = n2 gm2."""
        current = self.operating_point(r)["i"]
        gm2 = self.gm2(current)
        return gm2 / (self.m * self.gm1(current) * (1 + self.n2 * gm2 * r))


def falling_root(excess, low, high, steps=100):
    """Where excess, positive at low and negative at high, crosses zero (bisection)."""
    for _ in range(steps):
        middle = (low + high) / 2
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def fit_core(op, k, temp_c, law=CHARGE_LAW):
    """I_spec and theta from the core's op at one code: Mn1's gm and current, and the drop V_R.

    op: ids1, gm1, gmb1 (Mn1), ids2, gm2, gmb2 (Mn2), v_r. n = 1 + gmb / gm of each device and
    m = ids2 / ids1. For a trial theta, Mn1's gm n1 U_T / I fixes its inversion level and so
    I_spec; theta is then found where the equation's V_R meets the simulated one (bisection).
    """
    n1 = 1 + op["gmb1"] / op["gm1"]
    n2 = 1 + op["gmb2"] / op["gm2"]
    m = op["ids2"] / op["ids1"]
    ut = thermal_voltage(temp_c)
    measured = op["gm1"] * n1 * ut / op["ids1"]

    def ispec_for(theta):
        probe = Core(1.0, theta, n1, n1, 1.0, temp_c, law)
        low, high = 1e-4, 1e3 if theta >= 0 else min(1e3, 0.5 / (2 * -theta * ut))
        if not (probe.gm_ratio(low) > measured > probe.gm_ratio(high)):
            raise ModelError(f"gm1 n1 U_T / I = {measured:.4g} has no inversion level at theta = {theta:g} /V")
        for _ in range(200):
            middle = math.sqrt(low * high)
            if probe.gm_ratio(middle) > measured:
                low = middle
            else:
                high = middle
        x = math.sqrt(low * high)
        return op["ids1"] * (1 + probe.a * x) / law.ic(x)

    def excess(theta):
        return Core(ispec_for(theta), theta, n1, n2, k, temp_c, law, m).v_r(op["ids1"]) - op["v_r"]

    low, high = -0.5, 10.0
    if not (excess(low) > 0 > excess(high)):
        raise ModelError(f"no theta in {low:g} to {high:g} /V meets V_R = {op['v_r']:.4g} V")
    theta = falling_root(excess, low, high)
    return Core(ispec_for(theta), theta, n1, n2, k, temp_c, law, m)


# ------------------------------------------------------------------
# 2. Trim: R(code) of both strings
# ------------------------------------------------------------------

def fit_ladder(table):
    """R(code) = R_base + code R_lsb + (zero bits) R_on, least squares over the 32 codes.

    A switch shorts its segment while its code bit is 0, so each zero bit adds the switch's
    on-resistance in place of its segment. Returns r_base, r_lsb, r_on and the worst residual.
    """
    if len(table) != CODES:
        raise ParameterError(f"a string has {len(table)} codes, not {CODES}")
    rows = [(1.0, float(code), float(BITS - bin(code).count("1"))) for code in range(CODES)]
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(3)] for i in range(3)]
    right = [sum(row[i] * value for row, value in zip(rows, table)) for i in range(3)]
    solution = _solve3(normal, right)
    worst = max(abs(sum(a * b for a, b in zip(row, solution)) - value) for row, value in zip(rows, table))
    return {"r_base": solution[0], "r_lsb": solution[1], "r_on": solution[2], "worst_residual": worst}


def _solve3(matrix, right):
    """Gaussian elimination with pivoting, 3 x 3."""
    a = [row[:] + [value] for row, value in zip(matrix, right)]
    for col in range(3):
        pivot = max(range(col, 3), key=lambda row: abs(a[row][col]))
        if abs(a[pivot][col]) < 1e-30:
            raise ModelError("the ladder fit is singular")
        a[col], a[pivot] = a[pivot], a[col]
        for row in range(3):
            if row != col:
                factor = a[row][col] / a[col][col]
                a[row] = [x - factor * y for x, y in zip(a[row], a[col])]
    return [a[i][3] / a[i][i] for i in range(3)]


# ------------------------------------------------------------------
# 3. Search
# ------------------------------------------------------------------

def search(replica, threshold):
    """SAR from the MSB: keep a trial bit unless R_rep(trial) > threshold (outp = 1, inp > inn).

    threshold = (I_ext / I_rep) R_ext + trip / I_rep, in Ohm of the replica string: the
    comparison V_rep = I_rep R_rep(trial) against V_ext = I_ext R_ext plus the comparator's trip
    point. The replica string is half an LSB shorter than the main string [NOTES], so the code
    found is the nearest main-string code. A tie keeps the bit, as outp needs inp above inn.
    """
    if len(replica) != CODES:
        raise ParameterError(f"the replica string has {len(replica)} codes, not {CODES}")
    code = 0
    for bit in range(BITS - 1, -1, -1):
        trial = code | (1 << bit)
        if not replica[trial] > threshold:
            code = trial
    return code


# ------------------------------------------------------------------
# 4. gm*R_ext after calibration
# ------------------------------------------------------------------

def calibration(params, r_ext=None, core=None):
    """Code and gm*R_ext after calibration for R_ext (default: the bench's).

    The main string holds code 16 during the search (power-up), so I_core and I_rep are fixed;
    the code found sets R_trim, whose current sets gm; gm R_ext = gm R_trim x R_ext / R_trim.
    """
    r_ext = params["r_ext"] if r_ext is None else r_ext
    core = core or fit_core(params["op"][params["fit_code"]], params["k"], params["temp_c"])
    main, replica = params["r_main"], params["r_rep"]
    i_core = core.operating_point(main[POWER_UP_CODE])["i"]
    i_rep = params["legs_gain"] * i_core
    threshold = params["legs_ratio"] * r_ext + params["trip_v"] / i_rep
    code = search(replica, threshold)
    point = core.operating_point(main[code])
    gmr = point["gmr"] * r_ext / main[code]
    found = {"code": code, "gmr": gmr, "gmr_err_pct": 100 * (gmr - 1), "gmr_abs_err_pct": 100 * abs(gmr - 1),
             "r_trim": main[code], "trim_err_pct": 100 * (main[code] / r_ext - 1), "i_core": point["i"],
             "threshold": threshold, "core": core}
    if "high" in params:
        found.update(high_range(params["high"], params["temp_c"], code, r_ext))
    return found


def high_range(high, temp_c, code, r_ext, core=None):
    """gm R_ext / 2 in the high range at the calibrated code: K_hi units of Mn2 on R_hi(code), the
    core fitted on the high range's op unless given."""
    r_hi = high["r_main"][code]
    core = core or fit_core(high["op"], high["k"], temp_c)
    point = core.operating_point(r_hi)
    gmr = point["gm1"] * r_ext / 2
    return {"gmr_hi": gmr, "gmr_hi_err_pct": 100 * (gmr - 1), "gmr_hi_abs_err_pct": 100 * abs(gmr - 1),
            "r_trim_hi": r_hi, "trim_hi_err_pct": 100 * (2 * r_hi / r_ext - 1), "i_core_hi": point["i"]}


# ------------------------------------------------------------------
# 5. Output current noise of iout1
# ------------------------------------------------------------------

def device_noise(device, temp_c, frequency):
    """Drain current noise of one device, A^2/Hz: 4 k T n gamma gm [EV06], and its units' flicker.

    device: gm, gmb, ids, units, and flicker (s1: one unit's flicker PSD at 1 Hz, A^2/Hz;
    alpha: its slope), the flicker from a lone unit at the device's own bias (model bench).
    """
    n = 1 + device["gmb"] / device["gm"]
    ut = thermal_voltage(temp_c)
    q = max(device["ids"] / (device["gm"] * n * ut) - 1, 0.0)
    ic = q * q + q
    thermal = 4 * BOLTZMANN * (temp_c + KELVIN) * n * gamma_thermal(ic) * device["gm"]
    flicker = device["units"] * device["flicker"]["s1"] / frequency ** device["flicker"]["alpha"]
    return thermal + flicker


def resistor_noise(string, temp_c, frequency):
    """Voltage noise of the trim string, V^2/Hz: 4 k T R and its units' flicker in series."""
    thermal = 4 * BOLTZMANN * (temp_c + KELVIN) * string["r"]
    flicker = sum(unit["count"] * unit["flicker"]["s1"] / frequency ** unit["flicker"]["alpha"]
                  for unit in string["units"])
    return thermal + flicker


def output_noise(noise, temp_c, frequency):
    """Current noise density of iout1, A^2/Hz.

    Around the core's loop, with T = gm2 / (gm1 (1 + gms2 R)) and G = 1 / (1 - T), the core's
    current i2 (Mp2's) moves by G [T (i_p1 - i_p2 - i_n1) + (i_n2 - gms2 v_R) / (1 + gms2 R)].
    The output units copy Mp2 by m = gm_out / gm_p2 (two units to one), less Mp2's own noise,
    and add their own:

        S_out = m^2 G^2 [T^2 (S_p1 + S_n1) + S_p2 + (S_n2 + gms2^2 S_R) / (1 + gms2 R)^2] + S_out,own

    Cascodes, the start-up leg and the loads on pg and g1 add no current at low frequency.
    The core's part reaches iout1 through pg, whose gate capacitance C_pg sees Mp2's
    diode less the loop's feedback, g = gm_p2 (1 - T): one pole at g / (2 pi C_pg). The output
    units' own noise passes unfiltered.
    """
    d = noise["devices"]
    r = noise["string"]["r"]
    gms2 = d["mn2"]["gm"] + d["mn2"]["gmb"]
    degeneration = 1 + gms2 * r
    t = d["mn2"]["gm"] / (d["mn1"]["gm"] * degeneration)
    g = 1 / (1 - t)
    m = d["out"]["gm"] / d["mp2"]["gm"]
    s = {name: device_noise(device, temp_c, frequency) for name, device in d.items()}
    s_r = resistor_noise(noise["string"], temp_c, frequency)
    core = t * t * (s["mp1"] + s["mn1"]) + s["mp2"] + (s["mn2"] + gms2 * gms2 * s_r) / degeneration ** 2
    pole = d["mp2"]["gm"] * (1 - t) / (2 * math.pi * noise["c_pg"])
    return m * m * g * g * core / (1 + (frequency / pole) ** 2) + s["out"]


def integrated_noise(noise, temp_c, low, high, points_per_decade=200):
    """rms current over low..high, A, by the trapezoid rule on a log grid."""
    count = max(2, int(points_per_decade * math.log10(high / low)) + 1)
    grid = [low * (high / low) ** (i / (count - 1)) for i in range(count)]
    psd = [output_noise(noise, temp_c, f) for f in grid]
    area = sum((f2 - f1) * (p1 + p2) / 2 for f1, f2, p1, p2 in zip(grid, grid[1:], psd, psd[1:]))
    return math.sqrt(area)


# ------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------

OP_KEYS = ("ids1", "gm1", "gmb1", "ids2", "gm2", "gmb2", "v_r")
DEVICE_KEYS = ("gm", "gmb", "ids", "units")
DEVICES = ("mn1", "mn2", "mp1", "mp2", "out")


def _number(tree, path, positive=False, allow_zero=False):
    node = tree
    for key in path:
        if not isinstance(node, (dict, list)):
            raise ParameterError(f"parameter {'.'.join(map(str, path))} is missing")
        try:
            node = node[key]
        except (KeyError, IndexError, TypeError):
            raise ParameterError(f"parameter {'.'.join(map(str, path))} is missing") from None
    if isinstance(node, bool) or not isinstance(node, (int, float)) or not math.isfinite(node):
        raise ParameterError(f"parameter {'.'.join(map(str, path))} = {node!r} is not a number")
    if positive and not (node > 0 or (allow_zero and node == 0)):
        raise ParameterError(f"parameter {'.'.join(map(str, path))} = {node!r} is not positive")
    return float(node)


def check(raw):
    """The model's parameters from the bench's file, each checked; any gap or garble is an error."""
    if not isinstance(raw, dict):
        raise ParameterError("the parameters are not a table")
    params = {name: _number(raw, [name], positive=True) for name in ("k", "r_ext", "legs_gain", "legs_ratio")}
    params["temp_c"] = _number(raw, ["temp_c"])
    params["vdd"] = _number(raw, ["vdd"], positive=True)
    params["trip_v"] = _number(raw, ["trip_v"])
    params["fit_code"] = int(_number(raw, ["fit_code"]))
    if not 0 <= params["fit_code"] < CODES:
        raise ParameterError(f"parameter fit_code = {params['fit_code']} is no code")
    for name in ("r_main", "r_rep"):
        if not isinstance(raw.get(name), list) or len(raw[name]) != CODES:
            raise ParameterError(f"parameter {name} is not a table of {CODES} resistances")
        params[name] = [_number(raw, [name, code], positive=True) for code in range(CODES)]
    if not isinstance(raw.get("op"), list) or len(raw["op"]) != CODES:
        raise ParameterError(f"parameter op is not a table of {CODES} operating points")
    params["op"] = [{key: _number(raw, ["op", code, key], positive=True) for key in OP_KEYS} for code in range(CODES)]
    params["corner"] = str(raw.get("corner", ""))
    if "noise" in raw:
        noise = raw["noise"]
        params["noise"] = {
            "c_pg": _number(raw, ["noise", "c_pg"], positive=True),
            "devices": {name: {**{key: _number(raw, ["noise", "devices", name, key], positive=True) for key in DEVICE_KEYS},
                               "flicker": _flicker(raw, ["noise", "devices", name, "flicker"])}
                        for name in DEVICES},
            "string": {"r": _number(raw, ["noise", "string", "r"], positive=True),
                       "units": [{"count": _number(raw, ["noise", "string", "units", index, "count"], positive=True),
                                  "flicker": _flicker(raw, ["noise", "string", "units", index, "flicker"])}
                                 for index in range(len(_list(noise, "string", "units")))]},
        }
    if "high" in raw:
        if not isinstance(raw["high"], dict) or not isinstance(raw["high"].get("r_main"), list) \
                or len(raw["high"]["r_main"]) != CODES:
            raise ParameterError(f"parameter high.r_main is not a table of {CODES} resistances")
        params["high"] = {"k": _number(raw, ["high", "k"], positive=True),
                          "op": {key: _number(raw, ["high", "op", key], positive=True) for key in OP_KEYS},
                          "r_main": [_number(raw, ["high", "r_main", code], positive=True) for code in range(CODES)]}
    if "transistor_hi" in raw:
        params["transistor_hi"] = {name: _number(raw, ["transistor_hi", name], positive=True) for name in ("gmr", "gm1", "r_trim")}
    if "transistor" in raw:
        params["transistor"] = {name: _number(raw, ["transistor", name], positive=name != "code", allow_zero=True)
                                for name in ("code", "gmr", "gm1", "r_trim")}
        code = params["transistor"]["code"]
        if code != round(code) or not 0 <= code < CODES:
            raise ParameterError(f"parameter transistor.code = {code!r} is no code")
        params["transistor"]["code"] = int(code)
    if "noise_sim" in raw:
        params["noise_sim"] = {name: _number(raw, ["noise_sim", name], positive=True)
                               for name in ("spot_1k", "spot_1m", "rms", "rppd_pct")}
        spectrum = raw["noise_sim"].get("spectrum")
        if not isinstance(spectrum, list) or len(spectrum) < 2:
            raise ParameterError("parameter noise_sim.spectrum is not a list of points")
        params["noise_sim"]["spectrum"] = [(_number(raw, ["noise_sim", "spectrum", index, 0], positive=True),
                                            _number(raw, ["noise_sim", "spectrum", index, 1], positive=True))
                                           for index in range(len(spectrum))]
    return params


def _list(noise, *path):
    node = noise
    for key in path:
        node = node.get(key) if isinstance(node, dict) else None
    if not isinstance(node, list) or not node:
        raise ParameterError(f"parameter noise.{'.'.join(path)} is not a list")
    return node


def _flicker(raw, path):
    return {"s1": _number(raw, [*path, "s1"], positive=True, allow_zero=True), "alpha": _number(raw, [*path, "alpha"], positive=True)}


def load(path):
    """check() of a JSON file; a missing or unreadable file fails too."""
    try:
        with open(path) as handle:
            raw = json.load(handle)
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from None
    return check(raw)


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm*R_ext and iout1 noise of Annex-gm on a board")
    parser.add_argument("params", help="model_params.json written by the model bench")
    parser.add_argument("--rext", type=float, help="external resistor, Ohm (default: the bench's)")
    parser.add_argument("--range", choices=("low", "hi"), default="low", help="the gm range whose figures are printed")
    args = parser.parse_args(argv)
    try:
        params = load(args.params)
        if args.range == "hi" and "high" not in params:
            raise ParameterError("the parameters hold no high range")
        found = calibration(params, args.rext)
    except (ParameterError, ModelError) as error:
        raise SystemExit(f"annex_gm: {error}")
    if args.range == "hi":
        return print_high(params, found, args.rext)
    print(f"corner {params['corner']}, {params['temp_c']:g} C, {params['vdd']:g} V, "
          f"R_ext {args.rext or params['r_ext']:g} Ohm")
    print(f"code            {found['code']:2d} ({found['code']:05b})")
    print(f"gm*R_ext        {found['gmr']:.4f} ({found['gmr_err_pct']:+.2f} %)")
    print(f"R_trim          {found['r_trim']:.0f} Ohm ({found['trim_err_pct']:+.2f} % of R_ext)")
    print(f"I_core          {found['i_core'] * 1e6:.3f} uA")
    if "transistor" in params and args.rext in (None, params["r_ext"]):
        transistor = params["transistor"]
        print(f"transistors     code {transistor['code']:2d}, gm*R_ext {transistor['gmr']:.4f} "
              f"({(transistor['gmr'] - 1) * 100:+.2f} %): the bench's search of core, legs and comparator")
    if "noise" in params:
        noise, temp = params["noise"], params["temp_c"]
        print("iout1 noise, hand equation at the bench's code (an estimate; the clocked parts are off after calibration)")
        for frequency, label in ((1e3, "at 1 kHz"), (1e6, "at 1 MHz")):
            print(f"  {label:<14} {math.sqrt(output_noise(noise, temp, frequency)):.3g} A/sqrt(Hz)")
        print(f"  {'1 kHz..10 MHz':<14} {integrated_noise(noise, temp, 1e3, 1e7):.3g} A rms")
        if "noise_sim" in params:
            sim = params["noise_sim"]
            print("iout1 noise, ngspice .noise at the bench's code (an estimate, as above)")
            print(f"  {'at 1 kHz':<14} {sim['spot_1k']:.3g} A/sqrt(Hz)")
            print(f"  {'at 1 MHz':<14} {sim['spot_1m']:.3g} A/sqrt(Hz)")
            print(f"  {'1 kHz..10 MHz':<14} {sim['rms']:.3g} A rms, {sim['rppd_pct']:.1f} % of the power from the trim array")
    return 0


def print_high(params, found, r_ext):
    """The high range's figures for one board."""
    print(f"corner {params['corner']}, {params['temp_c']:g} C, {params['vdd']:g} V, "
          f"R_ext {r_ext or params['r_ext']:g} Ohm, high range (K_hi {params['high']['k']:.4g})")
    print(f"code            {found['code']:2d} ({found['code']:05b}), found in the low range")
    print(f"gm*R_ext/2      {found['gmr_hi']:.4f} ({found['gmr_hi_err_pct']:+.2f} %)")
    print(f"R_trim,hi       {found['r_trim_hi']:.0f} Ohm ({found['trim_hi_err_pct']:+.2f} % of R_ext / 2)")
    print(f"I_core,hi       {found['i_core_hi'] * 1e6:.3f} uA")
    if "transistor_hi" in params and r_ext in (None, params["r_ext"]):
        transistor = params["transistor_hi"]
        print(f"transistors     gm*R_ext/2 {transistor['gmr']:.4f} ({(transistor['gmr'] - 1) * 100:+.2f} %): "
              "the bench's search, then the high range at its code")
    return 0


if __name__ == "__main__":
    sys.exit(main())

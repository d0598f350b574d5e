import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import annex_gm as model  # noqa: E402
from benchlib import netfind, noise  # noqa: E402
from conftest import load_module  # noqa: E402

CASES = Path(__file__).parent / "cases"
LAWS = (model.EKV95_LAW, model.CHARGE_LAW)


def bench():
    return load_module("model_bench", ROOT / "benches" / "model.py")


# ---- the core's equation: known answers ----

def test_square_law_limit_is_one_at_k4_n1():
    assert model.gmr_strong(4, 1) == pytest.approx(1)
    assert model.gmr_strong(4, 2) == pytest.approx(0.5)


def test_weak_inversion_limit_is_ln_k_over_n():
    assert model.gmr_weak(4, 1.3) == pytest.approx(math.log(4) / 1.3)
    assert model.gmr_weak(math.e ** 2, 2) == pytest.approx(1)


@pytest.mark.parametrize("law", LAWS, ids=lambda law: law.name)
def test_equation_reaches_the_square_law_in_strong_inversion(law):
    # I_spec of 1 pA and about 1 uA: IC near 1e6
    core = model.Core(1e-12, 0.0, 1.0, 1.0, 4.0, 27, law)
    r = core.v_r(1e-6) / 1e-6
    assert core.operating_point(r)["gmr"] == pytest.approx(1, abs=2e-3)


@pytest.mark.parametrize("law", LAWS, ids=lambda law: law.name)
def test_equation_reaches_ln_k_over_n_in_weak_inversion(law):
    core = model.Core(1e-3, 0.0, 1.3, 1.3, 4.0, 27, law)
    current = 1e-9
    r = core.v_r(current) / current
    assert r == pytest.approx(model.thermal_voltage(27) * math.log(4) / current, rel=1e-3)
    assert core.operating_point(r)["gmr"] == pytest.approx(math.log(4) / 1.3, rel=1e-3)


def test_body_effect_of_mn2_in_weak_inversion_known_answer():
    # V_R = U_T (n1 v1 - n2 v2) / n2, v = ln IC, IC2 = IC1 n1 / (K n2)
    n1, n2, ic1 = 1.3, 1.2, 1e-4
    core = model.Core(1e-3, 0.0, n1, n2, 4.0, 27)
    expected = UT * ((n1 / n2 - 1) * math.log(ic1) + math.log(4 * n2 / n1))
    assert core.v_r(ic1 * 1e-3) == pytest.approx(expected, rel=2e-3)
    assert core.v_r(ic1 * 1e-3) != pytest.approx(UT * math.log(4), rel=2e-2)


def test_interpolation_and_its_inverse():
    for v in (-20.0, -2.0, 0.0, 3.0, 40.0):
        assert model.v_of_ic(model.ic_of_v(v)) == pytest.approx(v, abs=1e-9)
    assert model.ic_of_v(0) == pytest.approx(math.log(2) ** 2)


@pytest.mark.parametrize("gm", [model.gm_ekv95, model.gm_charge])
def test_gm_over_id_limits(gm):
    assert gm(1e-8) == pytest.approx(1, rel=1e-3)
    assert gm(1e8) == pytest.approx(1e-4, rel=1e-3)


def test_thermal_noise_factor_limits():
    assert model.gamma_thermal(0) == pytest.approx(0.5)
    assert model.gamma_thermal(1e10) == pytest.approx(2 / 3, rel=1e-4)


# ---- the fit at one code ----

def synthetic_op(core, r):
    point = core.operating_point(r)
    current = point["i"]
    gm2 = core.gm2(current)
    return {"ids1": current, "gm1": point["gm1"], "gmb1": (core.n1 - 1) * point["gm1"], "ids2": core.m * current,
            "gm2": gm2, "gmb2": (core.n2 - 1) * gm2, "v_r": core.m * current * r}


def test_mirror_ratio_known_answer_in_weak_inversion():
    # V_R = U_T ln(K m): Mn2 at m times Mn1's current needs ln(m) U_T less drop than at equal currents
    for m in (1.0, 0.9):
        core = model.Core(1e-3, 0.0, 1.0, 1.0, 4.0, 27, m=m)
        assert core.v_r(1e-9) == pytest.approx(UT * math.log(4 / m), rel=1e-3)
    # m I R = U_T ln(K / m) and gm1 = I / (n U_T): gm1 R = ln(K / m) / (n m)
    for m in (1.0, 0.9, 1.1):
        core = model.Core(1e-3, 0.0, 1.3, 1.3, 4.0, 27, m=m)
        assert core.operating_point(3e5)["gmr"] == pytest.approx(math.log(4 / m) / (1.3 * m), rel=2e-3)


@pytest.mark.parametrize("law", LAWS, ids=lambda law: law.name)
@pytest.mark.parametrize("theta", [0.0, 0.8, 2.5])
@pytest.mark.parametrize("m", [1.0, 0.97])
def test_fit_gives_back_i_spec_and_theta(law, theta, m):
    truth = model.Core(0.75e-6, theta, 1.135, 1.13, 14 / 3, 27, law, m)
    fitted = model.fit_core(synthetic_op(truth, 20e3), 14 / 3, 27, law)
    assert fitted.theta == pytest.approx(theta, abs=1e-4)
    assert fitted.ispec1 == pytest.approx(0.75e-6, rel=1e-4)
    assert fitted.operating_point(15e3)["gmr"] == pytest.approx(truth.operating_point(15e3)["gmr"], rel=1e-5)


def test_fit_without_solution_fails():
    op = synthetic_op(model.Core(0.75e-6, 0.8, 1.135, 1.13, 14 / 3, 27), 20e3)
    with pytest.raises(model.ModelError):
        model.fit_core(dict(op, v_r=op["v_r"] * 3), 14 / 3, 27)


# ---- trim and search ----

LSB = 300.0


def strings(base=15200.0):
    main = [base + LSB * code for code in range(32)]
    return main, [value - LSB / 2 for value in main]


def test_ladder_fit_known_answer():
    table = [15600 + 272 * code + 15 * (5 - bin(code).count("1")) for code in range(32)]
    found = model.fit_ladder(table)
    assert found["r_base"] == pytest.approx(15600)
    assert found["r_lsb"] == pytest.approx(272)
    assert found["r_on"] == pytest.approx(15)
    assert found["worst_residual"] == pytest.approx(0, abs=1e-6)


def test_ladder_of_31_codes_fails():
    with pytest.raises(model.ParameterError):
        model.fit_ladder([1.0] * 31)


def test_search_below_the_string_gives_code_0_and_above_gives_31():
    main, replica = strings()
    assert model.search(replica, main[0] - 5000) == 0
    assert model.search(replica, main[31] + 5000) == 31


@pytest.mark.parametrize("code", [0, 15, 30])
def test_search_rounds_to_the_nearest_code_and_a_tie_keeps_the_bit(code):
    main, replica = strings()
    middle = (main[code] + main[code + 1]) / 2
    assert model.search(replica, middle - 1) == code
    assert model.search(replica, middle + 1) == code + 1
    # exactly half way: R_rep(code + 1) equals the threshold, outp stays low, the bit is kept
    assert model.search(replica, middle) == code + 1


@pytest.mark.parametrize("code", [3, 16, 27])
def test_search_finds_each_code_from_its_own_resistance(code):
    main, replica = strings()
    assert model.search(replica, main[code]) == code


def board(trip_v=0.0, r_ext=20000.0):
    core = model.Core(0.75e-6, 0.8, 1.135, 1.13, 14 / 3, 27)
    main, replica = strings(base=20000.0 - 16 * LSB)
    return {"k": 14 / 3, "temp_c": 27.0, "vdd": 1.2, "r_ext": r_ext, "fit_code": 16, "r_main": main, "r_rep": replica,
            "op": [synthetic_op(core, r) for r in main], "legs_gain": 2.0, "legs_ratio": 1.0, "trip_v": trip_v,
            "corner": "test"}


def test_calibration_lands_on_r_ext():
    found = model.calibration(model.check(board()))
    assert found["code"] == 16
    assert found["r_trim"] == pytest.approx(20000)


@pytest.mark.parametrize("lsbs, moved", [(1.0, 1), (-1.0, -1), (2.0, 2)])
def test_an_offset_moves_the_code_by_its_sign(lsbs, moved):
    params = model.check(board())
    i_rep = 2.0 * model.fit_core(params["op"][16], params["k"], 27).operating_point(params["r_main"][16])["i"]
    shifted = model.check(board(trip_v=lsbs * LSB * i_rep))
    assert model.calibration(shifted)["code"] == 16 + moved


def test_calibrated_gmr_scales_with_r_ext_over_r_trim():
    params = model.check(board(r_ext=20100.0))
    found = model.calibration(params)
    core = found["core"]
    expected = core.operating_point(params["r_main"][found["code"]])["gmr"] * 20100 / params["r_main"][found["code"]]
    assert found["gmr"] == pytest.approx(expected)


def board_high(k_hi=15 / 3, halve=True):
    params = board()
    core_hi = model.Core(0.75e-6, 0.8, 1.135, 1.13, k_hi, 27)
    params["high"] = {"k": k_hi, "op": synthetic_op(core_hi, 10000.0),
                      "r_main": [value / 2 if halve else value for value in params["r_main"]]}
    return params


def test_high_range_known_answer():
    found = model.calibration(model.check(board_high()))
    core_hi = model.Core(0.75e-6, 0.8, 1.135, 1.13, 15 / 3, 27)
    assert found["r_trim_hi"] == pytest.approx(10000)
    assert found["gmr_hi"] == pytest.approx(core_hi.operating_point(10000)["gm1"] * 10000, rel=1e-5)
    assert found["trim_hi_err_pct"] == pytest.approx(0, abs=1e-9)


def test_high_range_without_the_copy_string_reads_near_half():
    halved = model.calibration(model.check(board_high()))
    whole = model.calibration(model.check(board_high(halve=False)))
    # the resistor left at R_ext: gm about halves, so gm R_ext / 2 reads about 50 % low
    assert whole["gmr_hi"] / halved["gmr_hi"] == pytest.approx(0.5, abs=0.1)
    assert whole["trim_hi_err_pct"] == pytest.approx(100)


def test_high_range_k_moves_gm_up():
    lower = model.calibration(model.check(board_high(k_hi=14 / 3)))["gmr_hi"]
    higher = model.calibration(model.check(board_high(k_hi=16 / 3)))["gmr_hi"]
    assert higher > lower


@pytest.mark.parametrize("change", [
    lambda p: p["high"].pop("k"),
    lambda p: p["high"]["op"].pop("gmb2"),
    lambda p: p["high"].update(r_main=p["high"]["r_main"][:31]),
    lambda p: p["high"]["r_main"].__setitem__(2, -5.0),
    lambda p: p.update(high=[1, 2]),
    lambda p: p.update(transistor_hi={"gmr": 1.0, "gm1": 1e-4}),
])
def test_a_garbled_high_range_fails(change):
    params = board_high()
    change(params)
    with pytest.raises(model.ParameterError):
        model.check(params)


def test_printing_the_high_range_without_one_fails(tmp_path):
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps(board()))
    with pytest.raises(SystemExit, match="no high range"):
        model.main([str(path), "--range", "hi"])
    path.write_text(json.dumps(board_high()))
    assert model.main([str(path), "--range", "hi"]) == 0


# ---- parameters ----

def test_parameters_load_from_a_file(tmp_path):
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps(board()))
    assert model.load(path)["r_main"][16] == pytest.approx(20000)


@pytest.mark.parametrize("key", ["k", "r_ext", "trip_v", "legs_ratio", "legs_gain", "temp_c", "r_rep", "op", "fit_code"])
def test_a_missing_parameter_fails(key):
    params = board()
    del params[key]
    with pytest.raises(model.ParameterError, match=key):
        model.check(params)


@pytest.mark.parametrize("change", [
    lambda p: p.update(k="4.67"),
    lambda p: p.update(trip_v=float("nan")),
    lambda p: p.update(legs_ratio=-1.0),
    lambda p: p.update(r_main=p["r_main"][:31]),
    lambda p: p["r_rep"].__setitem__(5, None),
    lambda p: p["op"][16].__setitem__("gm1", "x"),
    lambda p: p["op"][3].pop("v_r"),
    lambda p: p.update(fit_code=40),
    lambda p: p.update(noise={"devices": {}}),
    lambda p: p.update(transistor={"code": 3.5, "gmr": 1.0, "gm1": 5e-5, "r_trim": 2e4}),
    lambda p: p.update(transistor={"code": 3, "gmr": 1.0, "r_trim": 2e4}),
    lambda p: p.update(noise_sim={"spot_1k": 1e-11, "spot_1m": 1e-12, "rms": 1e-8, "rppd_pct": 9.0, "spectrum": [[1e3]]}),
])
def test_a_garbled_parameter_fails(change):
    params = board()
    change(params)
    with pytest.raises(model.ParameterError):
        model.check(params)


def test_a_missing_or_unreadable_file_fails(tmp_path):
    with pytest.raises(model.ParameterError):
        model.load(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text('{"k": 4.67,')
    with pytest.raises(model.ParameterError, match="not JSON"):
        model.load(tmp_path / "bad.json")


# ---- output noise ----

K_T = model.BOLTZMANN * (27 + model.KELVIN)
UT = model.thermal_voltage(27)


def device(gm, units=1, s1=0.0, n=1.2, weak=True):
    # weak: I = gm n U_T, q = 0, gamma = 1/2
    ids = gm * n * UT if weak else gm * n * UT * 1e4
    return {"gm": gm, "gmb": (n - 1) * gm, "ids": ids, "units": units, "flicker": {"s1": s1, "alpha": 1.0}}


def test_device_noise_thermal_and_flicker_known_answers():
    assert model.device_noise(device(1e-4), 27, 1e3) == pytest.approx(4 * K_T * 1.2 * 0.5 * 1e-4)
    assert model.device_noise(device(1e-4, weak=False), 27, 1e3) == pytest.approx(4 * K_T * 1.2 * 2 / 3 * 1e-4, rel=1e-3)
    flicker = model.device_noise(device(1e-30, units=3, s1=1e-20), 27, 100)
    assert flicker == pytest.approx(3e-22, rel=1e-6)


def quiet_core(out_s1=0.0):
    tiny = 1e-30
    return {"c_pg": 1e-30,
            "devices": {"mn1": device(1e-4), "mn2": device(tiny), "mp1": device(tiny), "mp2": device(5e-5),
                        "out": device(1e-4, units=2, s1=out_s1)},
            "string": {"r": 1e-3, "units": [{"count": 1, "flicker": {"s1": 0.0, "alpha": 1.0}}]}}


def test_output_noise_is_mp2_through_the_mirror_ratio_plus_the_output_units():
    # T = 0 (Mn2 off): iout1 carries Mp2's noise times m = 2 and its own units' noise
    expected = 4 * (4 * K_T * 1.2 * 0.5 * 5e-5) + 4 * K_T * 1.2 * 0.5 * 1e-4
    assert model.output_noise(quiet_core(), 27, 1e3) == pytest.approx(expected, rel=1e-6)


def test_integrated_flicker_known_answer():
    hand = quiet_core(out_s1=1e-18)
    white = model.output_noise(quiet_core(), 27, 1e3)
    expected = math.sqrt(2e-18 * math.log(1e4) + white * (1e7 - 1e3))
    assert model.integrated_noise(hand, 27, 1e3, 1e7) == pytest.approx(expected, rel=1e-3)


# ---- the bench's readers ----

def test_noise_summary_known_answer():
    total, found = noise.contributions((CASES / "noise_summary.log").read_text())
    assert total == pytest.approx(4.6904157598e-09)
    assert "n.xcore.x4.nr1" not in found and "n.xcore.x56.nsg13_lv_pmos" not in found
    assert found["n.xcore.x56.nsg13_lv_pmos_flicker"] == pytest.approx(9e-18)
    assert noise.share_pct(total, found, r"n\.xcore\..*\.nr1_") == pytest.approx(100 * 5 / 22)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("onoise_total = 4.6904157598e-09", "onoise_total = 9.4e-09"),
    lambda text: text.replace("onoise_total = 4.6904157598e-09\n", ""),
    lambda text: text.replace("thermal noise = 2.0000000000e-09", "thermal noise = 2.0e-09x"),
    lambda text: text.replace("_idid = 2.0000000000e-09", "_idid = nan"),
    lambda text: text.replace("onoise_total_n.xomirror.xmm1a.nsg13_lv_pmos_idid = 1.7320508076e-09\n", ""),
    lambda text: text + "onoise_total = 4.6904157598e-09\n",
    lambda text: "\n".join(line for line in text.split("\n") if not line.startswith("onoise_total_")),
])
def test_a_garbled_noise_summary_fails(change):
    with pytest.raises(noise.SimulationError):
        noise.contributions(change((CASES / "noise_summary.log").read_text()))


def test_flicker_fit_known_answer():
    floor = 1e-24
    found = noise.flicker_fit(1e-20 + floor, 1e-21 + floor, floor)
    assert found["s1"] == pytest.approx(1e-20)
    assert found["alpha"] == pytest.approx(1)
    steeper = noise.flicker_fit(1e-20, 1e-22, 0.0)
    assert steeper["alpha"] == pytest.approx(2)


def test_flicker_fit_without_flicker_and_in_the_wrong_order():
    assert noise.flicker_fit(1e-24, 1e-24, 1e-24) == {"s1": 0.0, "alpha": 1.0}
    with pytest.raises(noise.SimulationError, match="rises"):
        noise.flicker_fit(1e-21, 1e-20, 0.0)
    with pytest.raises(noise.SimulationError):
        noise.flicker_fit(float("nan"), 1e-20, 0.0)


def test_device_parameters_by_nets():
    found = netfind.parameters((CASES / "core_flat.sp").read_text(), "core", "sg13_lv_nmos", d="g1", g="g1", s="vss")
    assert found == {"xm3": {"w": "3.3u", "l": "4u"}}
    with pytest.raises(netfind.NetlistError):
        netfind.parameters((CASES / "core_flat.sp").read_text(), "core", "sg13_lv_nmos", g="nowhere")


DECK = "* title\n.option klu\n.include x\nrext rext 0 20k\ncpin rext 0 10p\n.save v(vdd)\n.end\n"


def test_mirror_through_its_cascodes():
    mp1, mp2 = bench().mirror((CASES / "core_cascoded_mirror.sp").read_text())
    assert sorted(mp1) == ["xmp1_1", "xmp1_2"]
    assert sorted(mp2) == ["xmp2_1", "xmp2_2"]


def test_mirror_with_unequal_sides_fails():
    text = (CASES / "core_cascoded_mirror.sp").read_text().replace("xmp1_2 vdd pg s1", "xmp1_2 vdd pg sx")
    with pytest.raises(SystemExit, match="1 units of Mp1 and 2 of Mp2"):
        bench().mirror(text)


def test_bench_sets_r_ext_and_strips_a_deck_for_noise():
    module = bench()
    assert "rext rext 0 21500\n" in module.with_rext(DECK, 21500)
    stripped = module.for_noise(DECK)
    assert ".option klu" not in stripped and ".save" not in stripped and "rext rext 0 20k" in stripped


@pytest.mark.parametrize("deck", [DECK.replace("rext rext 0 20k\n", ""), DECK + "rext rext 0 20k\n"])
def test_bench_refuses_a_deck_without_one_r_ext(deck):
    with pytest.raises(SystemExit):
        bench().with_rext(deck, 21500)


TRIM = """.subckt core vdd vss rtop
xa rtop n1 vss rppd w=2u l=19.5u
xb n1 n2 vss rppd w=2u l=19.5u
xc n2 vss vss rppd w=2u l=1.84u
{more}.ends core
"""


def test_bench_finds_the_string_units_by_length():
    module = bench()
    assert module.string_units(TRIM.format(more="")) == {"lsb": ("2u", "1.84u"), "base": ("2u", "19.5u")}
    assert module.string_counts(TRIM.format(more=""), 5, 2) == {"base": 1, "lsb": 6}
    with pytest.raises(SystemExit, match="not 3 strings"):
        module.string_counts(TRIM.format(more=""), 5, 3)
    with pytest.raises(SystemExit):
        module.string_units(TRIM.format(more="xd n2 vss vss rppd w=1u l=3u\n"))


def test_falling_root_finds_the_crossing():
    assert model.falling_root(lambda x: 2.0 - x, 0.0, 5.0) == pytest.approx(2.0, abs=1e-9)
    assert model.falling_root(lambda x: 0.5 - x * x, 0.0, 1.0) == pytest.approx(0.5 ** 0.5, abs=1e-9)

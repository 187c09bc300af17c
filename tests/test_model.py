import math

import numpy as np
import pytest

from himslope import model
from himslope.measure import MeasureError

SCHEMATIC = """.subckt bias a b
xc1 x y cap_cmim w=1u l=1u
.ends bias
.subckt ramp x d vb8 rst vso_int vdd vss
xc1 x y cap_cmim w=20.4u l=20.4u
xc2 x y cap_cmim w=20.4u
+ l=20.4u
xm5 y y vss vss sg13_hv_nmos w=8u l=10u
.ends ramp
"""

EXTRACTED = """.subckt ramp x d vb8 rst vso_int vdd vss
X1 x y cap_cmim l=20.4u w=20.4u
X6 vss vss cap_cmim l=20.4u w=20.4u
X7 y x cap_cmim l=20.4u w=20.4u
Cw1 x vss 1f
.ends
"""


def test_array_cards_keep_the_ramp_array_only():
    cards = model.array_cards(SCHEMATIC)
    assert cards == ["xarray1 x 0 cap_cmim w=20.4u l=20.4u", "xarray2 x 0 cap_cmim w=20.4u l=20.4u"]


def test_array_cards_of_an_extraction_skip_dummies():
    cards = model.array_cards(EXTRACTED)
    assert len(cards) == 2
    assert all(card.split()[1:4] == ["x", "0", "cap_cmim"] for card in cards)


def test_array_cards_without_array_fail():
    with pytest.raises(MeasureError):
        model.array_cards(".subckt ramp x y\nr1 x y 1k\n.ends\n")


def follower_curve():
    x = np.linspace(0, 3, 1501)
    v = np.clip(0.8 * (x - 0.6), 0, 1.2) + 1e-3 * np.exp((x - 0.6) / 0.05).clip(max=1)
    return x, np.minimum(v, 1.2)


def test_follower_points_hit_their_levels():
    x, v = follower_curve()
    xs, vs, top = model.follower_points(x, v)
    assert top == pytest.approx(1.2)
    assert len(xs) == len(vs) == len(model.FOLLOWER_LEVELS) + 2
    assert np.all(np.diff(xs) > 0)
    for point, value in zip(xs[1:-1], vs[1:-1]):
        assert np.interp(point, x, v) == pytest.approx(value, rel=1e-3)
    assert xs[0] == 0 and xs[-1] == 3


def test_follower_points_reject_a_curve_that_starts_high():
    x, v = follower_curve()
    with pytest.raises(MeasureError):
        model.follower_points(x, v + 0.5)


def core_record(ich=200e-9, ceff=110e-12, rest=0.49, release=20e-6):
    # x rests at the diode voltage in reset, then rises at the multiplied capacitance
    t = np.arange(0, 1.5e-3, 0.5e-6)
    x = rest + ich * np.clip(t - release, 0, None) / ceff
    vint = np.clip(0.9 * (x - 0.6), 0, 1.2)
    return t, x, vint


def test_ramp_fit_returns_the_capacitance_and_the_rest_level():
    t, x, vint = core_record()
    fit = model.ramp_fit(t, x, vint, 200e-9, 20e-6, 1.2)
    assert fit["ceff"] == pytest.approx(110e-12, rel=1e-3)
    assert fit["xrest"] == pytest.approx(0.49, abs=1e-6)
    assert fit["xline"] == pytest.approx(0.49, abs=1e-3)


def test_ramp_fit_refuses_a_grounded_rest():
    t, x, vint = core_record(rest=0.0)
    with pytest.raises(MeasureError):
        model.ramp_fit(t, x, vint, 200e-9, 20e-6, 1.2)


def test_ramp_fit_needs_a_ramp():
    t, x, vint = core_record()
    with pytest.raises(MeasureError):
        model.ramp_fit(t, x, vint * 0, 200e-9, 20e-6, 1.2)


def test_noise_fit_recovers_white_and_flicker():
    f = np.logspace(0.7, 5.3, 93)
    white, flicker = 8e-14, 2e-10
    density = np.sqrt(white + flicker / f ** 1.15)
    fit_white, fit_flicker, exponent = model.noise_fit(f, density)
    assert exponent == pytest.approx(1.15, abs=1e-6)
    assert fit_white == pytest.approx(white, rel=1e-6)
    assert fit_flicker == pytest.approx(flicker, rel=1e-6)


def test_noise_fit_rejects_zero_density():
    f = np.logspace(1, 5, 20)
    with pytest.raises(MeasureError):
        model.noise_fit(f, np.zeros(20))


def test_fresh_ramp_uses_the_release_and_settled_values():
    t = np.linspace(0, 2e-3, 20001)
    en = np.where(t > 20e-6, 1.2, 0.0)
    vso = np.clip((t - 20e-6) / 1e-3, 0, 1) * 1.2
    result = model.fresh_ramp(t, vso, en, 1.2)
    assert result["t1090"] == pytest.approx(0.8e-3, rel=1e-3)
    assert result["v_final"] == pytest.approx(1.2)


def test_error_pct():
    assert model.error_pct(1.02, 1.0) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        model.error_pct(1.0, 0.0)


def buck_record(dip=0.0, out_start=0.0):
    t = np.linspace(0, 4e-3, 40001)
    high = ((t > 20e-6) & (t < 2e-3)) | (t > 2.5e-3)
    en = np.where(high, 1.2, 0.0)
    last_rise = np.where(t > 2.5e-3, 2.5e-3, 20e-6)
    ramp = np.clip((t - last_rise - 13.3e-6) / 1e-3, 0, 1) * high
    vso = 1.2 * ramp
    il = ramp - dip * ((t > 0.3e-3) & (t < 0.31e-3))
    out = 2.75 * vso
    out[np.argmin(abs(t - 2.5e-3 - 13.3e-6))] = out_start
    return t, il, vso, en, out


def test_inductor_windows_pass_a_clean_record():
    t, il, vso, en, out = buck_record()
    result = model.inductor_windows(t, il, vso, en, out, 1.2, 13.3e-6)
    assert len(result["windows"]) == 2
    assert result["monotonic"] == 1
    assert all(window["handoff"] for window in result["windows"])


def test_inductor_windows_catch_a_dip():
    t, il, vso, en, out = buck_record(dip=5e-3)
    result = model.inductor_windows(t, il, vso, en, out, 1.2, 13.3e-6)
    assert result["monotonic"] == 0
    assert result["dip"] == pytest.approx(5e-3, rel=0.1)
    assert result["windows"][0]["monotonic"] == 0 and result["windows"][1]["monotonic"] == 1


def test_inductor_windows_demand_an_empty_output():
    t, il, vso, en, out = buck_record(out_start=0.5)
    with pytest.raises(MeasureError, match="not discharged"):
        model.inductor_windows(t, il, vso, en, out, 1.2, 13.3e-6)


def test_inductor_windows_need_a_settled_end():
    t, il, vso, en, out = buck_record()
    with pytest.raises(MeasureError):
        model.inductor_windows(t, il, vso, np.zeros_like(en), out, 1.2, 13.3e-6)


def test_render_fills_every_placeholder():
    from himslope import model_bench
    assert model_bench.render("a @ONE@ b {vdd} @TWO@", {"ONE": 1, "TWO": "x"}) == "a 1 b {vdd} x"
    with pytest.raises(model_bench.BenchError):
        model_bench.render("@MISSING@", {})


def test_model_card_continues_every_parameter():
    from himslope import model_bench
    card = model_bench.model_card({"ratio": 11.2, "c": 1e-11})
    assert card.splitlines() == [".model hsmodel himslope_model", "+ ratio=11.2", "+ c=1e-11"]


def test_buffer_points_take_the_floor_and_the_levels():
    vin = np.linspace(0, 40e-3, 161)
    # a floor of 0.3 mV joined softly to an offset of -0.4 mV
    u = vin - 0.4e-3 - 0.3e-3
    vout = 0.3e-3 + 0.5 * (u + np.sqrt(u ** 2 + (0.2e-3) ** 2))
    xs, vs = model.buffer_points(vin, vout)
    assert xs == list(model.BUFFER_LEVELS)
    assert vs[0] == pytest.approx(vout[0], rel=1e-9)
    assert vs[-1] == pytest.approx(np.interp(32e-3, vin, vout), rel=1e-9)


def test_buffer_points_refuse_a_sweep_short_of_the_levels():
    vin = np.linspace(0, 10e-3, 41)
    with pytest.raises(MeasureError):
        model.buffer_points(vin, vin + 1e-4)


def test_buffer_points_refuse_an_output_that_does_not_rise():
    vin = np.linspace(0, 40e-3, 161)
    with pytest.raises(MeasureError):
        model.buffer_points(vin, np.full_like(vin, 0.3e-3))

import math

import numpy as np
import pytest

from cases import make_cases as cases
from himslope import measure
from himslope.measure import MeasureError



def pwl(t, corners):
    times, values = zip(*corners)
    return np.interp(t, times, values)


# crossing

def test_crossing_rise_and_fall_on_a_triangle():
    t = np.arange(0, 10, 0.37)
    v = pwl(t, [(0, 0), (4.01, 2.0), (8.02, 0)])
    assert measure.crossing(t, v, 0.5, "rise") == pytest.approx(4.01 / 4, rel=1e-12)
    assert measure.crossing(t, v, 0.5, "fall") == pytest.approx(8.02 - 4.01 / 4, rel=1e-12)


def test_crossing_after_start_finds_the_second_pulse():
    t = np.arange(0, 20, 0.37)
    v = pwl(t, [(0, 0), (2, 1), (4, 0), (12, 0), (14, 1), (16, 0)])
    assert measure.crossing(t, v, 0.5, "rise") == pytest.approx(1.0, rel=1e-12)
    assert measure.crossing(t, v, 0.5, "rise", start=5.0) == pytest.approx(13.0, rel=1e-12)


def test_crossing_swapped_edge_fails():
    t = np.arange(0, 5, 0.37)
    v = pwl(t, [(0, 0), (4, 1)])
    with pytest.raises(MeasureError, match="no fall crossing"):
        measure.crossing(t, v, 0.5, "fall")


@pytest.mark.parametrize("edge", ["up", "Rise", None])
def test_crossing_unknown_edge_fails(edge):
    t = np.arange(0, 5, 0.37)
    with pytest.raises(MeasureError, match="edge"):
        measure.crossing(t, t, 1.0, edge)


def test_crossing_start_beyond_record_fails():
    t = np.arange(0, 5, 0.37)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.crossing(t, t, 1.0, "rise", start=9.0)


@pytest.mark.parametrize("damage", ["nan", "length", "order", "single"])
def test_crossing_damaged_input_fails(damage):
    t = np.arange(0, 5, 0.37)
    v = t.copy()
    if damage == "nan":
        v[4] = np.nan
    elif damage == "length":
        v = v[:-1]
    elif damage == "order":
        t[[3, 4]] = t[[4, 3]]
    else:
        t, v = t[:1], v[:1]
    with pytest.raises(MeasureError):
        measure.crossing(t, v, 1.0, "rise")


# t1090

@pytest.mark.parametrize("step", [7.3e-6, 1.9e-6, 41e-6])
def test_t1090_linear_ramp_is_exact(step):
    t = np.arange(0, 3e-3, step)
    v = pwl(t, [(0, 0), (0.2003e-3, 0), (1.2003e-3, 1.2), (1, 1.2)])
    assert measure.t1090(t, v, 0.1e-3, 0.0, 1.2) == pytest.approx(0.8e-3, rel=1e-9)


def test_t1090_falling_ramp_is_exact():
    t = np.arange(0, 3e-3, 7.3e-6)
    v = pwl(t, [(0, 1.2), (0.2003e-3, 1.2), (1.2003e-3, 0), (1, 0)])
    assert measure.t1090(t, v, 0.1e-3, 1.2, 0.0) == pytest.approx(0.8e-3, rel=1e-9)


def test_t1090_uneven_rise_uses_levels_of_the_swing():
    # 0.2 V to 1.0 V, half the swing in 1 ms and the rest in 3 ms:
    # 10% (0.28 V) at 0.2 ms and 90% (0.92 V) at 3.4 ms
    t = np.arange(0, 6e-3, 3.7e-6)
    v = pwl(t, [(0, 0.2), (1e-3, 0.6), (4e-3, 1.0), (1, 1.0)])
    assert measure.t1090(t, v, 0.0, 0.2, 1.0) == pytest.approx(3.2e-3, rel=1e-9)


def test_t1090_uneven_fall_runs_from_90_to_10_percent():
    # 1.0 V to 0 V, half the swing in 1 ms and the rest in 3 ms:
    # 90% (0.9 V) at 0.2 ms and 10% (0.1 V) at 3.4 ms
    t = np.arange(0, 6e-3, 3.7e-6)
    v = pwl(t, [(0, 1.0), (1e-3, 0.5), (4e-3, 0.0), (1, 0.0)])
    assert measure.t1090(t, v, 0.0, 1.0, 0.0) == pytest.approx(3.2e-3, rel=1e-9)


def test_t1090_ignores_an_edge_before_start():
    t = np.arange(0, 10e-3, 7.3e-6)
    v = pwl(t, [(0, 0), (1e-3, 1), (2e-3, 0), (5e-3, 0), (9e-3, 1)])
    assert measure.t1090(t, v, 3e-3, 0.0, 1.0) == pytest.approx(3.2e-3, rel=1e-9)


def test_t1090_fails_without_a_swing():
    t = np.arange(0, 1, 0.01)
    with pytest.raises(MeasureError, match="differ"):
        measure.t1090(t, t, 0.0, 0.5, 0.5)


def test_t1090_fails_when_90_percent_is_never_reached():
    t = np.arange(0, 1, 0.01)
    v = np.minimum(t, 0.5)
    with pytest.raises(MeasureError, match="no rise crossing"):
        measure.t1090(t, v, 0.0, 0.0, 1.0)


def test_t1090_fails_when_already_past_10_percent():
    t = np.arange(0, 1, 0.01)
    with pytest.raises(MeasureError, match="already past"):
        measure.t1090(t, t, 0.5, 0.0, 1.0)


def test_t1090_wrong_direction_fails():
    t = np.arange(0, 3e-3, 7.3e-6)
    v = pwl(t, [(0, 0), (1e-3, 0), (2e-3, 1.2)])
    with pytest.raises(MeasureError):
        measure.t1090(t, v, 0.0, 1.2, 0.0)


# overshoot

def test_overshoot_of_a_flat_bump():
    t = np.arange(0, 1e-3, 3.1e-6)
    v = pwl(t, [(0, 0), (0.3e-3, 1.207), (0.4e-3, 1.207), (0.5e-3, 1.2), (1, 1.2)])
    assert measure.overshoot(t, v, 1.2, 0, t[-1]) == pytest.approx(0.007, abs=1e-12)
    assert measure.overshoot(t, v, 1.2, 0.6e-3, t[-1]) == pytest.approx(0.0, abs=1e-12)


def test_overshoot_is_negative_below_the_final_value():
    t = np.arange(0, 1e-3, 3.1e-6)
    v = pwl(t, [(0, 0), (0.5e-3, 1.17), (1, 1.17)])
    assert measure.overshoot(t, v, 1.2, 0, t[-1]) == pytest.approx(-0.03, abs=1e-12)


def test_overshoot_empty_window_fails():
    t = np.arange(0, 1e-3, 3.1e-6)
    with pytest.raises(MeasureError, match="empty window"):
        measure.overshoot(t, t, 1.2, 0.5e-3, 0.5e-3)


# settled

def test_settled_is_time_weighted():
    # crowded samples at the low end must not pull the mean down
    t = np.concatenate((np.linspace(0, 0.1, 200, endpoint=False), np.linspace(0.1, 1.0, 10)))
    v = 2.0 * t
    assert measure.settled(t, v, 0.0, 1.0) == pytest.approx(1.0, rel=1e-12)
    assert measure.settled(t, v, 0.25, 0.75) == pytest.approx(1.0, rel=1e-12)


def test_settled_needs_two_samples():
    t = np.arange(0, 1, 0.1)
    with pytest.raises(MeasureError, match="2 needed"):
        measure.settled(t, t, 0.42, 0.48)


# integrated noise

def test_integrated_noise_white():
    f = np.logspace(0, 6, 31)
    density = np.full(f.size, 100e-9)
    expected = math.sqrt(1e-14 * (1e5 - 10))
    assert measure.integrated_noise(f, density, 10, 1e5) == pytest.approx(expected, rel=1e-9)


def test_integrated_noise_flicker_on_a_coarse_grid():
    # S = K/f integrates to K ln(f_high / f_low); bounds fall between samples
    f = np.logspace(0, 6, 13)
    density = np.sqrt(1e-12 / f)
    expected = math.sqrt(1e-12 * math.log(1e5 / 10))
    assert measure.integrated_noise(f, density, 10, 1e5) == pytest.approx(expected, rel=1e-9)
    expected = math.sqrt(1e-12 * math.log(7e4 / 13))
    assert measure.integrated_noise(f, density, 13, 7e4) == pytest.approx(expected, rel=1e-9)


def test_integrated_noise_scales_with_density():
    f = np.logspace(0, 6, 61)
    density = 5e-7 * np.sqrt(np.maximum(1e3 / f, 1.0))
    single = measure.integrated_noise(f, density, 10, 1e5)
    assert single == pytest.approx(math.sqrt(2.5e-13 * (1e3 * math.log(100) + 99e3)), rel=1e-9)
    assert measure.integrated_noise(f, 2 * density, 10, 1e5) == pytest.approx(2 * single, rel=1e-12)


@pytest.mark.parametrize("band", [(0.5, 1e5), (10, 2e6), (1e3, 10)])
def test_integrated_noise_band_outside_data_fails(band):
    f = np.logspace(0, 6, 61)
    with pytest.raises(MeasureError):
        measure.integrated_noise(f, np.full(f.size, 1e-8), *band)


@pytest.mark.parametrize("damage", ["zero", "nan", "order"])
def test_integrated_noise_damaged_data_fails(damage):
    f = np.logspace(0, 6, 61)
    density = np.full(f.size, 1e-8)
    if damage == "zero":
        density[30] = 0.0
    elif damage == "nan":
        density[30] = np.nan
    else:
        f = f[::-1]
    with pytest.raises(MeasureError):
        measure.integrated_noise(f, density, 10, 1e5)


# phase margin

def two_pole(f, gain, first, second):
    return gain / ((1 + 1j * f / first) * (1 + 1j * f / second))


def test_phase_margin_two_poles():
    f = np.logspace(0, 9, 451)
    pm, ugf, gain_db = measure.phase_margin(f, two_pole(f, 1000, 100, 1e6))
    # |T| = 1 solved for the exact unity-gain frequency
    x = np.roots([1 / (100 ** 2 * 1e12), 1 / 100 ** 2 + 1 / 1e12, 1 - 1e6])
    exact = math.sqrt(max(x.real))
    assert ugf == pytest.approx(exact, rel=2e-3)
    expected = 180 - math.degrees(math.atan(exact / 100) + math.atan(exact / 1e6))
    assert pm == pytest.approx(expected, abs=0.05)
    assert gain_db == pytest.approx(60.0, abs=1e-3)


def test_phase_margin_low_margin_loop():
    # second pole at the unity-gain frequency of the first: about 52 deg
    f = np.logspace(0, 8, 401)
    pm, ugf, _ = measure.phase_margin(f, two_pole(f, 1e4, 10, 1e5))
    assert ugf == pytest.approx(78.6e3, rel=5e-3)
    expected = 180 - math.degrees(math.atan(ugf / 10) + math.atan(ugf / 1e5))
    assert pm == pytest.approx(expected, abs=0.1)
    assert 50 < pm < 54


def test_phase_margin_unwraps_below_minus_180():
    # three poles at 1 kHz, gain 100: unity gain at 4.53 kHz, margin -52.7 deg
    f = np.logspace(0, 7, 701)
    pm, ugf, _ = measure.phase_margin(f, 100 / (1 + 1j * f / 1e3) ** 3)
    exact = 1e3 * math.sqrt(100 ** (2 / 3) - 1)
    assert ugf == pytest.approx(exact, rel=2e-3)
    assert pm == pytest.approx(180 - 3 * math.degrees(math.atan(exact / 1e3)), abs=0.1)
    assert pm < -50


def test_phase_margin_negative_return_ratio_fails():
    f = np.logspace(0, 9, 181)
    with pytest.raises(MeasureError, match="not positive"):
        measure.phase_margin(f, -two_pole(f, 1000, 100, 1e6))


def test_phase_margin_starting_below_unity_fails():
    f = np.logspace(0, 9, 181)
    with pytest.raises(MeasureError, match="below unity"):
        measure.phase_margin(f, two_pole(f, 0.5, 100, 1e6))


def test_phase_margin_never_crossing_fails():
    f = np.logspace(0, 3, 61)
    with pytest.raises(MeasureError, match="never falls"):
        measure.phase_margin(f, two_pole(f, 1000, 100, 1e6))


def test_phase_margin_nan_fails():
    f = np.logspace(0, 9, 181)
    loop = two_pole(f, 1000, 100, 1e6)
    loop[50] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        measure.phase_margin(f, loop)


# worst

@pytest.mark.parametrize("values", [[0.8, 1.1, 0.95], [1.1, 0.95, 0.8], [0.95, 0.8, 1.1]])
def test_worst_in_every_order(values):
    assert measure.worst(values, "max") == 1.1
    assert measure.worst(values, "min") == 0.8


def test_worst_of_two_in_both_orders():
    assert measure.worst([3.0, -2.0], "max") == 3.0
    assert measure.worst([-2.0, 3.0], "max") == 3.0
    assert measure.worst([3.0, -2.0], "min") == -2.0
    assert measure.worst([-2.0, 3.0], "min") == -2.0


@pytest.mark.parametrize("values, kind", [([], "max"), ([1.0, float("nan")], "min"), ([1.0], "mean")])
def test_worst_bad_input_fails(values, kind):
    with pytest.raises(MeasureError):
        measure.worst(values, kind)


# ramp figures

def ramp_record(delay=20e-6, shape=None, end=4e-3, v_end=1.2, done_at=2.0e-3, step=2.3e-6):
    t = np.arange(0, end, step)
    release = 0.1003e-3
    en = pwl(t, [(0, 0), (release - 10e-6, 0), (release + 10e-6, 1.2), (1, 1.2)])
    start = release + delay
    if shape is None:
        vso = pwl(t, [(0, 0), (start, 0), (start + 1e-3, v_end), (1, v_end)])
    else:
        vso = shape(t, start)
    done = pwl(t, [(0, 0), (done_at, 0), (done_at + 5e-6, 1.2), (1, 1.2)])
    return t, vso, done, en


def test_ramp_figures_two_ramps_from_the_generator():
    t, vso, done, en = cases.ramp_record()
    first, second = measure.ramp_figures(t, vso, done, en, 1.2)
    assert first["t1090"] == pytest.approx(0.96e-3 / 1.205, rel=1e-9)
    assert first["overshoot"] == pytest.approx(0.005, abs=1e-9)
    assert first["slope_early"] == pytest.approx(1.0, rel=1e-6)
    assert first["v_final"] == pytest.approx(1.2, abs=1e-12)
    assert second["t1090"] == pytest.approx(3.2e-3, rel=1e-9)
    assert second["overshoot"] == pytest.approx(0.0, abs=1e-9)
    assert (first["works"], second["works"]) == (1, 1)
    assert (first["done_edges"], second["done_edges"]) == (1, 1)


def test_ramp_figures_exponential_start_has_a_steep_early_slope():
    # 1.2 (1 - exp(-t/tau)): the slope at release is ln(9)/0.8 of the 10-90% mean
    tau = 0.5e-3

    def shape(t, start):
        return np.where(t > start, 1.2 * -np.expm1(-(t - start) / tau), 0.0)

    t, vso, done, en = ramp_record(shape=shape, end=8e-3, done_at=3e-3, step=1.3e-6)
    (ramp,) = measure.ramp_figures(t, vso, done, en, 1.2)
    assert ramp["t1090"] == pytest.approx(tau * math.log(9), rel=1e-3)
    window = 0.01 * math.log(9)
    expected = math.log(9) / 0.8 * -math.expm1(-window) / window
    assert ramp["slope_early"] == pytest.approx(expected, rel=0.01)


def test_ramp_figures_step_at_release_fails_function():
    t, vso, done, en = cases.ramp_record(step_at_release=True)
    first, second = measure.ramp_figures(t, vso, done, en, 1.2)
    assert first["slope_early"] > 4
    assert second["slope_early"] == pytest.approx(1.0, rel=1e-6)
    assert first["works"] == 0 and "before vso passes 90%" in first["reason"]
    assert second["works"] == 1


def test_ramp_figures_high_start_fails_function():
    def shape(t, start):
        return pwl(t, [(0, 0.06), (start, 0.06), (start + 1e-3, 1.2), (1, 1.2)])

    (ramp,) = measure.ramp_figures(*ramp_record(shape=shape), 1.2)
    assert ramp["works"] == 0 and "at release" in ramp["reason"]


@pytest.mark.parametrize("dip, works", [(0.001, 1), (0.005, 0)])
def test_ramp_figures_monotonic_within_noise(dip, works):
    def shape(t, start):
        return pwl(t, [(0, 0), (start, 0), (start + 0.4e-3, 0.5), (start + 0.45e-3, 0.5 - dip),
                       (start + 1e-3, 1.2), (1, 1.2)])

    (ramp,) = measure.ramp_figures(*ramp_record(shape=shape), 1.2)
    assert ramp["works"] == works
    if not works:
        assert "running maximum" in ramp["reason"]


@pytest.mark.parametrize("v_end, works", [(1.23, 1), (1.24, 0), (1.17, 1), (1.16, 0)])
def test_ramp_figures_final_value_window(v_end, works):
    (ramp,) = measure.ramp_figures(*ramp_record(v_end=v_end), 1.2)
    assert ramp["works"] == works


def test_ramp_figures_done_rising_twice_fails_function():
    t, vso, _, en = ramp_record()
    done = pwl(t, [(0, 0), (1.5e-3, 0), (1.51e-3, 1.2), (2e-3, 1.2), (2.01e-3, 0), (2.5e-3, 0),
                   (2.51e-3, 1.2), (1, 1.2)])
    (ramp,) = measure.ramp_figures(t, vso, done, en, 1.2)
    assert ramp["done_edges"] == 2
    assert ramp["works"] == 0 and "rises 2 times" in ramp["reason"]


def test_ramp_figures_done_never_rising_fails_function():
    t, vso, done, en = ramp_record()
    (ramp,) = measure.ramp_figures(t, vso, np.zeros_like(done), en, 1.2)
    assert ramp["done_edges"] == 0 and ramp["works"] == 0


def test_ramp_figures_threshold_follows_vddl():
    # ss_done reaching 0.5 V is a rise at VDDL = 0.8 V, and none at 1.2 V
    t, vso, _, en = ramp_record()
    done = pwl(t, [(0, 0), (2e-3, 0), (2.01e-3, 0.5), (1, 0.5)])
    (low,) = measure.ramp_figures(t, vso, done, en * 0.8 / 1.2, 0.8)
    (high,) = measure.ramp_figures(t, vso, done, en, 1.2)
    assert (low["done_edges"], high["done_edges"]) == (1, 0)


def test_ramp_figures_without_en_rise_fails():
    t, vso, done, en = ramp_record()
    with pytest.raises(MeasureError, match="EN never rises"):
        measure.ramp_figures(t, vso, done, np.zeros_like(en), 1.2)


def test_ramp_figures_dead_output_fails():
    t, vso, done, en = ramp_record()
    with pytest.raises(MeasureError, match="ramp 1"):
        measure.ramp_figures(t, np.zeros_like(vso), done, en, 1.2)


def test_ramp_figures_short_done_vector_fails():
    t, vso, done, en = ramp_record()
    with pytest.raises(MeasureError, match="done"):
        measure.ramp_figures(t, vso, done[:-3], en, 1.2)


# disable figures

def test_disable_figures_last_fall_below_50_mv():
    t, vso, en, vy = cases.disable_record()
    result = measure.disable_figures(t, vso, en, 1.2, vy)
    assert result["t_off"] == pytest.approx(6e-6 + 0.02 / 0.035 * 1e-6, rel=1e-9)
    assert result["vy_min"] == pytest.approx(0.0421, abs=1e-12)
    assert measure.disable_figures(t, vso, en, 1.2)["vy_min"] is None


def test_disable_figures_never_off_fails():
    t, vso, en, _ = cases.disable_record()
    with pytest.raises(MeasureError, match="still"):
        measure.disable_figures(t, np.maximum(vso, 0.06), en, 1.2)


def test_disable_figures_already_off_fails():
    t, vso, en, _ = cases.disable_record()
    with pytest.raises(MeasureError, match="already below"):
        measure.disable_figures(t, vso * 0.01, en, 1.2)


def test_disable_figures_without_en_fall_fails():
    t, vso, en, _ = cases.disable_record()
    with pytest.raises(MeasureError, match="no fall crossing"):
        measure.disable_figures(t, vso, np.full_like(en, 1.2), 1.2)


# power-up figures

@pytest.mark.parametrize("early, peak, flag", [(False, 0.037, 0), (True, 0.012, 1)])
def test_powerup_figures(early, peak, flag):
    t, vso, done, vdd, en, run = cases.powerup_record(early=early)
    result = measure.powerup_figures(t, vso, done, vdd, run, en, 1.2)
    assert result["vso_peak_before_release"] == pytest.approx(peak, abs=1e-12)
    assert result["early_done"] == flag
    assert result["release"] == pytest.approx(150.0037e-6, rel=1e-9)


def test_powerup_figures_without_release_fails():
    t, vso, done, vdd, en, run = cases.powerup_record()
    with pytest.raises(MeasureError, match="no rise crossing"):
        measure.powerup_figures(t, vso, done, vdd, run * 0.4, en, 1.2)


def test_powerup_figures_with_en_low_fails():
    t, vso, done, vdd, en, run = cases.powerup_record()
    with pytest.raises(MeasureError, match="EN"):
        measure.powerup_figures(t, vso, done, vdd, run, en * 0, 1.2)


def test_powerup_figures_without_supply_ramp_fails():
    t, vso, done, vdd, en, run = cases.powerup_record()
    with pytest.raises(MeasureError, match="VDD"):
        measure.powerup_figures(t, vso, done, np.full_like(vdd, 3.3), run, en, 1.2)


def test_powerup_release_while_vdd_ramps():
    # run follows vdd while vdd is too low to drive the reset, then the core is held,
    # and it is released at 1.5 V of vdd, below half of the final supply
    t = np.arange(0, 500e-6, 0.1e-6)
    vdd = np.interp(t, [0, 100e-6, 1], [0, 3.3, 3.3])
    en = np.minimum(vdd, 1.2)
    release = 45.45e-6
    run = np.where(t < 20e-6, vdd, np.where(t < release, 0.0, vdd))
    vso = np.interp(t, [0, release, release + 200e-6, 1], [0, 0, 1.2, 1.2])
    done = np.where(t > release + 250e-6, 1.2, 0.0)
    result = measure.powerup_figures(t, vso, done, vdd, run, en, 1.2)
    assert result["release"] == pytest.approx(release, abs=0.2e-6)
    assert result["early_done"] == 0


def test_powerup_run_following_a_low_vdd_is_no_release():
    # rst sits a little above an absent vdd, so run - vdd/2 rises through 0 as vdd starts, long
    # before the reset is driven; vso bumps while vdd is low and that bump is before the release
    t = np.arange(0, 500e-6, 0.1e-6)
    vdd = np.interp(t, [0, 5e-6, 105e-6, 1], [0, 0, 3.3, 3.3])
    en = np.full_like(t, 1.2)
    release = 145.45e-6
    run = np.where(t < 5e-6, -1e-3, np.where(t < 30e-6, vdd, np.where(t < release, 0.0, vdd)))
    vso = np.interp(t, [0, 10e-6, 12e-6, 14e-6, 20e-6, release, release + 200e-6, 1],
                    [0, 0, 0.3, 0.3, 0, 0, 1.2, 1.2])
    done = np.where(t > release + 250e-6, 1.2, 0.0)
    result = measure.powerup_figures(t, vso, done, vdd, run, en, 1.2)
    assert result["release"] == pytest.approx(release, abs=0.2e-6)
    assert result["vso_peak_before_release"] == pytest.approx(0.3, abs=1e-6)


# release step

def release_record(kick=-0.5, step=0.0, step_at=1e-6):
    """rst falls at 30 us; v starts at 3 mV, dips by kick as the switches open and rises at 100 V/s."""
    t = np.arange(0, 100e-6, 0.013e-6)
    rst = pwl(t, [(0, 3.3), (30e-6, 3.3), (30.01e-6, 0), (100e-6, 0)])
    v = 0.003 + np.clip(t - 30.005e-6, 0, None) * 100
    v = v + kick * np.exp(-np.clip(t - 30.005e-6, 0, None) / 0.2e-6) * (t > 30.005e-6)
    v = v + step * (t > 30.005e-6 + step_at)
    return t, v, rst


def test_release_rise_leaves_out_the_switch_kick():
    t, v, rst = release_record()
    release, rise = measure.release_rise(t, v, rst, 10e-6)
    assert release == pytest.approx(30.005e-6, abs=0.02e-6)
    assert rise == pytest.approx(5e-6 * 100, rel=0.02)


def test_release_rise_sees_a_step():
    t, v, rst = release_record(step=0.015)
    _, rise = measure.release_rise(t, v, rst, 10e-6)
    assert rise == pytest.approx(0.015 + 5e-6 * 100, rel=0.02)


def test_release_rise_ends_5_us_after_the_release():
    t, v, rst = release_record(step=0.015, step_at=6e-6)
    _, rise = measure.release_rise(t, v, rst, 10e-6)
    assert rise == pytest.approx(5e-6 * 100, rel=0.02)


def test_release_rise_without_release_fails():
    t, v, rst = release_record()
    with pytest.raises(MeasureError, match="no fall crossing"):
        measure.release_rise(t, v, rst[::-1].copy(), 10e-6)
    with pytest.raises(MeasureError, match="no fall crossing"):
        measure.release_rise(t, v, rst, 60e-6)


def test_release_rise_damaged_input_fails():
    t, v, rst = release_record()
    v[100] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        measure.release_rise(t, v, rst, 10e-6)
    with pytest.raises(MeasureError):
        measure.release_rise(t, v[:-5], rst, 10e-6)


# largest rise over a sliding window

def rise_record(slope=1.2e3, steps=()):
    """A ramp of slope V/s from 50 us, with (time, height) steps that each rise in 0.2 us."""
    t = np.arange(0, 400e-6, 0.37e-6)
    v = np.clip(t - 50e-6, 0, None) * slope
    for when, height in steps:
        v = v + height * np.clip((t - when) / 0.2e-6, 0, 1)
    return t, v


def test_window_rise_of_a_ramp_is_its_slope_times_the_width():
    t, v = rise_record()
    assert measure.window_rise(t, v, 60e-6, 160e-6, 5e-6) == pytest.approx(6e-3, rel=1e-6)


def test_window_rise_follows_the_slope():
    t, v = rise_record(slope=2.4e3)
    assert measure.window_rise(t, v, 60e-6, 160e-6, 5e-6) == pytest.approx(12e-3, rel=1e-6)


def test_window_rise_sees_a_step_on_the_ramp():
    t, v = rise_record(steps=[(100e-6, 0.015)])
    assert measure.window_rise(t, v, 60e-6, 160e-6, 5e-6) == pytest.approx(0.021, rel=1e-6)


def test_window_rise_takes_the_larger_step_in_either_order():
    for steps in ([(80e-6, 0.004), (120e-6, 0.015)], [(80e-6, 0.015), (120e-6, 0.004)]):
        t, v = rise_record(slope=0.0, steps=steps)
        assert measure.window_rise(t, v, 60e-6, 160e-6, 5e-6) == pytest.approx(0.015, rel=1e-6)


def test_window_rise_of_a_fall_is_negative():
    t, v = rise_record(slope=-1.2e3)
    assert measure.window_rise(t, v, 60e-6, 160e-6, 5e-6) == pytest.approx(-6e-3, rel=1e-6)


def test_window_rise_ignores_a_step_outside_the_window():
    t, v = rise_record(slope=0.0, steps=[(200e-6, 0.015)])
    assert measure.window_rise(t, v, 60e-6, 160e-6, 5e-6) == pytest.approx(0.0, abs=1e-12)


def test_window_rise_shorter_than_its_width_fails():
    t, v = rise_record()
    with pytest.raises(MeasureError, match="shorter than"):
        measure.window_rise(t, v, 60e-6, 63e-6, 5e-6)


def test_window_rise_outside_the_record_fails():
    t, v = rise_record()
    with pytest.raises(MeasureError, match="outside the record"):
        measure.window_rise(t, v, 350e-6, 450e-6, 5e-6)


# restarts

def restart_record(step=0.0):
    """A ramp of 1.2 V in 1 ms cut at 0.4 ms, then a full ramp and one after settling."""
    t = np.arange(0, 4.5e-3, 0.9e-6)
    resets = [(0.4e-3, 0.41e-3), (2.5e-3, 2.51e-3)]
    rst = np.where(t < 10e-6, 3.3, 0.0)
    for start, stop in resets:
        rst = np.where((t >= start) & (t < stop), 3.3, rst)
    releases = [10e-6] + [stop for _, stop in resets]
    vso = np.zeros_like(t)
    done = np.zeros_like(t)
    for number, release in enumerate(releases):
        end = resets[number][0] if number < len(resets) else t[-1] + 1
        inside = (t >= release) & (t < end)
        ramp = np.clip((t - release) / 1e-3, 0, 1) * 1.2
        if number > 0:
            ramp = np.where(t - release < 1e-6, ramp, ramp + step)
        vso = np.where(inside, np.minimum(ramp, 1.2), vso)
        done = np.where(inside & (ramp >= 1.14), 1.2, done)
    return t, vso, done, rst


def test_restart_figures_on_clean_restarts():
    result = measure.restart_figures(*restart_record(), 1.2)
    assert result["segments"] == 3
    assert result["complete"] == 2
    assert result["slope_early"] == pytest.approx(1.0, rel=0.02)
    assert result["overshoot"] == pytest.approx(0.0, abs=1e-9)
    assert result["done_errors"] == 0


def test_restart_figures_see_a_step_at_release():
    result = measure.restart_figures(*restart_record(step=0.2), 1.2)
    assert result["slope_early"] > 10


def test_restart_figures_count_a_stray_done_edge():
    t, vso, done, rst = restart_record()
    done = np.where((t > 0.2e-3) & (t < 0.25e-3), 1.2, done)
    assert measure.restart_figures(t, vso, done, rst, 1.2)["done_errors"] == 1


def test_restart_figures_need_a_settled_end():
    t, vso, done, rst = restart_record()
    with pytest.raises(MeasureError, match="settles at"):
        measure.restart_figures(t, vso * 0.5, done, rst, 1.2)


# rising fall and release delay

def test_rising_fall_sees_a_dip_before_the_final_value():
    t = np.arange(0, 2e-3, 1.1e-6)
    v = pwl(t, [(0, 0), (0.5e-3, 0.6), (0.505e-3, 0.6), (0.51e-3, 0.595), (0.52e-3, 0.595), (1.2e-3, 1.2),
                (1.3e-3, 1.205), (1.4e-3, 1.2), (1, 1.2)])
    assert measure.rising_fall(t, v, 0, t[-1], 1.2) == pytest.approx(0.005, abs=1e-5)


def test_rising_fall_leaves_out_the_settling_of_an_overshoot():
    t = np.arange(0, 2e-3, 1.1e-6)
    v = pwl(t, [(0, 0), (1.2e-3, 1.2), (1.3e-3, 1.208), (1.4e-3, 1.2), (1, 1.2)])
    assert measure.rising_fall(t, v, 0, t[-1], 1.2) == pytest.approx(0.0, abs=1e-9)


def test_ramp_figures_carry_the_fall():
    t, vso, done, en = cases.ramp_record()
    ramps = measure.ramp_figures(t, vso, done, en, 1.2)
    assert [record["fall"] for record in ramps] == pytest.approx([0.0, 0.0], abs=1e-9)


def test_release_delays_from_each_en_rise():
    t = np.arange(0, 1e-3, 0.3e-6)
    en = pwl(t, [(0, 0), (20e-6, 0), (20.01e-6, 1.2), (500e-6, 1.2), (500.01e-6, 0), (520e-6, 0),
                 (520.01e-6, 1.2), (1, 1.2)])
    ramp_en = pwl(t, [(0, 0), (35e-6, 0), (35.01e-6, 1.2), (500e-6, 1.2), (500.01e-6, 0), (538e-6, 0),
                      (538.01e-6, 1.2), (1, 1.2)])
    assert measure.release_delays(t, en, ramp_en, 1.2) == pytest.approx([15e-6, 18e-6], abs=0.01e-6)


def test_release_delays_without_ramp_en_fail():
    t = np.arange(0, 1e-3, 0.3e-6)
    en = pwl(t, [(0, 0), (20e-6, 0), (20.01e-6, 1.2), (1, 1.2)])
    with pytest.raises(MeasureError, match="ramp_en does not rise"):
        measure.release_delays(t, en, np.zeros_like(t), 1.2)


# vdd dip

def dip_record(cleared=True, early=False, left=0.0):
    t = np.arange(0, 6e-3, 0.9e-6)
    vdd = pwl(t, [(0, 3.3), (1.4e-3, 3.3), (1.41e-3, 0), (1.51e-3, 0), (1.52e-3, 3.3), (1, 3.3)])
    release = 1.5403e-3
    rst = pwl(t, [(0, 0), (1.401e-3, 0), (1.402e-3, 3.0), (1.41e-3, 0), (1.51e-3, 0), (1.52e-3, 3.3),
                  (release - 0.1e-6, 3.3), (release + 0.1e-6, 0), (1, 0)])
    run = vdd - rst
    vso = pwl(t, [(0, 1.2), (1.403e-3, 1.2), (1.42e-3, left), (1.512e-3, left), (1.514e-3, left + 0.02),
                  (1.516e-3, left + 0.02), (1.52e-3, left), (release, left), (release + 4e-3, 1.2), (1, 1.2)])
    corners = [(0, 1.2)]
    if cleared:
        corners += [(1.403e-3, 1.2), (1.4031e-3, 0)]
        if early:
            corners += [(release + 1e-3, 0), (release + 1.0001e-3, 1.2), (release + 1.1e-3, 1.2),
                        (release + 1.1001e-3, 0)]
        corners += [(release + 3.8e-3, 0), (release + 3.8001e-3, 1.2)]
    corners += [(1, 1.2)]
    return t, vso, pwl(t, corners), vdd, run


def dip_logic(t):
    # en, ramp_en and ready cross 0.6 V at 20 us, 41.5 us and 1.402 ms, each midway along an
    # edge that spans two samples
    en = pwl(t, [(0, 0), (19e-6, 0), (21e-6, 1.2), (1, 1.2)])
    ramp_en = pwl(t, [(0, 0), (40.5e-6, 0), (42.5e-6, 1.2), (1, 1.2)])
    ready = pwl(t, [(0, 0), (55e-6, 0), (55.01e-6, 1.2), (1.4012e-3, 1.2), (1.4028e-3, 0), (1.5403e-3, 0),
                    (1.5404e-3, 1.2), (1, 1.2)])
    return ready, en, ramp_en


def test_dip_figures_on_a_clean_restart():
    t, vso, done, vdd, run = dip_record()
    result = measure.dip_figures(t, vso, done, vdd, run, 1.2)
    assert result["release"] == pytest.approx(1.5403e-3, abs=0.2e-6)
    assert result["vso_step"] == pytest.approx(0.02, abs=1e-6)
    assert (result["done_cleared"], result["early_done"], result["done_after"]) == (1, 0, 1)
    assert result["t1090"] == pytest.approx(3.2e-3, rel=1e-3)


@pytest.mark.parametrize("cleared, early, flags", [(False, False, (0, 1, 1)), (True, True, (1, 1, 1))])
def test_dip_figures_flag_done(cleared, early, flags):
    t, vso, done, vdd, run = dip_record(cleared=cleared, early=early)
    result = measure.dip_figures(t, vso, done, vdd, run, 1.2)
    assert (result["done_cleared"], result["early_done"], result["done_after"]) == flags


def test_dip_figures_see_a_charge_left_on_vso():
    t, vso, done, vdd, run = dip_record(left=0.3)
    assert measure.dip_figures(t, vso, done, vdd, run, 1.2)["vso_step"] == pytest.approx(0.32, abs=1e-6)


def test_dip_figures_without_a_dip_fail():
    t, vso, done, vdd, run = dip_record()
    with pytest.raises(MeasureError, match="no fall crossing"):
        measure.dip_figures(t, vso, done, np.full_like(vdd, 3.3), run, 1.2)


# ss_done clear after the core's reset

def clear_record(reset=20e-6, cleared=25e-6):
    # edges of 2 us, so that each crossing lies midway along a straight piece
    t = np.arange(0, 100e-6, 0.37e-6)
    ready = pwl(t, [(0, 1.2), (reset, 1.2), (reset + 2e-6, 0), (1, 0)])
    done = pwl(t, [(0, 1.2), (cleared, 1.2), (cleared + 2e-6, 0), (1, 0)])
    return t, ready, done


@pytest.mark.parametrize("cleared, delay", [(22e-6, 2e-6), (26e-6, 6e-6)])
def test_clear_delay_from_the_fall_of_ready(cleared, delay):
    t, ready, done = clear_record(cleared=cleared)
    assert measure.clear_delay(t, ready, done, 1.2, 10e-6) == pytest.approx(delay, abs=1e-9)


def test_clear_delay_is_zero_when_ss_done_falls_first():
    t, ready, done = clear_record(cleared=15e-6)
    assert measure.clear_delay(t, ready, done, 1.2, 10e-6) == 0.0


def test_clear_delay_without_a_fall_of_ss_done_fails():
    t, ready, _ = clear_record()
    with pytest.raises(MeasureError, match="no fall crossing"):
        measure.clear_delay(t, ready, np.full_like(t, 1.2), 1.2, 10e-6)


def test_clear_delay_with_ready_inverted_fails():
    t, ready, done = clear_record()
    with pytest.raises(MeasureError, match="no fall crossing"):
        measure.clear_delay(t, 1.2 - ready, done, 1.2, 10e-6)


def test_clear_delay_needs_ss_done_high_at_the_start():
    t, ready, done = clear_record()
    with pytest.raises(MeasureError, match="no finished ramp"):
        measure.clear_delay(t, ready, done, 1.2, 40e-6)


@pytest.mark.parametrize("garble", ["nan", "short"])
def test_clear_delay_refuses_a_garbled_ready(garble):
    t, ready, done = clear_record()
    if garble == "nan":
        ready[100] = np.nan
    else:
        ready = ready[:-1]
    with pytest.raises(MeasureError):
        measure.clear_delay(t, ready, done, 1.2, 10e-6)

# supervisor thresholds

@pytest.mark.parametrize("rise, fall", [(2.9, 2.83), (2.85, 2.8)])
def test_supervisor_thresholds_are_exact(rise, fall):
    t, vdd, ok, _, _ = cases.supervisor_record(rise, fall)
    result = measure.supervisor_thresholds(t, vdd, ok)
    assert result["rise"] == pytest.approx(rise, abs=1e-4)
    assert result["fall"] == pytest.approx(fall, abs=1e-4)
    assert result["hysteresis"] == pytest.approx(rise - fall, abs=2e-4)
    assert (result["edges_up"], result["edges_down"]) == (1, 1)


def test_supervisor_glitch_on_the_way_up_is_counted():
    t, vdd, ok, _, _ = cases.supervisor_record(glitch=True)
    result = measure.supervisor_thresholds(t, vdd, ok)
    assert result["edges_up"] == 3
    assert result["rise"] == pytest.approx(2.9, abs=1e-4)


def test_supervisor_with_swapped_output_fails():
    t, vdd, ok, _, _ = cases.supervisor_record()
    with pytest.raises(MeasureError, match="never falls"):
        measure.supervisor_thresholds(t, vdd, vdd - ok)


def test_supervisor_without_a_turn_fails():
    t, vdd, ok, _, _ = cases.supervisor_record()
    up = t <= 2e-3
    with pytest.raises(MeasureError, match="does not rise and fall"):
        measure.supervisor_thresholds(t[up], vdd[up], ok[up])


def test_supervisor_count_rises_ignores_vdd_near_zero():
    t, vdd, ok, unbiased, _ = cases.supervisor_record(glitch=True)
    assert measure.count_rises(t, vdd, unbiased + 1e-3) == 0
    assert measure.count_rises(t, vdd, ok) == 2


# sag

@pytest.mark.parametrize("trip, margin, deviation", [(2.8, 0.25, 0.0), (2.58, 0.03, -0.0048), (2.5, -0.05, -0.024)])
def test_sag_figures_known_answers(trip, margin, deviation):
    t, vdd, vso, ok = cases.sag_record(trip)
    result = measure.sag_figures(t, vdd, vso, ok)
    assert result["level"] == pytest.approx(2.55, abs=1e-4)
    assert result["trip"] == pytest.approx(trip, abs=1e-4)
    assert result["margin"] == pytest.approx(margin, abs=2e-4)
    assert result["deviation"] == pytest.approx(deviation, abs=1e-5)


def test_sag_with_a_rising_vso_finds_the_same_level():
    t, vdd, vso, ok = cases.sag_record()
    result = measure.sag_figures(t, vdd, 2.4 - vso, ok)
    assert result["level"] == pytest.approx(2.55, abs=1e-4)


@pytest.mark.parametrize("damage, message", [("flat", "never sags"), ("still", "never moves"),
                                             ("no trip", "no fall crossing")])
def test_sag_failures(damage, message):
    t, vdd, vso, ok = cases.sag_record()
    if damage == "flat":
        vdd = np.full_like(t, 3.3)
    elif damage == "still":
        vso = np.full_like(t, 1.2)
    else:
        ok = vdd.copy()
    with pytest.raises(MeasureError, match=message):
        measure.sag_figures(t, vdd, vso, ok)


# brown-out

def test_brownout_figures_on_clean_restarts():
    t, vso, done, vdd, rst, x, y = cases.brownout_record()
    result = measure.brownout_figures(t, vso, done, vdd, rst, 1.2, x, y)
    assert result["releases"] == 3
    assert result["overshoot"] == pytest.approx(0.003, abs=1e-6)
    assert result["slope_early"] == pytest.approx(1.0, abs=0.02)
    assert result["done_low"] == pytest.approx(22e-6, abs=0.05e-6)
    assert result["done_errors"] == 0
    assert result["v_release"] == pytest.approx(0.0, abs=1e-6)
    assert result["plates"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("clear_b, clear_c", [(22e-6, 7e-6), (7e-6, 22e-6)])
def test_brownout_takes_the_longest_done_window_in_either_order(clear_b, clear_c):
    t, vso, done, vdd, rst, x, y = cases.brownout_record(clear_b, clear_c)
    result = measure.brownout_figures(t, vso, done, vdd, rst, 1.2, x, y)
    assert result["done_low"] == pytest.approx(22e-6, abs=0.05e-6)


def test_brownout_step_at_a_release_raises_the_early_slope():
    t, vso, done, vdd, rst, x, y = cases.brownout_record(step=0.1)
    assert measure.brownout_figures(t, vso, done, vdd, rst, 1.2, x, y)["slope_early"] > 5


def test_brownout_plates_left_charged():
    t, vso, done, vdd, rst, x, y = cases.brownout_record(left=0.03)
    assert measure.brownout_figures(t, vso, done, vdd, rst, 1.2, x, y)["plates"] == pytest.approx(0.03, abs=1e-6)


def test_brownout_early_done_counts_as_time_low():
    t, vso, done, vdd, rst, x, y = cases.brownout_record(early=True)
    result = measure.brownout_figures(t, vso, done, vdd, rst, 1.2, x, y)
    assert result["done_errors"] == 0
    assert result["done_low"] == pytest.approx(398.5e-6 + 7e-6, abs=0.1e-6)


def test_brownout_done_never_cleared():
    t, vso, done, vdd, rst, x, y = cases.brownout_record()
    held = np.where(t > 1.2e-3, 1.2, done)
    result = measure.brownout_figures(t, vso, held, vdd, rst, 1.2, x, y)
    assert result["done_errors"] == 2
    assert result["done_low"] > 0.9e-3


@pytest.mark.parametrize("damage, message", [("no release", "no ramp"), ("vdd", "same level"),
                                             ("settle", "settles at")])
def test_brownout_failures(damage, message):
    t, vso, done, vdd, rst, x, y = cases.brownout_record()
    if damage == "no release":
        rst = vdd.copy()
    elif damage == "vdd":
        vdd = vdd * np.where(t > 5e-3, 0.9, 1.0)
    else:
        vso = vso * 0.9
    with pytest.raises(MeasureError, match=message):
        measure.brownout_figures(t, vso, done, vdd, rst, 1.2, x, y)


def test_brownout_second_done_rise_in_a_ramp_is_an_error():
    t, vso, done, vdd, rst, x, y = cases.brownout_record()
    pulsed = np.where((t > 1.52e-3) & (t < 1.53e-3), 0.0, done)
    assert measure.brownout_figures(t, vso, pulsed, vdd, rst, 1.2, x, y)["done_errors"] == 1


# line steps

@pytest.mark.parametrize("down, up", [(-0.053, 0.047), (-0.031, 0.047)])
def test_line_step_known_answers_either_larger(down, up):
    t, vdd, vso, ready = cases.line_step_record(down, up)
    result = measure.line_step_figures(t, vdd, vso, ready, 1.2)
    assert result["down"] == pytest.approx(down, abs=1e-6)
    assert result["up"] == pytest.approx(up, abs=1e-6)
    assert result["excursion"] == pytest.approx(max(-down, up), abs=1e-6)
    assert result["shift"] == pytest.approx(-0.0003, abs=1e-6)
    assert result["settled"] == pytest.approx(1.2, abs=1e-7)


def test_line_step_keeps_the_sign_of_each_step():
    t, vdd, vso, ready = cases.line_step_record(0.02, -0.06)
    result = measure.line_step_figures(t, vdd, vso, ready, 1.2)
    assert (result["down"], result["up"]) == (pytest.approx(0.02, abs=1e-6), pytest.approx(-0.06, abs=1e-6))
    assert result["excursion"] == pytest.approx(0.06, abs=1e-6)


@pytest.mark.parametrize("damage, message", [("reset", "core was reset"), ("flat", "never steps"),
                                             ("stays low", "does not return"), ("early", "settled record")])
def test_line_step_failures(damage, message):
    t, vdd, vso, ready = cases.line_step_record(reset=damage == "reset")
    if damage == "flat":
        vdd = np.full_like(t, 3.6)
    elif damage == "stays low":
        vdd = np.where(t > 100e-6, 3.0, vdd)
    elif damage == "early":
        vdd = np.where((t > 10e-6) & (t < 12e-6), 3.5, vdd)
    with pytest.raises(MeasureError, match=message):
        measure.line_step_figures(t, vdd, vso, ready, 1.2)


def test_line_step_ramp_known_answers():
    record = measure.line_step_ramp_figures(*cases.line_step_ramp_record(), 1.2)
    assert record["fall"] == pytest.approx(0.004, abs=1e-6)
    assert record["overshoot"] == pytest.approx(0.003, abs=1e-6)
    assert record["t1090"] == pytest.approx(0.96e-3, rel=1e-4)
    assert (record["step_down"], record["step_up"]) == (pytest.approx(400.5e-6), pytest.approx(800.5e-6))
    assert record["works"] == 0 and "running maximum" in record["reason"]


@pytest.mark.parametrize("down_at, up_at", [(100e-6, 800e-6), (400e-6, 1.5e-3)])
def test_line_step_ramp_steps_outside_the_ramp_fail(down_at, up_at):
    with pytest.raises(MeasureError, match="not inside"):
        measure.line_step_ramp_figures(*cases.line_step_ramp_record(down_at, up_at), 1.2)


def test_line_step_ramp_reset_fails():
    t, vso, done, en, vdd, ready = cases.line_step_ramp_record()
    ready = np.where((t > 1e-3) & (t < 1.01e-3), 0.0, ready)
    with pytest.raises(MeasureError, match="core was reset"):
        measure.line_step_ramp_figures(t, vso, done, en, vdd, ready, 1.2)

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cases import make_cases as cases
from himslope import post

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


@pytest.fixture(autouse=True)
def clean_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDDL", raising=False)


def run(capsys, *argv):
    code = post.main([str(arg) for arg in argv])
    out, err = capsys.readouterr()
    return code, out, err


def figures(out):
    pairs = []
    for line in out.splitlines():
        match = FIGURE.match(line)
        assert match, f"stray line on stdout: {line!r}"
        pairs.append((match.group(1), float(match.group(2))))
    return pairs


def assert_figures(out, expected, rel=1e-5, abs=1e-9):
    found = figures(out)
    assert [name for name, _ in found] == [name for name, _ in expected]
    for (name, value), (_, target) in zip(found, expected):
        assert value == pytest.approx(target, rel=rel, abs=abs), name


def test_ramp_prints_every_ramp(capsys):
    code, out, err = run(capsys, "ramp", "--dir", CASES / "good", "--vddl", "1.2")
    assert code == 0, err
    assert_figures(out, [("t1090_ms", 0.96 / 1.205), ("overshoot_mv", 5.0), ("slope_early", 1.0),
                         ("t1090_ms", 3.2), ("overshoot_mv", 0.0), ("slope_early", 1.0),
                         ("works", 1), ("ramps", 2)])


def test_ramp_reads_the_environment(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "ascii"))
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    code, out, err = run(capsys, "ramp")
    assert code == 0, err
    assert figures(out)[-2:] == [("works", 1.0), ("ramps", 2.0)]


def test_ramp_function_failure_is_a_figure(capsys):
    code, out, err = run(capsys, "ramp", "--dir", CASES / "failing", "--vddl", "1.2")
    assert code == 0, err
    found = figures(out)
    assert found[2][0] == "slope_early" and found[2][1] > 4
    assert found[-2:] == [("works", 0.0), ("ramps", 2.0)]
    assert "ramp 1 fails" in err and "90%" in err


@pytest.mark.parametrize("folder", ["truncated", "short", "garbled", "nan", "missing", "ascii_truncated"])
def test_ramp_damaged_file_fails(capsys, folder):
    code, out, err = run(capsys, "ramp", "--dir", CASES / folder, "--vddl", "1.2")
    assert code != 0
    assert out == ""
    assert err.startswith("error: ramp:")


def test_ramp_without_vddl_fails(capsys):
    code, out, err = run(capsys, "ramp", "--dir", CASES / "good")
    assert code != 0 and out == ""
    assert "SIGNOFF_VDDL" in err


def test_ramp_with_unreadable_vddl_fails(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDL", "{vddl}")
    code, out, err = run(capsys, "ramp", "--dir", CASES / "good")
    assert code != 0 and out == "" and "not a number" in err


def test_without_run_folder_fails(capsys):
    code, out, err = run(capsys, "noise")
    assert code != 0 and out == "" and "SIGNOFF_DIR" in err


def test_missing_run_folder_fails(capsys, tmp_path):
    code, out, err = run(capsys, "noise", "--dir", tmp_path / "absent")
    assert code != 0 and out == "" and "does not exist" in err


def test_empty_run_folder_fails(capsys, tmp_path):
    code, out, err = run(capsys, "noise", "--dir", tmp_path)
    assert code != 0 and out == "" and "noise.raw" in err


def test_disable(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    code, out, err = run(capsys, "disable", "--dir", CASES / "good")
    assert code == 0, err
    assert_figures(out, [("t_off_us", 6 + 0.02 / 0.035), ("vy_min_mv", 42.1)])


def test_disable_without_vy(capsys):
    code, out, err = run(capsys, "disable", "--dir", CASES / "novy", "--vddl", "1.2")
    assert code == 0, err
    assert_figures(out, [("t_off_us", 6 + 0.02 / 0.035)])
    assert "v(y)" in err


def test_noise(capsys):
    code, out, err = run(capsys, "noise", "--dir", CASES / "good")
    assert code == 0, err
    expected = math.sqrt(2.5e-13 * (1e3 * math.log(100) + 99e3)) * 1e6
    assert_figures(out, [("vn_uvrms", expected)])


def test_loop(capsys):
    code, out, err = run(capsys, "loop", "--name", "vti_loop", "--dir", CASES / "good")
    assert code == 0, err
    ugf = 99504.0
    pm = 180 - math.degrees(math.atan(ugf / 100) + math.atan(ugf / 1e6))
    assert_figures(out, [("pm_deg", pm), ("ugf_hz", ugf), ("gain_db", 60.0)], rel=2e-3, abs=1e-3)


def test_loop_with_wrong_sign_fails(capsys):
    code, out, err = run(capsys, "loop", "--name", "vti_loop", "--dir", CASES / "flipped")
    assert code != 0 and out == "" and "not positive" in err


@pytest.mark.parametrize("argv", [[], ["--name", "../good/vti_loop"], ["--name", "absent"]])
def test_loop_name_problems_fail(capsys, argv):
    code, out, err = run(capsys, "loop", "--dir", CASES / "good", *argv)
    assert code != 0 and out == "" and err.startswith("error: loop:")


def test_loop_from_a_real_plot_fails(capsys, tmp_path):
    (tmp_path / "ramp.raw").write_bytes((CASES / "good" / "ramp.raw").read_bytes())
    code, out, err = run(capsys, "loop", "--name", "ramp", "--dir", tmp_path)
    assert code != 0 and out == ""


@pytest.mark.parametrize("folder, step, early", [("good", 37.0, 0), ("early", 12.0, 1)])
def test_powerup(capsys, folder, step, early):
    code, out, err = run(capsys, "powerup", "--dir", CASES / folder, "--vddl", "1.2")
    assert code == 0, err
    assert_figures(out, [("vso_step_mv", step), ("early_done", early)])


def command(*argv, env_extra=None):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(env_extra or {})
    return subprocess.run([sys.executable, "-m", "himslope.post", *map(str, argv)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def test_command_line_prints_figures():
    result = command("ramp", env_extra={"SIGNOFF_DIR": str(CASES / "good"), "SIGNOFF_VDDL": "1.2"})
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)[-1] == ("ramps", 2.0)


def test_command_line_fails_on_a_truncated_file():
    result = command("ramp", "--dir", CASES / "truncated", "--vddl", "1.2")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "truncated" in result.stderr


def test_command_line_rejects_an_unknown_kind():
    result = command("psrr", "--dir", CASES / "good")
    assert result.returncode != 0 and result.stdout == ""


def start_record(ramps=1, step=0.0):
    """Fresh starts released 11 us after EN rises, with vso_int kicked down 0.5 V as rst falls.

    vso_int carries step from 1 us after each release. vso carries it as a bump from 20 us after
    the release, gone by 60 us, as the buffer would pass it on once its loop has caught up.
    """
    t = np.arange(0, 1.3e-3 * ramps, 0.7e-6)
    en = np.zeros_like(t)
    rst = np.full_like(t, 3.3)
    vso = np.full_like(t, 0.003)
    vso_int = np.zeros_like(t)
    done = np.zeros_like(t)
    for number in range(ramps):
        start = 20e-6 + 1.3e-3 * number
        release = start + 11e-6
        stop = t[-1] + 1 if number == ramps - 1 else start + 1.25e-3
        inside = (t >= start) & (t < stop)
        after = inside & (t >= release)
        en = np.where(inside, 1.2, en)
        rst = np.where(inside, np.interp(t, [release - 2e-6, release + 2e-6], [3.3, 0.0]), rst)
        ramp = 0.003 + np.clip((t - release) / 1e-3, 0, 1) * 1.197
        bump = step * np.interp(t - release, [19.9e-6, 20e-6, 60e-6], [0.0, 1.0, 0.0])
        vso = np.where(inside, ramp + bump, vso)
        kick = -0.5 * np.exp(-np.clip(t - release, 0, None) / 0.2e-6)
        vso_int = np.where(after, ramp - 0.003 + kick + step * (t >= release + 1e-6), vso_int)
        done = np.where(inside & (ramp >= 1.14), 1.2, done)
    return t, vso, done, en, rst, vso_int


START_NAMES = ["v(vso)", "v(ss_done)", "v(en)", "v(rst)", "v(vso_int)"]


def write_raw(folder, name, names, columns):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_bytes(cases.transient(names, columns))


def test_start_prints_one_ramp_and_its_release_figures(capsys, tmp_path):
    write_raw(tmp_path, "start.raw", START_NAMES, list(start_record()))
    code, out, err = run(capsys, "start", "--dir", tmp_path, "--vddl", "1.2")
    assert code == 0, err
    found = dict(figures(out))
    assert list(found) == ["t1090_ms", "int_rise_5us_mv", "vso_rise_5us_mv", "slope_early", "works"]
    assert found["t1090_ms"] == pytest.approx(0.8, rel=1e-2)
    assert found["int_rise_5us_mv"] == pytest.approx(1.197 * 5, rel=0.03)
    assert found["vso_rise_5us_mv"] == pytest.approx(1.197 * 5, rel=1e-3)
    assert found["works"] == 1


def test_start_sees_a_15_mv_release_step_and_bump(capsys, tmp_path):
    write_raw(tmp_path, "start.raw", START_NAMES, list(start_record(step=0.015)))
    code, out, err = run(capsys, "start", "--dir", tmp_path, "--vddl", "1.2")
    assert code == 0, err
    found = dict(figures(out))
    assert found["int_rise_5us_mv"] == pytest.approx(15 + 1.197 * 5, rel=0.03)
    # the best 5 us end at the bump's peak, which the 0.7 us samples only come near
    assert found["vso_rise_5us_mv"] == pytest.approx(1.197 * 5 + 15, rel=5e-3)


def test_start_without_vso_int_fails(capsys, tmp_path):
    t, vso, done, en, rst, _ = start_record()
    write_raw(tmp_path, "start.raw", START_NAMES[:4], [t, vso, done, en, rst])
    code, out, err = run(capsys, "start", "--dir", tmp_path, "--vddl", "1.2")
    assert code == 1 and out == ""
    assert "v(vso_int)" in err


def test_start_refuses_two_ramps(capsys, tmp_path):
    write_raw(tmp_path, "start.raw", START_NAMES, list(start_record(2)))
    code, out, err = run(capsys, "start", "--dir", tmp_path, "--vddl", "1.2")
    assert code == 1
    assert "exactly one" in err


def test_restart_checks_the_number_of_releases(capsys, tmp_path):
    t, vso, done, en, rst, _ = start_record(2)
    write_raw(tmp_path, "restart.raw", ["v(vso)", "v(ss_done)", "v(rst)"], [t, vso, done, rst])
    code, out, err = run(capsys, "restart", "--dir", tmp_path, "--vddl", "1.2", "--releases", "2")
    assert code == 0, err
    found = dict(figures(out))
    assert found["releases"] == 2
    assert found["done_errors"] == 0
    code, out, err = run(capsys, "restart", "--dir", tmp_path, "--vddl", "1.2", "--releases", "3")
    assert code == 1
    assert "the bench makes 3" in err


def test_ramp_prints_the_release_delays(capsys, tmp_path):
    t, vso, done, en = cases.ramp_record()
    ramp_en = np.interp(t - 15e-6, t, en, left=0.0)
    write_raw(tmp_path, "ramp.raw", ["v(vso)", "v(ss_done)", "v(en)", "v(ramp_en)"], [t, vso, done, en, ramp_en])
    code, out, err = run(capsys, "ramp", "--dir", tmp_path, "--vddl", "1.2")
    assert code == 0, err
    found = figures(out)
    assert [name for name, _ in found[-2:]] == ["release_us", "release_us"]
    assert [value for _, value in found[-2:]] == pytest.approx([15.0, 15.0], abs=0.05)


def test_range_prints_both_ramps(capsys, tmp_path):
    write_raw(tmp_path, "ramp.raw", ["v(vso)", "v(ss_done)", "v(en)"], list(cases.ramp_record()))
    code, out, err = run(capsys, "range", "--dir", tmp_path, "--vddl", "1.2")
    assert code == 0, err
    assert_figures(out, [("t1090_first_ms", 0.96 / 1.205), ("t1090_second_ms", 3.2), ("fall_mv", 0.0),
                         ("overshoot_mv", 5.0), ("works", 1)])


def test_range_refuses_one_ramp(capsys, tmp_path):
    write_raw(tmp_path, "ramp.raw", ["v(vso)", "v(ss_done)", "v(en)"], list(start_record()[:4]))
    code, out, err = run(capsys, "range", "--dir", tmp_path, "--vddl", "1.2")
    assert code == 1
    assert "the bench makes 2" in err


DIP_NAMES = ["v(vso)", "v(ss_done)", "v(vdd)", "run", "v(ready)", "v(en)", "v(ramp_en)"]


# SS_DONE of the dip record crosses 0.6 V between its samples at 1.4022 and 1.4031 ms, 0.65 us after ready
def test_dip_prints_its_figures(capsys, tmp_path):
    from test_measure import dip_logic, dip_record
    record = list(dip_record())
    write_raw(tmp_path, "dip.raw", DIP_NAMES, record + list(dip_logic(record[0])))
    code, out, err = run(capsys, "dip", "--dir", tmp_path, "--vddl", "1.2", "--run", "run")
    assert code == 0, err
    assert_figures(out, [("vso_step_mv", 20.0), ("done_cleared", 1), ("early_done", 0), ("done_after", 1),
                         ("t1090_ms", 3.2), ("done_clear_ns", 650.0), ("release_us", 21.5)], rel=1e-3, abs=0.01)


def test_dip_leaves_out_the_clear_time_of_an_ss_done_kept_high(capsys, tmp_path):
    from test_measure import dip_logic, dip_record
    record = list(dip_record(cleared=False))
    write_raw(tmp_path, "dip.raw", DIP_NAMES, record + list(dip_logic(record[0])))
    code, out, err = run(capsys, "dip", "--dir", tmp_path, "--vddl", "1.2", "--run", "run")
    assert code == 0, err
    found = dict(figures(out))
    assert "done_clear_ns" not in found
    assert found["done_cleared"] == 0
    assert "done_clear_ns is not printed" in err


def test_dip_needs_ready_in_the_record(capsys, tmp_path):
    from test_measure import dip_logic, dip_record
    record = list(dip_record())
    _, en, ramp_en = dip_logic(record[0])
    write_raw(tmp_path, "dip.raw", DIP_NAMES[:4] + DIP_NAMES[5:], record + [en, ramp_en])
    code, out, err = run(capsys, "dip", "--dir", tmp_path, "--vddl", "1.2", "--run", "run")
    assert code == 1
    assert "v(ready)" in err



def test_supervisor_prints_its_thresholds(capsys, tmp_path):
    write_raw(tmp_path, "sup_dc.raw", ["v(vdd)", "v(vok)", "v(vok_nb)", "i(vdds)"],
              list(cases.supervisor_record(2.9, 2.83)))
    code, out, err = run(capsys, "supervisor", "--dir", tmp_path)
    assert code == 0, err
    assert_figures(out, [("rise_v", 2.9), ("fall_v", 2.83), ("hyst_mv", 70.0), ("edges_up", 1),
                         ("edges_down", 1), ("ok_unbiased", 0), ("idd_ua", 2.1)], rel=1e-3, abs=1e-3)


def test_supervisor_counts_an_unbiased_output_that_rises(capsys, tmp_path):
    t, vdd, ok, _, current = cases.supervisor_record()
    write_raw(tmp_path, "sup_dc.raw", ["v(vdd)", "v(vok)", "v(vok_nb)", "i(vdds)"], [t, vdd, ok, ok, current])
    code, out, err = run(capsys, "supervisor", "--dir", tmp_path)
    assert code == 0, err
    assert dict(figures(out))["ok_unbiased"] == 1


def test_supervisor_without_its_unbiased_copy_fails(capsys, tmp_path):
    t, vdd, ok, _, current = cases.supervisor_record()
    write_raw(tmp_path, "sup_dc.raw", ["v(vdd)", "v(vok)", "i(vdds)"], [t, vdd, ok, current])
    code, out, err = run(capsys, "supervisor", "--dir", tmp_path)
    assert (code, out) == (1, "")
    assert "v(vok_nb)" in err


def test_sag_prints_its_figures(capsys, tmp_path):
    write_raw(tmp_path, "sag.raw", ["v(vdd)", "v(vso_core)", "v(xdut.vok)"], list(cases.sag_record(2.58)))
    code, out, err = run(capsys, "sag", "--dir", tmp_path)
    assert code == 0, err
    assert_figures(out, [("vdd_1pct_v", 2.55), ("trip_v", 2.58), ("margin_mv", 30.0), ("vso_trip_mv", -4.8)],
                   rel=1e-2)


def test_sag_on_a_truncated_file_fails(capsys, tmp_path):
    write_raw(tmp_path, "sag.raw", ["v(vdd)", "v(vso_core)", "v(xdut.vok)"], list(cases.sag_record()))
    data = (tmp_path / "sag.raw").read_bytes()
    (tmp_path / "sag.raw").write_bytes(data[:len(data) // 2 + 5])
    code, out, err = run(capsys, "sag", "--dir", tmp_path)
    assert (code, out) == (1, "")


def test_brownout_prints_its_figures(capsys, tmp_path):
    write_raw(tmp_path, "brownout.raw", ["v(vso)", "v(ss_done)", "v(vdd)", "v(rst)", "v(x)", "v(y)"],
              list(cases.brownout_record(left=0.03)))
    code, out, err = run(capsys, "brownout", "--dir", tmp_path, "--vddl", "1.2")
    assert code == 0, err
    assert_figures(out, [("overshoot_mv", 3.0), ("slope_early", 1.0), ("done_low_us", 22.0), ("done_errors", 0),
                         ("resets", 2), ("vso_release_mv", 0.0), ("plates_release_mv", 30.0)],
                   rel=2e-2, abs=1e-3)


def test_brownout_without_the_plates_fails(capsys, tmp_path):
    t, vso, done, vdd, rst, x, y = cases.brownout_record()
    write_raw(tmp_path, "brownout.raw", ["v(vso)", "v(ss_done)", "v(vdd)", "v(rst)"], [t, vso, done, vdd, rst])
    code, out, err = run(capsys, "brownout", "--dir", tmp_path, "--vddl", "1.2")
    assert (code, out) == (1, "")
    assert "v(x)" in err


LINE_STEP_NAMES = ["v(vdd)", "v(vso)", "v(ready)"]
LINE_STEP_RAMP_NAMES = ["v(vso)", "v(ss_done)", "v(en)", "v(vdd)", "v(ready)"]


def test_line_step_prints_its_figures(capsys, tmp_path):
    write_raw(tmp_path, "line_step.raw", LINE_STEP_NAMES, list(cases.line_step_record(-0.053, 0.047)))
    code, out, err = run(capsys, "line_step", "--dir", tmp_path, "--vddl", "1.2")
    assert code == 0, err
    assert_figures(out, [("excursion_mv", 53.0), ("fall_mv", -53.0), ("rise_mv", 47.0), ("shift_mv", -0.3),
                         ("ready_min_v", 1.2)], rel=1e-4)


@pytest.mark.parametrize("damage", ["no ready", "truncated"])
def test_line_step_damaged_record_fails(capsys, tmp_path, damage):
    t, vdd, vso, ready = cases.line_step_record()
    if damage == "no ready":
        write_raw(tmp_path, "line_step.raw", LINE_STEP_NAMES[:2], [t, vdd, vso])
    else:
        write_raw(tmp_path, "line_step.raw", LINE_STEP_NAMES, [t, vdd, vso, ready])
        data = (tmp_path / "line_step.raw").read_bytes()
        (tmp_path / "line_step.raw").write_bytes(data[:len(data) // 2 + 3])
    code, out, err = run(capsys, "line_step", "--dir", tmp_path, "--vddl", "1.2")
    assert (code, out) == (1, "")
    assert err.startswith("error: line_step:")


def test_line_step_ramp_prints_its_figures(capsys, tmp_path):
    write_raw(tmp_path, "line_step_ramp.raw", LINE_STEP_RAMP_NAMES, list(cases.line_step_ramp_record()))
    code, out, err = run(capsys, "line_step_ramp", "--dir", tmp_path, "--vddl", "1.2")
    assert code == 0, err
    assert_figures(out, [("fall_mv", 4.0), ("overshoot_mv", 3.0), ("t1090_ms", 0.96), ("works", 0),
                         ("ready_min_v", 1.2)], rel=1e-3)
    assert "the ramp fails" in err


def test_line_step_ramp_without_vdd_fails(capsys, tmp_path):
    t, vso, done, en, vdd, ready = cases.line_step_ramp_record()
    write_raw(tmp_path, "line_step_ramp.raw", ["v(vso)", "v(ss_done)", "v(en)", "v(ready)"],
              [t, vso, done, en, ready])
    code, out, err = run(capsys, "line_step_ramp", "--dir", tmp_path, "--vddl", "1.2")
    assert (code, out) == (1, "")
    assert "v(vdd)" in err

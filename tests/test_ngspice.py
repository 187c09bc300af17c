import math
import shutil
import subprocess

import numpy as np
import pytest

from himslope import measure, post, rawfile

BOLTZMANN = 1.380649e-23


@pytest.fixture(autouse=True)
def ngspice_present():
    # these tests must fail, not skip, on a machine without the simulator
    assert shutil.which("ngspice") is not None, "ngspice is not on PATH"


def simulate(folder, deck):
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return result


def test_rc_step_response(tmp_path):
    simulate(tmp_path, """\
* rc step response, tau = 100 us
v1 in 0 pwl(0 0 10u 0 10.001u 1)
r1 in out 10k
c1 out 0 10n
.control
set num_threads=1
tran 1u 2m
write rc.raw v(out) v(in)
set filetype=ascii
write rc_ascii.raw v(out) v(in)
.endc
.end
""")
    plot = rawfile.read(tmp_path / "rc.raw", ["v(out)", "v(in)"])
    t, out = plot.axis, plot["v(out)"]
    tau = 10e3 * 10e-9
    edge = 10.0005e-6

    assert measure.t1090(t, out, 5e-6, 0.0, 1.0) == pytest.approx(tau * math.log(9), rel=2e-3)
    assert measure.crossing(t, out, -math.expm1(-1), "rise") - edge == pytest.approx(tau, rel=2e-3)
    assert measure.settled(t, out, 1.8e-3, 2e-3) == pytest.approx(1.0, abs=1e-4)

    ascii = rawfile.read(tmp_path / "rc_ascii.raw", ["v(out)"])
    assert np.allclose(ascii.axis, t, rtol=1e-13, atol=0)
    assert np.allclose(ascii["v(out)"], out, rtol=1e-13, atol=1e-18)


def test_rc_output_noise(tmp_path, capsys):
    simulate(tmp_path, """\
* rc output noise, 10 kOhm and 1 nF
v1 in 0 dc 0 ac 1
r1 in out 10k
c1 out 0 1n
.control
set num_threads=1
noise v(out) v1 dec 50 1 1meg
setplot noise1
write noise.raw onoise_spectrum
.endc
.end
""")
    assert post.main(["noise", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    corner = 1 / (2 * math.pi * 10e3 * 1e-9)
    power = 4 * BOLTZMANN * 300.15 * 10e3 * corner * (math.atan(1e5 / corner) - math.atan(10 / corner))
    assert out.startswith("vn_uvrms = ")
    assert float(out.split("=")[1]) == pytest.approx(math.sqrt(power) * 1e6, rel=1e-3)


def test_two_pole_loop(tmp_path, capsys):
    simulate(tmp_path, """\
* two-pole return ratio, 60 dB with poles at 100 Hz and 1 MHz
v1 in 0 dc 0 ac 1
e1 a 0 in 0 1000
r1 a b 1k
c1 b 0 1.5915494u
e2 c 0 b 0 1
r2 c out 1k
c2 out 0 159.15494p
.control
set num_threads=1
ac dec 20 1 1g
let tloop = v(out) / v(in)
write loop.raw tloop
.endc
.end
""")
    assert post.main(["loop", "--name", "loop", "--dir", str(tmp_path)]) == 0
    found = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    ugf = 99504.0
    assert float(found["ugf_hz"]) == pytest.approx(ugf, rel=2e-3)
    pm = 180 - math.degrees(math.atan(ugf / 100) + math.atan(ugf / 1e6))
    assert float(found["pm_deg"]) == pytest.approx(pm, abs=0.1)
    assert float(found["gain_db"]) == pytest.approx(60.0, abs=1e-2)

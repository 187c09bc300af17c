import re
from pathlib import Path

import numpy as np
import pytest

from cases import make_cases as cases
from himslope import rawfile
from himslope.rawfile import RawFileError

CASES = Path(__file__).resolve().parent / "cases"
RAMP = ["v(vso)", "v(ss_done)", "v(en)"]


# The generator's floats come from numpy, whose last bit may differ between hosts and builds, so
# a committed case matches when its text is the same and its numbers agree to this relative error.
RTOL = 1e-12
NUMBER = re.compile(rb"[-+]?\d+\.\d+e[-+]\d+")


def raw_parts(data):
    """Split raw-file bytes into ("text", bytes) and ("binary", bytes) parts, in order.

    A binary section's length comes from its header; where the header cannot be read (a
    garbled case), the rest of the file is taken as binary.
    """
    parts, pos = [], 0
    while pos < len(data):
        start = data.find(b"Binary:\n", pos)
        if start < 0:
            parts.append(("text", data[pos:]))
            break
        body = start + len(b"Binary:\n")
        header = data[pos:body]
        parts.append(("text", header))
        variables = re.search(rb"No\. Variables: (\d+)", header)
        points = re.search(rb"No\. Points: (\d+)", header)
        if variables and points:
            width = 16 if re.search(rb"Flags: complex", header) else 8
            end = body + int(variables[1]) * int(points[1]) * width
        else:
            end = len(data)
        parts.append(("binary", data[body:end]))
        pos = end
    return parts


def same_case(committed, generated):
    """True when two raw files differ at most in the last bits of their numbers."""
    ours, theirs = raw_parts(committed), raw_parts(generated)
    if [kind for kind, _ in ours] != [kind for kind, _ in theirs]:
        return False
    for (kind, a), (_, b) in zip(ours, theirs):
        if len(a) != len(b):
            return False
        if kind == "text":
            if NUMBER.sub(b"#", a) != NUMBER.sub(b"#", b):
                return False
            x = np.array([float(n) for n in NUMBER.findall(a)])
            y = np.array([float(n) for n in NUMBER.findall(b)])
        else:
            # a truncated case ends inside a number; its partial bytes are judged by length only
            whole = len(a) // 8 * 8
            x = np.frombuffer(a[:whole], dtype="<f8")
            y = np.frombuffer(b[:whole], dtype="<f8")
        if not np.allclose(x, y, rtol=RTOL, atol=0, equal_nan=True):
            return False
    return True


def test_committed_cases_match_the_generator():
    for name, data in cases.cases().items():
        assert same_case((CASES / name).read_bytes(), data), f"{name} differs, run tests/cases/make_cases.py"


def test_case_compare_sees_a_changed_number():
    data = cases.cases()["good/ramp.raw"]
    body = data.index(b"Binary:\n") + len(b"Binary:\n")
    values = np.frombuffer(data[body:], dtype="<f8").copy()
    assert values[1000] != 0
    values[1000] *= 1 + 1e-9
    assert not same_case(data[:body] + values.tobytes(), data)
    assert not same_case(data.replace(b"No. Points", b"No. Pts"), data)
    ascii = cases.cases()["ascii/ramp.raw"]
    number = NUMBER.findall(ascii)[1000]
    changed = ascii.replace(number, (b"9" if number[:1] != b"9" else b"8") + number[1:], 1)
    assert changed != ascii and not same_case(changed, ascii)


def test_binary_transient():
    plot = rawfile.read(CASES / "good" / "ramp.raw", RAMP)
    t, vso, done, en = cases.ramp_record()
    assert plot.name == "Transient Analysis"
    assert np.allclose(plot.axis, t, rtol=RTOL, atol=0)
    assert np.allclose(plot["v(vso)"], vso, rtol=RTOL, atol=1e-15)
    assert np.allclose(plot["v(ss_done)"], done, rtol=RTOL, atol=1e-15)
    assert np.allclose(plot["v(en)"], en, rtol=RTOL, atol=1e-15)


def test_ascii_matches_binary():
    binary = rawfile.read(CASES / "good" / "ramp.raw", RAMP)
    ascii = rawfile.read(CASES / "ascii" / "ramp.raw", RAMP)
    assert np.allclose(ascii.axis, binary.axis, rtol=1e-14, atol=0)
    for name in RAMP:
        assert np.allclose(ascii[name], binary[name], rtol=1e-14, atol=1e-300)


@pytest.mark.parametrize("folder", ["good", "ascii"])
def test_complex_loop_gain(folder):
    plot = rawfile.read(CASES / folder / "vti_loop.raw", ["tloop"], axis="frequency")
    f = np.logspace(0, 9, 181)
    assert plot.axis.dtype == float
    assert np.allclose(plot.axis, f, rtol=1e-14)
    assert plot["tloop"].dtype.kind == "c"
    expected = 1000 / ((1 + 1j * f / 100) * (1 + 1j * f / 1e6))
    assert np.allclose(plot["tloop"], expected, rtol=1e-13)


def test_noise_spectrum_chosen_among_plots():
    plot = rawfile.read(CASES / "good" / "noise.raw", ["onoise_spectrum"], axis="frequency")
    assert plot.name == "Noise Spectral Density Curves"
    assert plot.axis.size == 61
    assert plot["onoise_spectrum"][-1] == pytest.approx(5e-7)


def test_names_are_case_insensitive():
    plot = rawfile.read(CASES / "good" / "ramp.raw", ["V(VSO)"])
    assert plot["v(vso)"].size == plot.axis.size


def test_optional_vector():
    plot = rawfile.read(CASES / "good" / "disable.raw", ["v(vso)"], optional=["v(y)", "v(z)"])
    assert plot.get("v(y)") is not None
    assert plot.get("v(z)") is None


@pytest.mark.parametrize("folder, message", [
    ("truncated", "truncated, 500 of 1096"),
    ("short", "truncated, 900 of 1096"),
    ("ascii_truncated", "truncated"),
    ("garbled", "garbled header"),
    ("nan", "non-finite"),
    ("missing", "no plot with time"),
])
def test_damaged_case_fails(folder, message):
    with pytest.raises(RawFileError, match=message):
        rawfile.read(CASES / folder / "ramp.raw", RAMP)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="No such file"):
        rawfile.read(tmp_path / "ramp.raw", RAMP)


def test_wrong_axis_fails():
    with pytest.raises(RawFileError, match="no plot with frequency"):
        rawfile.read(CASES / "good" / "ramp.raw", ["v(vso)"], axis="frequency")


def good_bytes():
    return (CASES / "good" / "ramp.raw").read_bytes()


@pytest.mark.parametrize("old, new, message", [
    ("No. Points: 1096", "No. Points: 1000", "bytes after plot 1"),
    ("No. Points: 1096", "No. Points: many", "unreadable variable or point count"),
    ("Flags: real", "Flags: ????", "neither real nor complex"),
    ("\t1\tv(vso)\tvoltage", "\t7\tv(vso)\tvoltage", "garbled variable line 1"),
    ("\t2\tv(ss_done)\tvoltage", "\t2\tv(vso)\tvoltage", "repeated variable names"),
    ("Plotname: Transient Analysis\n", "", "lacks 'Plotname'"),
    ("Binary:", "Bin:", "expected the data section"),
    ("No. Variables: 4", "No. Var#ables 4", "garbled header line"),
    ("Title:", "Tit1e", "no title line"),
])
def test_edited_header_fails(tmp_path, old, new, message):
    # a point count below the data's leaves bytes that spicelib skips unseen
    data = good_bytes()
    assert old.encode() in data
    (tmp_path / "ramp.raw").write_bytes(data.replace(old.encode(), new.encode(), 1))
    with pytest.raises(RawFileError, match=message):
        rawfile.read(tmp_path / "ramp.raw", RAMP)


@pytest.mark.parametrize("content", [b"", b"\n\n", b"\x00\x17garbage" * 40])
def test_empty_or_foreign_file_fails(tmp_path, content):
    (tmp_path / "ramp.raw").write_bytes(content)
    with pytest.raises(RawFileError):
        rawfile.read(tmp_path / "ramp.raw", RAMP)


def test_damaged_second_plot_fails(tmp_path):
    data = good_bytes()
    (tmp_path / "ramp.raw").write_bytes(data + data[:len(data) // 2])
    with pytest.raises(RawFileError, match="plot 2: truncated"):
        rawfile.read(tmp_path / "ramp.raw", RAMP)


def test_two_whole_plots_read(tmp_path):
    data = good_bytes()
    (tmp_path / "ramp.raw").write_bytes(data + data)
    assert rawfile.read(tmp_path / "ramp.raw", RAMP).axis.size == 1096


def test_nan_in_an_unused_vector_fails(tmp_path):
    t, vso, done, en = cases.ramp_record()
    en = en.copy()
    en[5] = np.inf
    (tmp_path / "ramp.raw").write_bytes(cases.transient(RAMP, [t, vso, done, en]))
    with pytest.raises(RawFileError, match="v\\(en\\) holds non-finite"):
        rawfile.read(tmp_path / "ramp.raw", ["v(vso)"])


def test_time_running_backwards_fails(tmp_path):
    t, vso, done, en = cases.ramp_record()
    t = t.copy()
    t[[10, 11]] = t[[11, 10]]
    (tmp_path / "ramp.raw").write_bytes(cases.transient(RAMP, [t, vso, done, en]))
    with pytest.raises(RawFileError, match="not monotonic"):
        rawfile.read(tmp_path / "ramp.raw", RAMP)


def test_scan_counts_points():
    (header,) = rawfile.scan(CASES / "ascii" / "ramp.raw")
    assert (header.points, header.encoding, header.names[0]) == (1096, "values", "time")
    spectrum, total = rawfile.scan(CASES / "good" / "noise.raw")
    assert (spectrum.points, total.points) == (61, 1)

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def subckt(text, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends {name}$", text, re.M | re.S)
    assert match, f"no subcircuit {name}"
    return match.group(0).splitlines()


def test_vti_loop_copy_follows_the_top_level():
    top = subckt((ROOT / "circuits/himslope.spice").read_text(), "himslope")
    bench = subckt((ROOT / "benches/vti_loop.sp").read_text(), "himslope_open")
    assert len(top) == len(bench)
    differ = [(ours, theirs) for ours, theirs in zip(top, bench) if ours != theirs]
    assert [ours.split()[0] for ours, _ in differ] == [".subckt", "xvti", ".ends"]
    joined, apart = differ[1]
    assert joined.split()[7:9] == ["vti_fb", "vti_fb"]
    assert apart.split()[7:9] == ["fb", "fbg"]
    assert joined.split()[:7] + joined.split()[9:] == apart.split()[:7] + apart.split()[9:]


def test_no_ideal_source_in_circuits():
    for path in (ROOT / "circuits").glob("*.spice"):
        for line in path.read_text().splitlines():
            assert not re.match(r"[vieghbf]\w*\s", line, re.I), f"{path.name}: {line}"

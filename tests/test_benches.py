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


def test_core_top_is_the_top_without_its_supervisor():
    text = (ROOT / "circuits/himslope.spice").read_text()
    top = subckt(text, "himslope")
    core = subckt(text, "himslope_core")
    supervisor = [line for line in top if line.split()[-1:] == ["sup"]]
    assert len(supervisor) == 1
    assert core[1:-1] == [line for line in top[1:-1] if line not in supervisor]
    pins = set(supervisor[0].split()[1:-1]) - set(top[0].split()[2:])
    assert core[0].split()[2:] == top[0].split()[2:9] + ["hold", "vok", "ib_sup"] + top[0].split()[9:]
    assert pins == {"hold", "vok", "ib_sup"}


def test_no_ideal_source_in_circuits():
    for path in (ROOT / "circuits").glob("*.spice"):
        for line in path.read_text().splitlines():
            assert not re.match(r"[vieghbf]\w*\s", line, re.I), f"{path.name}: {line}"

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "ramp_layout.py"
spec = importlib.util.spec_from_file_location("ramp_layout", SCRIPT)
ramp_layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ramp_layout)


def centroid(rows, group):
    places = [(r, c) for r, row in enumerate(rows) for c, unit in enumerate(row) if unit in group]
    return (sum(r for r, _ in places) / len(places), sum(c for _, c in places) / len(places))


# netlist

def test_read_netlist_takes_ports_devices_and_continuations(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt core a b vss\n* unit\nxc1 a b cap_cmim w=20.4u\n+ l=20.4u\n"
                       "xm1 a b vss vss sg13_hv_nmos w=4u l=2u ; comment\n.ends core\n")
    ports, devices = ramp_layout.read_netlist(netlist)
    assert ports == ["a", "b", "vss"]
    assert [d["name"] for d in devices] == ["xc1", "xm1"]
    assert devices[0]["params"] == {"w": "20.4u", "l": "20.4u"}
    assert devices[1]["nets"] == ["a", "b", "vss", "vss"]
    assert devices[1]["model"] == "sg13_hv_nmos"


def test_microns_reads_spice_suffixes():
    assert ramp_layout.microns("20.4u") == pytest.approx(20.4)
    assert ramp_layout.microns("450n") == pytest.approx(0.45)
    assert ramp_layout.microns("2e-6") == pytest.approx(2.0)


# common centroid

@pytest.mark.parametrize("sizes", [(10, 1, 1), (40, 4, 2), (20, 2)])
def test_centroid_rows_place_every_unit_once_about_the_middle(sizes):
    groups = [[f"g{index}u{unit}" for unit in range(size)] for index, size in enumerate(sizes)]
    rows = ramp_layout.centroid_rows(groups, 16)
    placed = [unit for row in rows for unit in row if unit]
    assert sorted(placed) == sorted(unit for group in groups for unit in group)
    middle = ((len(rows) - 1) / 2, (len(rows[0]) - 1) / 2)
    for group in groups:
        row, column = centroid(rows, group)
        limit = 0.5 if len(group) % 2 else 1e-9
        assert abs(row - middle[0]) <= limit and abs(column - middle[1]) <= limit

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import crossings_table  # noqa: E402

CONFIG = """\
[[corner]]
name = "hot"

[[corner]]
name = "cold"

[[corner]]
name = "odd"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 50

[[spec]]
name = "unused"
figure = "dc.offset_mv"
max = 1
"""


def test_table_marks_stopped_and_missing_runs(tmp_path, capsys):
    config = tmp_path / "crossings.toml"
    config.write_text(CONFIG)
    runs = tmp_path / "spec"
    (runs / "ac/hot").mkdir(parents=True)
    (runs / "ac/hot/run.log").write_text("gain_db = 61.5\ngain_db = 58.25\n")
    (runs / "ac/cold").mkdir()
    (runs / "ac/cold/run.log").write_text("gain_db = 55\ntran simulation(s) aborted\n")

    assert crossings_table.main([str(config), str(runs)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "| Row | Limit | hot | cold | odd |"
    assert lines[2] == "| gain | >= 50 | 58.25 | 55 (run stopped) | not run |"
    assert len(lines) == 3


def test_table_fails_without_runs(tmp_path):
    config = tmp_path / "crossings.toml"
    config.write_text(CONFIG)
    assert crossings_table.main([str(config), str(tmp_path / "missing")]) == 1

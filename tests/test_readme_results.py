"""Checks of the README writer on a small sign-off run folder."""
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import readme_results  # noqa: E402

RUN = CASES / "readme_run"
CONFIG = "tests/cases/readme_config.toml"


@pytest.fixture(autouse=True)
def from_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def copy_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    return run


def test_table_names_rows_and_sources():
    lines = readme_results.render(RUN, CONFIG).splitlines()
    assert "verdict OPEN (signoff 9.9z)" in lines[0]
    rows = lines[4:]
    assert rows == [
        "| function | at most 0 | 1 |  | tt pixel_mu=3 | schematic | missed on the schematic |",
        "| sequencer_bench | at most 0 | 0 |  | tt | RTL | met |",
        "| residual | at least -0.4, at most 0.4 |  | nA |  | not measured | not measured |",
    ]


def test_unknown_row_description_fails(tmp_path):
    run = copy_run(tmp_path)
    table = run / "spec" / "table.md"
    table.write_text(table.read_text().replace("Failing lines of the column bench", "Some other row"))
    with pytest.raises(ValueError, match="Some other row"):
        readme_results.render(run, CONFIG)


def test_garbled_or_missing_table_fails(tmp_path):
    run = copy_run(tmp_path)
    table = run / "spec" / "table.md"
    table.write_text(table.read_text() + "| cut short | at most 0 |\n")
    with pytest.raises(ValueError, match="unreadable"):
        readme_results.render(run, CONFIG)
    table.write_text("no table here\n")
    with pytest.raises(ValueError, match="no spec table"):
        readme_results.render(run, CONFIG)
    table.unlink()
    with pytest.raises(FileNotFoundError):
        readme_results.render(run, CONFIG)


def test_cpu_sums_runs_of_each_bench():
    table = readme_results.bench_cpu(RUN)
    assert sorted(table) == ["column"]
    assert sorted(table["column"]) == [12.5, 30.25]
    lines = readme_results.render_cpu(RUN).splitlines()
    assert lines[2] == "| column | 2 | 43 | 30 |"


def test_cpu_without_any_analysis_fails(tmp_path):
    run = copy_run(tmp_path)
    shutil.rmtree(run / "spec" / "column")
    with pytest.raises(ValueError, match="no ngspice analysis times"):
        readme_results.bench_cpu(run)


def test_readme_is_rewritten_between_markers(tmp_path):
    readme = tmp_path / "README.md"
    shutil.copy(CASES / "readme_before.md", readme)
    assert readme_results.main(["--run", str(RUN), "--config", CONFIG, "--readme", str(readme)]) == 0
    text = readme.read_text()
    assert "old table" not in text and "old cpu" not in text
    assert "| function | at most 0 | 1 |" in text and "| column | 2 | 43 | 30 |" in text
    assert text.startswith("# Title\n") and text.endswith("Tail text.\n")


def test_readme_without_markers_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# Title\n")
    with pytest.raises(SystemExit, match="marker"):
        readme_results.main(["--run", str(RUN), "--config", CONFIG, "--readme", str(readme)])

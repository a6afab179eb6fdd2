import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_results as sheet  # noqa: E402

CASES = ROOT / "tests" / "cases"
CONFIG = CASES / "readme_config.toml"


def cells_of(text, name):
    lines = text.splitlines()
    start = lines.index(f"   * - {name}")
    return [line.split("- ", 1)[1] for line in lines[start + 1:start + 8]]


def test_each_corner_and_the_mismatch_samples_apart():
    text = sheet.render(CASES / "datasheet_run", CONFIG)
    limit, unit, tt, ss, ff, mismatch, source = cells_of(text, "residual")
    assert limit == "at least -0.4, at most 0.4" and unit == "nA"
    assert (tt, ss, ff) == ("0.03", "-0.2", "0.1")
    assert mismatch == "-0.35 to 0.3"
    assert source == "extracted, schematic"


def test_span_in_either_order():
    assert sheet.span([2.0, -1.0]) == sheet.span([-1.0, 2.0]) == "-1 to 2"


def test_rows_without_values_say_so():
    text = sheet.render(CASES / "datasheet_run", CONFIG)
    assert cells_of(text, "sequencer_bench")[2] == "not measured"
    assert cells_of(text, "function")[2] == "0 to 2"
    assert cells_of(text, "function")[3] == "not run"


def test_garbled_or_missing_values_fail(tmp_path):
    (tmp_path / "spec").mkdir()
    shutil.copy(CASES / "datasheet_garbled.csv", tmp_path / "spec" / "values.csv")
    with pytest.raises(ValueError):
        sheet.render(tmp_path, CONFIG)
    with pytest.raises(ValueError):
        sheet.render(tmp_path / "nothing", CONFIG)


def test_writes_between_the_markers(tmp_path):
    page = tmp_path / "sheet.rst"
    page.write_text("Results\n\n.. results begin\nold\n.. results end\n\nPlots\n")
    assert sheet.main(["--run", str(CASES / "datasheet_run"), "--config", str(CONFIG), "--datasheet", str(page)]) == 0
    text = page.read_text()
    assert "\nold\n" not in text and "   * - residual" in text and text.endswith("Plots\n")

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import datasheet  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VALUES = CASES / "datasheet_values.csv"


def row_cells(text, parameter):
    for line in text.splitlines():
        if line.startswith(f"| {parameter} |"):
            return [cell.strip() for cell in line.strip("|").split("|")]
    raise AssertionError(f"no line for {parameter}")


def test_span_takes_tt_as_typical_and_the_extremes_of_every_corner():
    text = datasheet.table(datasheet.read_values(VALUES), {})
    cells = row_cells(text, "Full-well extension")
    assert cells[1:4] == ["1.5", "1.6", "1.7"]
    cells = row_cells(text, "Compare shift at vo")
    assert cells[1:4] == ["0.07", "0.2", "0.3"]


def test_span_of_a_three_sigma_row_takes_its_bounds():
    text = datasheet.table(datasheet.read_values(VALUES), {})
    cells = row_cells(text, "Step at the threshold, mean +- 3 sigma of 30 samples")
    assert cells[1:4] == ["-1", "-0.5", "0.1"]


def test_single_corner_row_is_typical_at_its_corner():
    text = datasheet.table(datasheet.read_values(VALUES), {})
    cells = row_cells(text, "Single-exposure linear swing at vo, within 1 % of a fitted line")
    assert cells[1:4] == ["1", "1", "1"]
    assert cells[6] == "extracted, ss_cold"


def test_extremes_in_either_order():
    for first, second in ((1.0, 2.0), (2.0, 1.0)):
        values = {"corners": {"tt": [first], "ff_hot": [second]}}
        assert datasheet.span(values) == (1.0, first, 2.0)


def test_limits_read_from_the_configurations():
    limits = datasheet.read_limits([Path(datasheet.ROOT) / "signoff/okestarpixel.limits.toml",
                                    Path(datasheet.ROOT) / "signoff/okestarpixel.toml"])
    assert limits["supply_rejection"] == ">= 40"
    assert limits["compare_shift"] == "<= 1"
    assert limits["threshold_step"] == "-1.5 to 1.5"
    assert limits["array_kick"] == "<= 20"


def test_rewrite_replaces_only_the_block():
    text = f"intro\n{datasheet.BEGIN}\nold\n{datasheet.END}\nafter\n"
    assert datasheet.rewrite(text, "new") == f"intro\n{datasheet.BEGIN}\nnew\n{datasheet.END}\nafter\n"


def test_rewrite_needs_one_block():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.rewrite("no block here", "new")


def test_missing_row_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("\n".join(line for line in VALUES.read_text().splitlines()
                                if not line.startswith("model_match")) + "\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.table(datasheet.read_values(values), {})


def test_garbled_value_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(VALUES.read_text().replace("0.31,uW", "lots,uW"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(values)


def test_unknown_corner_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(VALUES.read_text().replace("pixel_power,tt,", "pixel_power,nocorner,"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(values)


def test_missing_file_fails_in_main(tmp_path):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(f"{datasheet.BEGIN}\n{datasheet.END}\n")
    assert datasheet.main(["datasheet.py", str(tmp_path / "absent.csv"), str(sheet)]) == 1


def test_main_writes_the_table(tmp_path):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(f"head\n{datasheet.BEGIN}\n{datasheet.END}\n")
    shutil.copy(VALUES, tmp_path / "values.csv")
    assert datasheet.main(["datasheet.py", str(tmp_path / "values.csv"), str(sheet)]) == 0
    assert "| Pixel power on vdd | 0.31 | 0.31 | 0.31 | uW | <= 0.6 | extracted, tt |" in sheet.read_text()

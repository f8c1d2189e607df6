import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "datasheet_values.csv"


def tables():
    spec = importlib.util.spec_from_file_location("datasheet_tables", ROOT / "doc" / "datasheet_tables.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def row_of(table, parameter):
    for line in table.split("\n"):
        if line.startswith(f"| {parameter} |"):
            return [cell.strip() for cell in line.strip("|").split("|")]
    raise AssertionError(f"no row {parameter!r} in\n{table}")


def test_min_typ_max_over_corners():
    module = tables()
    table = module.characteristics(module.read_values(CASE))
    cells = row_of(table, "Gain, S21 at 100 MHz")
    assert cells[2:5] == ["6.12", "7.50", "9.00"], cells


def test_worst_found_in_either_order(tmp_path):
    module = tables()
    lines = CASE.read_text().split("\n")
    header, body = lines[0], [line for line in lines[1:] if line]
    reordered = tmp_path / "values.csv"
    reordered.write_text("\n".join([header] + body[::-1]) + "\n")
    for path in (CASE, reordered):
        cells = row_of(module.characteristics(module.read_values(path)), "Gain, S21 at 100 MHz")
        assert (cells[2], cells[4]) == ("6.12", "9.00"), (path, cells)


def test_single_corner_rows_and_power_table():
    module = tables()
    values = module.read_values(CASE)
    table = module.characteristics(values)
    assert row_of(table, "Power-down supply current")[2:5] == ["", "", "0.61"]
    assert row_of(table, "Supply power")[2:5] == ["", "69.0", ""]
    assert row_of(table, "Area of one gain cell")[3] == "2930"
    assert "| supply power (mW) | 69.0 | 60.0 | 58.5 | 80.5 | 78.2 |" in module.power_table(values)


def test_missing_and_garbled_inputs_fail(tmp_path):
    module = tables()
    with pytest.raises(module.TableError):
        module.read_values(tmp_path / "absent.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,value,unit\ns21_100m,tt,seven,dB\n")
    with pytest.raises(module.TableError):
        module.read_values(garbled)
    partial = tmp_path / "partial.csv"
    partial.write_text("row,where,value,unit\npower,tt,69.0,mW\n")
    with pytest.raises(module.TableError):
        module.power_table(module.read_values(partial))
    with pytest.raises(module.TableError):
        module.fill("no markers here", "power", "body", "run")


def test_rows_run_with_settings_of_their_own_count_as_corners():
    module = tables()
    table = module.characteristics(module.read_values(CASE))
    cells = row_of(table, "VGT after the power-up, against vg, fast ramp")
    assert cells[2:5] == ["0.05", "0.20", "0.75"], cells
    assert module.corner_of("tt sample 3") == "tt sample 3"
    assert module.corner_of("ss_hot t_ramp=1u") == "ss_hot"

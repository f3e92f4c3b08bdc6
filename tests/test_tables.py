import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
SPEC = importlib.util.spec_from_file_location("tables", Path(__file__).parents[1] / "tools" / "tables.py")
tables = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tables)


def test_values_by_row_and_corner():
    values = tables.read_values(CASES / "values_small.csv")
    assert values["conv_gain"] == {"tt": [21.9557], "ss_hot": [18.8341]}
    assert values["bleed_ratio"]["tt"] == [0.537864, 0.551]
    assert values["if_offset"]["tt"] == [2.44]


@pytest.mark.parametrize("found", [[0.2, 3.0], [3.0, 0.2]])
def test_cells_pick_in_either_order(found):
    assert tables.cell(found, 1, "range") == "0.2 to 3.0"
    assert tables.cell(found, 1, "most") == "3.0"
    assert tables.cell(found, 1, "least") == "0.2"


def test_two_values_where_one_is_expected_fail():
    with pytest.raises(SystemExit):
        tables.cell([1.0, 2.0], 1, None)


def test_a_missing_row_fails():
    with pytest.raises(SystemExit):
        tables.table(tables.read_values(CASES / "values_small.csv"))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_nearest_the_limit_in_either_order(order):
    values = {"gain": dict(list({"tt": [21.0], "ss_hot": [18.5], "ff_cold": [24.0]}.items())[::order])}
    assert tables.worst(values, "gain", "at least 15") == (18.5, "ss_hot")
    assert tables.worst(values, "gain", "at most 30") == (24.0, "ff_cold")
    assert tables.worst(values, "gain", "17 to 23") == (24.0, "ff_cold")


def model_runs(tmp_path, drop=None):
    for corner in tables.CORNERS:
        folder = tmp_path / corner
        folder.mkdir()
        params = {name: 1.0 for name, *_ in tables.PARAMETERS}
        params["a1"] = 0.012
        params.pop(drop, None)
        (folder / "model_params.txt").write_text("".join(f"{name} {value}\n" for name, value in params.items()))
        (folder / "command.log").write_text("chain_gain_db = 21.5\nmodel_gain_db = 21.75\ngain_error_db = 0.25\n")
    return tmp_path


def test_model_tables_scale_each_parameter(tmp_path):
    text = tables.model_tables(model_runs(tmp_path))
    assert "   * - a1 (mA/V)\n     - 12.00\n" in text
    assert "   * - tt\n     - 21.50\n     - 21.75\n     - 0.25" in text


def test_model_tables_with_a_missing_parameter_fail(tmp_path):
    with pytest.raises(SystemExit):
        tables.model_tables(model_runs(tmp_path, drop="vlo_k"))


def test_iq_rows_missing_from_a_run_fail():
    with pytest.raises(SystemExit):
        tables.summary(tables.read_values(CASES / "values_small.csv"), tables.IQ_ROWS)


def test_a_row_equal_at_every_corner_names_no_corner():
    values = {"divides": {"tt": [1.0], "ss_hot": [1.0]}}
    assert "| every corner |" in tables.summary(values, [("divides", "divides", "at least 1", 0, "schematic", None)])

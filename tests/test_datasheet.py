import pytest

from bagwick import datasheet, records


@pytest.mark.parametrize("values", [[13.4, 14.9], [14.9, 13.4]])
def test_worst_of_a_minimum_is_the_least(values):
    assert datasheet.worst({"name": "s21", "min": 12}, values) == 13.4


@pytest.mark.parametrize("values", [[-16.9, -19.0], [-19.0, -16.9]])
def test_worst_of_a_maximum_is_the_greatest(values):
    assert datasheet.worst({"name": "s11", "max": -7}, values) == -16.9


def test_values_by_row_and_corner(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec/values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "window,tt out_dbm=-18.0,0.0,,configured\n"
        "window,tt out_dbm=-12.0,1.0,,configured\n"
        "s21,ss_hot,13.35,dB,configured\n")
    values = datasheet.read_values(tmp_path)
    assert values["window"]["tt"] == [0.0, 1.0]
    assert values["s21"]["ss_hot"] == [13.35]


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.read_values(tmp_path)
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec/values.csv").write_text("row,where,value,unit,netlist\ns21,tt,high,dB,configured\n")
    with pytest.raises(datasheet.DatasheetError, match="without a number"):
        datasheet.read_values(tmp_path)
    (tmp_path / "spec/values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(datasheet.DatasheetError, match="no values"):
        datasheet.read_values(tmp_path)


def test_model_figures_must_all_be_printed(tmp_path):
    folder = tmp_path / "spec/model/tt"
    folder.mkdir(parents=True)
    lines = [f"{name} = 1.5" for name in [*datasheet.MODEL_FIGURES, *datasheet.EDGE_FIGURES]]
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    assert datasheet.model_figures(tmp_path, "tt")["s21_error_db"] == 1.5
    (folder / "command.log").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="lacks"):
        datasheet.model_figures(tmp_path, "tt")
    (folder / "command.log").write_text("\n".join(lines + ["a1 = high"]) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="not a figure"):
        datasheet.model_figures(tmp_path, "tt")


def test_limit_words():
    assert datasheet.limit_text({"min": 12, "unit": "dB"}) == "at least 12 dB"
    assert datasheet.limit_text({"max": 0}) == "at most 0"


def test_crossing_edges_table(tmp_path):
    good = tmp_path / "ss_hot_passives_low"
    good.mkdir()
    (good / "command.log").write_text("s21_db = 14.7\nedge_lo_db = 12.1\nedge_hi_db = 16.2\nedge_error_db = 0.2\n")
    broken = tmp_path / "ff_hot_low_supply"
    broken.mkdir()
    (broken / "command.log").write_text("bagwick.model_bench: ngspice failed in detector\n")
    lines = records.edge_table(tmp_path)
    assert "| ss_hot_passives_low | 14.70 | 12.10 | 16.20 | 0.20 |" in lines
    assert any(line.startswith("| ff_hot_low_supply | failed: bagwick.model_bench: ngspice failed") for line in lines)
    assert "The model bench left no run folders." in records.edge_table(tmp_path / "none")

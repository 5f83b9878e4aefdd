import pytest

import characteristics
from waveform import MeasurementError

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| eyes open | at least 1 | 90 | mV | slow_hot | 90 | 130 | met on the schematic |
| peaking \\|T/(1+T)\\| | at most 2.3 | 1.9 | dB | slow_cold | 1.3 | 1.9 | met on the schematic |
| model against transistors | at most 5 |  | % |  |  |  | not measured |
"""

VALUES = """row,where,value,unit,netlist
eye,tt,120,mV,schematic
eye,slow_hot,90,mV,schematic
eye,fast_hot,130,mV,schematic
loops,slow_cold,1.9,dB,schematic
loops,tt,1.3,dB,schematic
"""

NAMES = {"eyes open": "eye", "peaking |T/(1+T)|": "loops", "model against transistors": "model"}


def write(folder, table=TABLE, values=VALUES):
    (folder / "table.md").write_text(table)
    (folder / "values.csv").write_text(values)


def test_least_typical_and_greatest(tmp_path):
    write(tmp_path)
    rows = characteristics.read_rows(str(tmp_path / "table.md"))
    lines = characteristics.table(NAMES, rows, characteristics.read_values(str(tmp_path / "values.csv")), "extracted")
    assert lines[0] == ["eyes open", "at least 1", "90", "120", "130", "mV", "met", "extracted"]
    assert lines[1][:5] == ["peaking |T/(1+T)|", "at most 2.3", "1.3", "1.3", "1.9"]
    assert lines[2][2:5] == ["", "", ""] and lines[2][7] == ""


def test_worst_in_either_order(tmp_path):
    write(tmp_path, values=VALUES.replace("eye,slow_hot,90", "eye,slow_hot,140").replace("eye,fast_hot,130",
                                                                                       "eye,fast_hot,80"))
    rows = characteristics.read_rows(str(tmp_path / "table.md"))
    lines = characteristics.table(NAMES, rows, characteristics.read_values(str(tmp_path / "values.csv")), "x")
    assert lines[0][2:5] == ["80", "120", "140"]


def test_samples_give_no_typical(tmp_path):
    write(tmp_path, values="row,where,value,unit,netlist\neye,tt sample 1,0.98,,schematic\n"
                           "eye,tt sample 2,0.97,,schematic\n")
    values = characteristics.read_values(str(tmp_path / "values.csv"))
    assert characteristics.summary(values["eye"], "at least 0.95") == (0.97, None, 0.98)


@pytest.mark.parametrize("first, second", [(1.06, 1.32), (1.32, 1.06)])
def test_several_cases_at_tt_give_the_worst(first, second):
    points = [("tt vdd=1.89", first, "V"), ("tt vdd=1.89", second, "V"), ("fast_hot vdd=1.89", 1.2, "V")]
    assert characteristics.summary(points, "at most 1.5") == (1.06, 1.32, 1.32)
    assert characteristics.summary(points, "at least 1") == (1.06, 1.06, 1.32)


def test_several_cases_at_tt_need_a_limit():
    with pytest.raises(MeasurementError):
        characteristics.summary([("tt", 1.0, "V"), ("tt", 2.0, "V")], "")


def test_rst_escapes_bars(tmp_path):
    write(tmp_path)
    rows = characteristics.read_rows(str(tmp_path / "table.md"))
    lines = characteristics.table(NAMES, rows, characteristics.read_values(str(tmp_path / "values.csv")), "x")
    text = characteristics.rst(lines, "run Z")
    assert "peaking \\|T/(1+T)\\|" in text and "peaking |T" not in text


def test_readme_block_is_replaced_once():
    text = f"before\n{characteristics.BEGIN}\nold\n{characteristics.END}\nafter\n"
    new = characteristics.replace_block(text, f"{characteristics.BEGIN}\nnew\n{characteristics.END}")
    assert new == f"before\n{characteristics.BEGIN}\nnew\n{characteristics.END}\nafter\n"
    with pytest.raises(MeasurementError):
        characteristics.replace_block("no markers", "x")


@pytest.mark.parametrize("values", ["row,where,value,unit,netlist\neye,tt,abc,mV,schematic\n",
                                    "name,corner\neye,tt\n", ""])
def test_garbled_values_fail(tmp_path, values):
    write(tmp_path, values=values)
    with pytest.raises(MeasurementError):
        characteristics.read_values(str(tmp_path / "values.csv"))


def test_missing_files_and_unknown_rows_fail(tmp_path):
    with pytest.raises(MeasurementError):
        characteristics.read_rows(str(tmp_path / "table.md"))
    with pytest.raises(MeasurementError):
        characteristics.read_values(str(tmp_path / "values.csv"))
    write(tmp_path)
    rows = characteristics.read_rows(str(tmp_path / "table.md"))
    with pytest.raises(MeasurementError):
        characteristics.table({"eyes open": "eye"}, rows, {}, "x")
    (tmp_path / "table.md").write_text("no table here\n")
    with pytest.raises(MeasurementError):
        characteristics.read_rows(str(tmp_path / "table.md"))

# ------------------------------------------------------------------------------
# test_crossings_table.py  datasheet table of the crossing runs
# ------------------------------------------------------------------------------

import pytest

import crossings_table
from crossings_table import TableError, build_table, read_values

HEADER = "row,where,value,unit,netlist\n"
LIMITS = {"latency": ("max", 4.0), "margin": ("min", 1.0)}


def write(folder, text):
    path = folder / "values.csv"
    path.write_text(text)
    return path


def test_known_values_and_misses(tmp_path):
    path = write(tmp_path, HEADER
                 + "latency,cold,3.0,cycles,schematic\n"
                 + "latency,hot,5.0,cycles,schematic\n"
                 + "margin,cold,2.5,mV,schematic\n"
                 + "margin,hot,0.5,mV,schematic\n")
    table = build_table(read_values(path), ["cold", "hot"], LIMITS)
    lines = table.splitlines()
    assert "     - at most 4 cycles" in lines
    assert "     - at least 1 mV" in lines
    assert lines.count("     - 3") == 1
    assert "     - 5 (missed)" in lines
    assert "     - 2.5" in lines
    assert "     - 0.5 (missed)" in lines


@pytest.mark.parametrize("order", [(2.0, 3.5), (3.5, 2.0)])
def test_worst_of_several_samples_either_order(tmp_path, order):
    first, second = order
    path = write(tmp_path, HEADER
                 + f"latency,cold,{first},cycles,schematic\n"
                 + f"latency,cold,{second},cycles,schematic\n"
                 + f"margin,cold,{first},mV,schematic\n"
                 + f"margin,cold,{second},mV,schematic\n")
    lines = build_table(read_values(path), ["cold"], LIMITS).splitlines()
    latency = lines[lines.index("   * - latency") + 2]
    margin = lines[lines.index("   * - margin") + 2]
    assert latency == "     - 3.5"
    assert margin == "     - 2"


def test_missing_crossing_fails(tmp_path):
    path = write(tmp_path, HEADER + "latency,cold,3.0,cycles,schematic\n")
    with pytest.raises(TableError, match="no value for latency at hot"):
        build_table(read_values(path), ["cold", "hot"], {"latency": ("max", 4.0)})


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ("row,where,value\nlatency,cold,3\n", "header"),
    (HEADER, "no values"),
    (HEADER + "latency,cold,three,cycles,schematic\n", "not a number"),
    (HEADER + "latency,cold,nan,cycles,schematic\n", "not finite"),
    (HEADER + "latency,cold,3.0,cycles\n", "wrong number of fields"),
])
def test_garbled_input_fails(tmp_path, text, message):
    with pytest.raises(TableError, match=message):
        read_values(write(tmp_path, text))


def test_missing_file_fails_on_the_command_line(tmp_path, capsys):
    code = crossings_table.main([str(tmp_path / "absent.csv"), "--crossings", "cold",
                                 "--limit", "latency:max:4"])
    assert code == 1
    assert "does not exist" in capsys.readouterr().err

# ------------------------------------------------------------------------------
# test_merge_fingers.py  merging of parallel fingers
# ------------------------------------------------------------------------------

import pytest

import merge_fingers
from merge_fingers import NetlistError, merge

HEAD = "* cell\n.subckt cell A B G VSS\n"
TAIL = "C1 A VSS 1.5f\n.ends\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params(fields):
    return dict(field.split("=") for field in fields[6:])


def test_two_fingers_with_swapped_terminals_become_one():
    text = merge(HEAD
                 + "X0 A G B VSS sg13_lv_nmos ad=1p as=3p pd=2u ps=6u w=10u l=1u\n"
                 + "X1 B G A VSS sg13_lv_nmos ad=2p as=1p pd=4u ps=2u w=10u l=1u\n"
                 + TAIL)
    merged = devices(text)
    assert len(merged) == 1
    assert merged[0][:6] == ["X0", "A", "G", "B", "VSS", "sg13_lv_nmos"]
    values = params(merged[0])
    assert values["m"] == "2"
    assert float(values["ad"]) == pytest.approx(1e-12)
    assert float(values["as"]) == pytest.approx(2.5e-12)
    assert float(values["pd"]) == pytest.approx(2e-6)
    assert float(values["ps"]) == pytest.approx(5e-6)
    assert "C1 A VSS 1.5f" in text


def test_totals_kept_with_unequal_fingers_in_either_order():
    first = "X0 A G B VSS sg13_lv_pmos ad=1p as=0 pd=1u ps=0 w=5u l=0.5u m=3\n"
    second = "X1 A G B VSS sg13_lv_pmos ad=9p as=4p pd=9u ps=4u w=5u l=0.5u\n"
    for body in (first + second, second + first):
        values = params(devices(merge(HEAD + body + TAIL))[0])
        count = int(values["m"])
        assert count == 4
        assert count * float(values["ad"]) == pytest.approx(12e-12)
        assert count * float(values["as"]) == pytest.approx(4e-12)
        assert count * float(values["pd"]) == pytest.approx(12e-6)


def test_different_gate_size_or_model_stay_apart():
    text = merge(HEAD
                 + "X0 A G B VSS sg13_lv_nmos w=1u l=1u\n"
                 + "X1 A B B VSS sg13_lv_nmos w=1u l=1u\n"
                 + "X2 A G B VSS sg13_lv_nmos w=2u l=1u\n"
                 + "X3 A G B VSS sg13_lv_pmos w=1u l=1u\n"
                 + "X4 A B VSS rppd w=20u l=1u\n"
                 + TAIL)
    assert [fields[0] for fields in devices(text)] == ["X0", "X1", "X2", "X3", "X4"]
    assert "X4 A B VSS rppd w=20u l=1u" in text


def test_dummies_on_one_net_are_dropped_and_others_kept():
    text = merge(HEAD
                 + "X0 VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.5u\n"
                 + "X1 A A A A sg13_lv_pmos w=5u l=0.5u\n"
                 + "X2 VSS VSS VSS A sg13_lv_nmos w=2u l=0.5u\n"
                 + "X3 A G A A sg13_lv_nmos w=2u l=0.5u\n"
                 + "X4 B B VSS VSS sg13_lv_nmos w=2u l=0.5u\n"
                 + TAIL)
    assert [fields[0] for fields in devices(text)] == ["X2", "X3", "X4"]


def test_continuation_lines_are_read():
    text = merge(HEAD
                 + "X0 A G B VSS sg13_lv_nmos\n+ w=1u l=1u\n"
                 + "X1 A G B VSS sg13_lv_nmos w=1u\n+ l=1u\n"
                 + TAIL)
    assert params(devices(text)[0])["m"] == "2"


@pytest.mark.parametrize("line", [
    "X0 A G B VSS sg13_lv_nmos w=1u l=1u ad\n",
    "X0 A G B VSS sg13_lv_nmos w=1u l=1u ad=big\n",
    "X0 A G B VSS sg13_lv_nmos w=1u\n",
    "X0 A G B VSS sg13_lv_nmos w=1u l=1u m=1.5\n",
])
def test_garbled_device_fails(line):
    with pytest.raises(NetlistError):
        merge(HEAD + line + TAIL)


def test_no_subcircuit_fails():
    with pytest.raises(NetlistError):
        merge("X0 A G B VSS sg13_lv_nmos w=1u l=1u\n")


def test_missing_input_fails(tmp_path, capsys):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert "does not exist" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_its_header(tmp_path):
    source = tmp_path / "slice.spice"
    source.write_text(HEAD + "X0 A G B VSS sg13_lv_nmos w=1u l=1u\n" + TAIL)
    output = tmp_path / "merged.spice"
    assert merge_fingers.main([str(source), str(output)]) == 0
    assert output.read_text().startswith("* slice.spice with parallel fingers merged")

"""reduced extraction"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import reduce_extraction as reduction  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "fingers.spice"


def calls(text):
    result = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Xx":
            result[fields[0]] = fields
    return result


@pytest.fixture(scope="module")
def reduced():
    text, devices, merged = reduction.reduce(CASE.read_text())
    print(f"fingers: {devices} transistors merged into {merged}")
    return text, devices, merged


def test_counts(reduced):
    _, devices, merged = reduced
    assert devices == 6
    assert merged == 4


def test_fingers_merged_with_swapped_junctions(reduced):
    fields = calls(reduced[0])["X0"]
    assert fields[1:6] == ["outp", "inp", "tail", "vss", "sky130_fd_pr__nfet_01v8_lvt"]
    parameters = dict(field.split("=") for field in fields[6:])
    assert parameters["m"] == "3" and parameters["mult"] == "3"
    assert parameters["w"] == "3" and parameters["l"] == "0.5"
    assert float(parameters["ad"]) * 3 == pytest.approx(0.87 + 0.87 + 0.435)
    assert float(parameters["as"]) * 3 == pytest.approx(0.435 + 0.435 + 0.435)
    assert float(parameters["pd"]) * 3 == pytest.approx(6.58 + 6.58 + 3.29)
    assert "X1" not in calls(reduced[0]) and "X2" not in calls(reduced[0])


def test_other_length_kept_apart(reduced):
    found = calls(reduced[0])
    assert "X3" in found and "X4" in found
    assert not any(field.startswith("m=") for field in found["X3"] + found["X4"])


def test_continuation_joined(reduced):
    assert "ps=2.58" in calls(reduced[0])["X5"]


def test_capacitors_resistors_and_nets_kept(reduced):
    text = reduced[0]
    assert "C0 outp vss 1.2e-15" in text and "C1 inp outp 3.4e-17" in text
    found = calls(text)
    assert "X6" in found and "X7" in found and "X8" in found
    original_nets = set()
    for fields in calls("\n".join(reduction.logical_lines(CASE.read_text()))).values():
        original_nets.update(field for field in fields[1:5] if "=" not in field and "sky130" not in field)
    reduced_nets = set()
    for fields in found.values():
        reduced_nets.update(field for field in fields[1:5] if "=" not in field and "sky130" not in field)
    assert original_nets == reduced_nets
    assert ".subckt pair vdd vss inp outp bias" in text and ".ends pair" in text


def test_command_line(tmp_path, capsys):
    output = tmp_path / "pair.spice"
    assert reduction.main([str(CASE), str(output)]) == 0
    assert "6 transistors merged into 4" in capsys.readouterr().out
    assert output.read_text() == reduction.reduce(CASE.read_text())[0]

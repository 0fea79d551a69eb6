import pathlib

import pytest

import logic_reset
from logic_reset import BenchError, unknown_outputs

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_count_line_is_read():
    assert unknown_outputs("VCD info\nunknown_outputs = 11\n$finish called\n") == 11
    assert unknown_outputs("unknown_outputs = 0") == 0


@pytest.mark.parametrize("text", [
    "",
    "unknown_outputs = \n",
    "unknown_outputs = x\n",
    "unknown_outputs = -1\n",
    "unknown_outputs = 3 bits\n",
    "unknown_outputs = 1\nunknown_outputs = 0\n",
])
def test_missing_or_garbled_count_fails(text):
    with pytest.raises(BenchError):
        unknown_outputs(text)


def test_stub_with_eleven_unknown_bits(tmp_path):
    # band is an unreset flop (5 bits) and monitor_dac floats (6 bits)
    count = logic_reset.simulate([CASES / "logic_reset_stub.sv"], tmp_path, cycles=200)
    assert count == 11


def test_broken_design_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module bocquad_logic (input logic clock);\n  wire x = ;\nendmodule\n")
    with pytest.raises(BenchError):
        logic_reset.simulate([broken], tmp_path, cycles=10)


def test_missing_design_file_fails(tmp_path, capsys):
    assert logic_reset.main([str(tmp_path / "absent.sv"), "--cycles", "10"]) == 1
    assert "unknown_outputs" not in capsys.readouterr().out


def test_logic_has_no_unknown_output(tmp_path):
    assert logic_reset.simulate(logic_reset.design_sources(), tmp_path, cycles=2000) == 0

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from break_loops import break_loops, parse_breaks  # noqa: E402

NETLIST = """* amp
.subckt amp in out vdd vss
XM1 out in tail vss sky130_fd_pr__nfet_01v8 L=1 W=2
+ nf=1
XM2 out out vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2
.ends
"""


def test_gate_moved_to_new_port():
    result = break_loops(NETLIST, "amp_loops", parse_breaks(["XM1.g=in_brk"]))
    lines = result.splitlines()
    assert lines[1] == ".subckt amp_loops in out vdd vss in_brk"
    assert lines[2].split()[:5] == ["XM1", "out", "in_brk", "tail", "vss"]
    assert lines[3] == "+ nf=1"
    assert lines[4].split()[1:3] == ["out", "out"]


def test_drain_and_source_are_distinct():
    result = break_loops(NETLIST, "a", parse_breaks(["XM2.d=x", "XM1.s=y"]))
    assert "XM2 x out vdd vdd" in result
    assert "XM1 out in y vss" in result
    assert result.splitlines()[1].endswith("vss x tail y")


def test_inner_net_becomes_port_once():
    result = break_loops(NETLIST, "a", parse_breaks(["XM1.s=y"]))
    assert result.splitlines()[1] == ".subckt a in out vdd vss tail y"


def test_missing_device_fails():
    with pytest.raises(ValueError, match="XM9|xm9"):
        break_loops(NETLIST, "a", parse_breaks(["XM9.g=x"]))


def test_garbled_break_fails():
    with pytest.raises(ValueError):
        parse_breaks(["XM1.q=x"])
    with pytest.raises(ValueError):
        parse_breaks(["XM1 g x"])


def test_no_subcircuit_fails():
    with pytest.raises(ValueError):
        break_loops("XM1 a b c d nfet\n", "a", parse_breaks(["XM1.g=x"]))

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402
import step  # noqa: E402

DECK = "* title\n.include spice/pixel.spice\n.include /abs/other.inc\nr1 a 0 1k\n.end\n"


def test_assemble_puts_header_and_netlist_after_the_title():
    lines = step.assemble(DECK, "/h.spice", "/n.spice", nominal=False).splitlines()
    assert lines[:3] == ["* title", ".include /h.spice", ".include /n.spice"]
    # the pixel comes from the netlist, drawn or not, never from the deck's own include
    assert not any("spice/pixel.spice" in line for line in lines)
    assert lines[3] == ".include /abs/other.inc"
    assert "MC_MM_SWITCH" not in "\n".join(lines)


def test_nominal_run_switches_mismatch_off_before_the_netlist():
    lines = step.assemble(DECK, "/h.spice", "/n.spice", nominal=True).splitlines()
    assert lines.index(".param MC_MM_SWITCH=0") < lines.index(".include /n.spice")


def fake_ngspice(folder, text, code=0):
    tool = folder / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text(f"#!/bin/sh\ncat <<'END'\n{text}\nEND\nexit {code}\n")
    tool.chmod(0o755)
    return f"{tool.parent}:{os.environ['PATH']}"


def test_simulate_reads_values(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "subnet_ratio = 0.998"))
    values = step.simulate("ratio", DECK, tmp_path, "/h", "/n")
    assert values == {"subnet_ratio": 0.998}


@pytest.mark.parametrize("text, code", [("Error: unknown subckt", 0), ("subnet_ratio = 1", 1)])
def test_simulate_fails_on_an_error_line_or_exit_code(tmp_path, monkeypatch, text, code):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, text, code))
    with pytest.raises(measure.MeasureError):
        step.simulate("sample", DECK, tmp_path, "/h", "/n")


def test_command_without_its_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert step.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import seq_bench  # noqa: E402


def test_summary_gives_the_count():
    assert seq_bench.failures("frame: mismatch at 100 ns\nfailures = 3\n") == 3
    assert seq_bench.failures("failures = 0\n") == 0


def test_missing_summary_fails():
    with pytest.raises(seq_bench.BenchError):
        seq_bench.failures("reset test: 12 checks\n")


def test_garbled_summary_fails():
    for text in ("failures = many\n", "failures = -1\n", "failures = 2.5\n", "failures = \n"):
        with pytest.raises(seq_bench.BenchError):
            seq_bench.failures(text)


def test_second_summary_fails():
    with pytest.raises(seq_bench.BenchError):
        seq_bench.failures("failures = 0\nfailures = 4\n")


def write_bench(folder, name, body):
    path = folder / f"{name}.sv"
    path.write_text(f"module {name};\n  initial begin\n{body}\n  end\nendmodule\n")
    return path


def test_counts_add_over_benches(tmp_path, monkeypatch, capsys):
    first = write_bench(tmp_path, "first", '    $display("failures = 2");')
    second = write_bench(tmp_path, "second", '    $display("failures = 5");')
    monkeypatch.setattr(seq_bench, "BENCHES", (("first", first), ("second", second)))
    monkeypatch.setattr(seq_bench, "RTL", write_bench(tmp_path, "unused", ""))
    assert seq_bench.main(["seq_bench", str(tmp_path / "run")]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "failures = 7"


def test_compile_error_fails(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken;\n  initial $display(\"failures = 0\")\nendmodule\n")
    monkeypatch.setattr(seq_bench, "BENCHES", (("broken", broken),))
    monkeypatch.setattr(seq_bench, "RTL", write_bench(tmp_path, "unused", ""))
    assert seq_bench.main(["seq_bench", str(tmp_path / "run")]) == 1
    assert "failures =" not in capsys.readouterr().out


def test_bench_without_summary_fails(tmp_path, monkeypatch):
    silent = write_bench(tmp_path, "silent", '    $display("done");')
    monkeypatch.setattr(seq_bench, "BENCHES", (("silent", silent),))
    monkeypatch.setattr(seq_bench, "RTL", write_bench(tmp_path, "unused", ""))
    assert seq_bench.main(["seq_bench", str(tmp_path / "run")]) == 1


def test_fatal_stop_fails(tmp_path, monkeypatch):
    stopped = write_bench(tmp_path, "stopped", '    $display("failures = 0");\n    $fatal(1, "illegal setting");')
    monkeypatch.setattr(seq_bench, "BENCHES", (("stopped", stopped),))
    monkeypatch.setattr(seq_bench, "RTL", write_bench(tmp_path, "unused", ""))
    assert seq_bench.main(["seq_bench", str(tmp_path / "run")]) == 1


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert seq_bench.main(["seq_bench", str(tmp_path / "run")]) == 1

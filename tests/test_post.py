import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import post  # noqa: E402
import measure  # noqa: E402


def run_post(bench, folder):
    return subprocess.run([sys.executable, str(ROOT / "scripts/post.py"), bench], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True, check=False)


def write_swing(folder, knee=0.8):
    time = np.linspace(0.0, 40e-6, 801)
    rising = 0.5 + np.minimum(time / 40e-6, knee)
    falling = 0.5 - 0.3 * time / 40e-6
    np.savetxt(folder / "swing.txt", np.column_stack([time, rising, time, falling]))
    (folder / "run.log").write_text("trel = 0\ntend = 4e-05\n")


def test_swing_prints_the_span_from_one_microsecond(tmp_path):
    write_swing(tmp_path)
    result = run_post("swing", tmp_path)
    assert result.returncode == 0, result.stderr
    values = measure.read_values(result.stdout)
    # from 1 us on, the ramp starts at 0.525 V and is straight up to the knee at 1.3 V
    assert abs(values["linear_swing_v"] - 0.775) < 0.005
    assert abs(values["ramp_start_v"] - 0.525) < 1e-3
    assert abs(values["room_below_v"] - 0.2925) < 0.005


def test_missing_run_log_fails(tmp_path):
    result = run_post("frame", tmp_path)
    assert result.returncode == 1
    assert "run.log" in result.stderr


def test_unknown_bench_fails(tmp_path):
    assert run_post("nokit", tmp_path).returncode == 2


def test_garbled_swing_file_fails(tmp_path):
    write_swing(tmp_path)
    (tmp_path / "swing.txt").write_text("0 0.5 0 0.5\nnot numbers\n")
    assert run_post("swing", tmp_path).returncode == 1


def test_psrr_through_post_matches_measure(tmp_path):
    lines = []
    for k in range(2, 10):
        start = k * 62.5e-6
        value = 0.3 + 0.5e-3 * np.sin(2 * np.pi * 10e3 * start)
        lines += [f"trel_{k} = {start}", f"sig_{k} = {0.1 + value}", f"ref_{k} = 0.1", f"bit_{k} = 1.7"]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    values = post.psrr(tmp_path)
    # 1 mVpp for 50 mVpp is 34 dB
    assert abs(values["psrr_db"] - 20 * np.log10(50 / 1.0)) < 0.01

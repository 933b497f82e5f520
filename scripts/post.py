import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402


def run_log(folder):
    path = folder / "run.log"
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error


def frame(folder):
    return measure.frame_figures(measure.read_values(run_log(folder)))


def swing(folder):
    start, end = measure.need(measure.read_values(run_log(folder)), "trel", "tend")
    time, (rising, falling) = measure.read_columns(folder / "swing.txt", 2)
    # the ramps are judged from 1 us after release, once the reset injection has settled
    inside = (time >= start + 1e-6) & (time <= end)
    return {
        "linear_swing_v": measure.linear_span(time[inside], rising[inside]),
        "room_below_v": measure.linear_span(time[inside], falling[inside]),
        "ramp_start_v": float(rising[inside][0]),
    }


def psrr(folder):
    return measure.psrr_figures(measure.read_values(run_log(folder)))


def fwe(folder):
    return measure.fwe_figures(measure.read_values(run_log(folder)))


BENCHES = {"frame": frame, "swing": swing, "psrr": psrr, "fwe": fwe}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print("usage: post.py " + "|".join(BENCHES), file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[1]](folder)
    except measure.MeasureError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import measure  # noqa: E402
import model_bench  # noqa: E402
from model import pixel  # noqa: E402

BLOCKS = ("gain", "loop", "trip")
LATER = ("decide", "frames", "noise", "leak")


def read_runs(folder, names):
    runs = {}
    for name in names:
        path = folder / name / "run.log"
        try:
            runs[name] = measure.read_values(path.read_text(errors="replace"))
        except OSError as error:
            raise measure.MeasureError(f"cannot read {path}: {error}") from error
    return runs


def sweep(model, decades=4, points=400):
    """Photocurrents over four decades up to the extended full well, and a little past it."""
    extended = model.full_well()
    low = np.logspace(np.log10(extended) - decades, np.log10(extended), points)
    return np.concatenate([low, np.linspace(extended, 1.3 * extended, 40)[1:]])


def transfer_plot(model, currents, transistors, label, path):
    span = np.linspace(0.0, 1.3 * model.full_well(), 600)
    frame = model.frame(span)
    slope, offset = model.line()
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(1e9 * span, frame["end"] - frame["clamp"], label="integrated signal at vo (model)")
    axes.plot(1e9 * span, frame["rebuilt"], label="rebuilt (model)")
    axes.plot(1e9 * span, offset + slope * span, ":", color="grey", label="line through dim points")
    axes.plot(1e9 * currents, [value for value, _ in transistors], "o", color="black",
              label="rebuilt (extracted pixel)")
    axes.axvline(1e9 * model.trip_current(), color="grey", linewidth=0.8)
    axes.set_xlabel("photocurrent (nA)")
    axes.set_ylabel("signal at vo (V)")
    axes.set_title(f"Transfer with subtraction, {label}", fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def error_plot(model, currents, transistors, label, path):
    span = sweep(model)
    slope, offset = model.line()
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    error = 100.0 * (model.rebuilt(span) - (offset + slope * span)) / pixel.FULL_SCALE_V
    axes.semilogx(1e9 * span, error, label="model")
    measured = np.array([value for value, _ in transistors])
    axes.semilogx(1e9 * currents, 100.0 * (measured - (offset + slope * currents)) / pixel.FULL_SCALE_V, "o",
                  color="black", label="extracted pixel")
    axes.axvline(1e9 * model.trip_current(), color="grey", linewidth=0.8)
    axes.axhline(pixel.LINEARITY_PCT, color="grey", linestyle=":")
    axes.axhline(-pixel.LINEARITY_PCT, color="grey", linestyle=":")
    axes.set_ylim(-3, 3)
    axes.set_xlabel("photocurrent (nA)")
    axes.set_ylabel("rebuilt error (% of 0.75 V)")
    axes.set_title(f"Rebuilt error against the line, {label}", fontsize=9)
    axes.legend(fontsize=7, loc="lower left")
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="the model bench's run folder of one corner")
    parser.add_argument("out", type=Path)
    parser.add_argument("--label", required=True, help="the run that made the parameters")
    options = parser.parse_args(argv)
    try:
        model, currents, transistors, _ = model_bench.build(read_runs(options.run, BLOCKS),
                                                            read_runs(options.run, LATER))
        transfer_plot(model, currents, transistors, options.label, options.out / "model_transfer.png")
        error_plot(model, currents, transistors, options.label, options.out / "model_error.png")
    except (measure.MeasureError, pixel.ModelError) as error:
        print(f"model_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402


def table(values):
    if not values:
        raise measure.MeasureError("no figures")
    lines = ["| Figure | Value |", "|---|---|"]
    lines += [f"| {name} | {value:.6g} |" for name, value in values.items()]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py LOG", file=sys.stderr)
        return 2
    try:
        text = Path(argv[1]).read_text(errors="replace")
        print(table(measure.read_values(text)))
    except (OSError, measure.MeasureError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

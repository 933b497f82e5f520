import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN = "<!-- characteristics: written by scripts/datasheet.py, do not edit by hand -->"
END = "<!-- end of characteristics -->"
CORNERS = ("tt", "ss_cold", "ff_hot")

# datasheet parameter, row, netlist that the row's bench simulates
PARAMETERS = [
    ("Single-exposure linear swing at vo, within 1 % of a fitted line", "swing", "extracted"),
    ("Full-well extension", "full_well_extension", "extracted"),
    ("Step at the threshold, mean +- 3 sigma of 30 samples", "threshold_step", "extracted"),
    ("Supply rejection, 50 mVpp at 10 kHz on every supply", "supply_rejection", "extracted"),
    ("Compare shift at vo", "compare_shift", "extracted"),
    ("Output noise (rms, estimate)", "output_noise", "extracted"),
    ("Pixel power on vdd", "pixel_power", "extracted"),
    ("Rebuild error at one bright frame, 1.3 times the single-exposure full well, against the line through a dark and a dim frame, column dark, % of 0.75 V",
     "function", "extracted"),
    ("Forced pair against the subtraction term, % of 0.75 V", "forced_pair_gap", "extracted"),
    ("Later row against the first, % of 0.75 V", "later_row", "extracted"),
    ("Hold drift over 50 ms at 70 C", "hold_leakage_drift", "extracted"),
    ("Held level over 57 ms at 70 C", "held_level", "extracted"),
    ("Smallest phase margin of every loop", "stability", "schematic, extracted column"),
    ("vref kick of 1024 comparators, scaled schematic comparators without the pixels' wiring", "array_kick", "schematic"),
    ("Comparator offset, sigma of 30 samples", "comparator_offset", "schematic"),
    ("vref buffer time constant", "vref_settling", "schematic, extracted column"),
    ("vim buffer phase margin on 1024 drawn pixels", "vim_margin", "schematic, extracted column"),
    ("Model against the transistors at vo, before the readout, % of 0.75 V", "model_match", "model"),
    ("Dynamic range with subtraction", "dynamic_range", "model"),
]


class DatasheetError(Exception):
    pass


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no row, where, value and unit columns")
        for line in reader:
            corner = line["where"].split(",")[0].split()[0] if line["where"] else ""
            if corner not in CORNERS:
                raise DatasheetError(f"unknown corner in {line['where']!r}")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{line['row']} at {corner}: no number in {line['value']!r}") from None
            if value != value:
                raise DatasheetError(f"{line['row']} at {corner} is not a number")
            entry = values.setdefault(line["row"], {"unit": line["unit"], "corners": {}})
            entry["corners"].setdefault(corner, []).append(value)
    return values


def read_limits(paths):
    limits = {}
    for path in paths:
        for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
            low, high = spec.get("min"), spec.get("max")
            if low is not None and high is not None:
                limits[spec["name"]] = f"{low:g} to {high:g}"
            elif low is not None:
                limits[spec["name"]] = f">= {low:g}"
            elif high is not None:
                limits[spec["name"]] = f"<= {high:g}"
    return limits


def number(value):
    return f"{value:.3g}" if abs(value) < 100 else f"{value:.1f}"


def span(values):
    corners = values["corners"]
    every = [value for figures in corners.values() for value in figures]
    typical_corner = "tt" if "tt" in corners else next(iter(corners))
    typical = corners[typical_corner]
    return min(every), sum(typical) / len(typical), max(every)


def table(values, limits):
    lines = ["| Parameter | Min | Typ | Max | Unit | Limit | From |", "|---|---|---|---|---|---|---|"]
    for name, row, netlist in PARAMETERS:
        if row not in values:
            raise DatasheetError(f"no figure of {row}")
        least, typical, greatest = span(values[row])
        corners = ", ".join(corner for corner in CORNERS if corner in values[row]["corners"])
        lines.append(f"| {name} | {number(least)} | {number(typical)} | {number(greatest)} | "
                     f"{values[row]['unit']} | {limits.get(row, '')} | {netlist}, {corners} |")
    return "\n".join(lines)


def rewrite(text, body):
    pattern = re.compile(re.escape(BEGIN) + r".*?" + re.escape(END), re.S)
    if len(pattern.findall(text)) != 1:
        raise DatasheetError("the datasheet must hold one characteristics block")
    return pattern.sub(lambda match: f"{BEGIN}\n{body}\n{END}", text)


def main(argv):
    if len(argv) != 3:
        print("usage: datasheet.py VALUES_CSV DATASHEET", file=sys.stderr)
        return 2
    try:
        values = read_values(argv[1])
        limits = read_limits([ROOT / "signoff/okestarpixel.limits.toml", ROOT / "signoff/okestarpixel.toml"])
        sheet = Path(argv[2])
        sheet.write_text(rewrite(sheet.read_text(), table(values, limits)))
    except (OSError, DatasheetError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

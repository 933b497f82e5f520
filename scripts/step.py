import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PIXEL = "spice/pixel.spice"
# single-exposure swing S at tt from the swing bench on the schematic
FULL_SCALE_TT_V = 1.149


def assemble(body, header, netlist, nominal):
    lines = [body.splitlines()[0], f".include {header}"]
    if nominal:
        # the nominal run draws no mismatch
        lines.append(".param MC_MM_SWITCH=0")
    lines.append(f".include {netlist}")
    for line in body.splitlines()[1:]:
        match = re.match(r"^\.include\s+(\S+)\s*$", line)
        # the netlist holds the pixel, drawn or not, so the deck's own copy is left out
        if match and match.group(1) == PIXEL:
            continue
        if match and not match.group(1).startswith("/"):
            line = f".include {ROOT / match.group(1)}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def simulate(name, body, folder, header, netlist, nominal=False):
    deck = folder / f"{name}.sp"
    deck.write_text(assemble(body, header, netlist, nominal))
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, check=False)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise measure.MeasureError(f"{name} run failed: " + "; ".join(errors[:3] or [f"exit {result.returncode}"]))
    return measure.read_values(text)


def main():
    try:
        folder = Path(measure.environment("SIGNOFF_DIR"))
        header = measure.environment("SIGNOFF_HEADER")
        netlist = measure.environment("SIGNOFF_NETLIST")
        # one thread, so that a sample repeats exactly, and the kit's compatibility mode; where the
        # operating point fails, its transient stand-in must outlast the 100 us of the vthr source
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\noptran 1 1 1 1u 2m 0\n")
        ratio_body = (ROOT / "bench/step_ratio.sp").read_text()
        sample_body = (ROOT / "bench/step_sample.sp").read_text()
        ratio, = measure.need(simulate("ratio", ratio_body, folder, header, netlist, nominal=True),
                              "subnet_ratio")
        values = simulate("sample", sample_body, folder, header, netlist)
        figures = measure.step_figures(values, ratio, FULL_SCALE_TT_V)
        figures["near_above_vref_mv"], = measure.need(values, "near_above_vref_mv")
    except (measure.MeasureError, OSError) as error:
        print(f"step: {error}", file=sys.stderr)
        return 1
    print(f"subnet_ratio_nominal = {ratio:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl/sequencer.sv"
BENCHES = (
    ("sequencer_tb", ROOT / "bench/seq/sequencer_tb.sv"),
    ("sequencer_reset_tb", ROOT / "bench/seq/sequencer_reset_tb.sv"),
)
SUMMARY = re.compile(r"^failures = (.*)$")


class BenchError(Exception):
    pass


def failures(text):
    found = [match.group(1) for match in map(SUMMARY.match, text.splitlines()) if match]
    if len(found) != 1:
        raise BenchError(f"expected one summary line, found {len(found)}")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"summary is not a count: {found[0]!r}")
    return int(found[0])


def run(top, sources, folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"missing tool: {tool}")
    program = folder / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(program), *map(str, sources)],
                              capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not program.exists():
        raise BenchError(f"{top} does not compile:\n{compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    (folder / f"{top}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{top} stopped with exit code {result.returncode}:\n{result.stdout[-2000:]}")
    return failures(result.stdout), result.stdout


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/seq"))
    folder.mkdir(parents=True, exist_ok=True)
    total = 0
    try:
        for top, bench in BENCHES:
            count, log = run(top, (bench, RTL), folder)
            for line in log.splitlines():
                if "mismatch" in line or "unknown" in line:
                    print(line)
            print(f"{top}: {count} failures")
            total += count
    except BenchError as error:
        print(f"seq_bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

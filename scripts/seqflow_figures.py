import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
SLACK = re.compile(rf"^worst (setup|hold) (\w+) ({NUMBER})$")
VIOLATION = re.compile(r"^\s*violation type:", re.IGNORECASE)


class FlowError(Exception):
    pass


def slacks(text):
    found = {}
    for line in text.splitlines():
        if not line.startswith("worst "):
            continue
        match = SLACK.match(line.strip())
        if not match:
            raise FlowError(f"unreadable slack line: {line!r}")
        key = (match.group(1), match.group(2))
        if key in found:
            raise FlowError(f"{key[0]} slack at {key[1]} given twice")
        found[key] = float(match.group(3))
    missing = [f"{check} at {corner}" for check in CHECKS for corner in CORNERS if (check, corner) not in found]
    if missing:
        raise FlowError("no slack for " + ", ".join(missing))
    return {check: min(found[(check, corner)] for corner in CORNERS) for check in CHECKS}


def violations(metrics_text, report_text):
    try:
        metrics = json.loads(metrics_text)
        count = metrics["detailedroute__route__drc_errors"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise FlowError(f"no violation count in the routing metrics: {error}") from error
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"violation count is not a count: {count!r}")
    listed = sum(1 for line in report_text.splitlines() if VIOLATION.match(line))
    if listed != count:
        raise FlowError(f"the routing metrics give {count} violations and the report lists {listed}")
    return count


def main(argv):
    if len(argv) != 4:
        print("usage: seqflow_figures.py TIMING_LOG ROUTE_METRICS ROUTE_DRC_REPORT", file=sys.stderr)
        return 2
    try:
        texts = [Path(name).read_text() for name in argv[1:]]
        worst = slacks(texts[0])
        count = violations(texts[1], texts[2])
    except (OSError, FlowError) as error:
        print(f"seqflow_figures: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    print(f"route_violations = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

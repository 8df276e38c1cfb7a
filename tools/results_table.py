#!/usr/bin/env python3
"""The README's results table, from the bench logs of one whole signoff run.

Every row of the limits file gets its figure at each corner as the bench printed it, or the reason it has
none. The table goes between the RESULTS markers of README.md, or to stdout with --print.
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

LIMITS = "signoff/ilcm.limits.toml"
RUN = "build/signoff/ilcm/spec"
CORNERS = ("tt", "ss", "ff")
BEGIN, END = "<!-- RESULTS BEGIN -->", "<!-- RESULTS END -->"


def printed(log):
    """Every 'name = number' line of a bench log, the last value of each name."""
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        hit = re.match(r"^([A-Za-z_][\w]*) = (-?[\d.]+(?:e[-+]?\d+)?)$", line.strip())
        if hit:
            values[hit.group(1)] = float(hit.group(2))
    return values


def cell(row, run, corner):
    bench, name = row["figure"].split(".", 1)
    if "corners" in row and corner not in row["corners"]:
        return "", None
    log = Path(run) / bench / corner / "command.log"
    if not log.is_file():
        return "no bench", None
    text = log.read_text(errors="replace")
    values = printed(log)
    stopped = re.search(r"^(characterise \w+: |Traceback)", text, re.M) is not None
    if stopped:
        # signoff voids every figure of a run whose command failed
        return (f"void ({values[name]:.4g} printed before the bench stopped)" if name in values
                else "void (bench stopped)"), None
    if name not in values:
        return "no value", None
    value = values[name]
    met = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
    return f"{value:.4g}" + ("" if met else " (missed)"), met


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


def table(limits, run):
    rows = tomllib.loads(Path(limits).read_text())["spec"]
    lines = ["| row | limit | tt | ss | ff | source |", "|---|---|---|---|---|---|"]
    for row in rows:
        cells = [cell(row, run, corner)[0] for corner in CORNERS]
        source = row.get("about", "").split(":", 1)[0]
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {name} | {limit(row)} | " + " | ".join(cells) + f" | {source} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--run", default=RUN)
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--print", action="store_true", help="print the table instead of writing the README")
    args = parser.parse_args()
    if not Path(args.run).is_dir():
        print(f"results_table: no run at {args.run}", file=sys.stderr)
        return 1
    text = table(args.limits, args.run)
    if args.print:
        print(text)
        return 0
    readme = Path(args.readme).read_text()
    if BEGIN not in readme or END not in readme:
        print(f"results_table: {args.readme} has no {BEGIN} ... {END} markers", file=sys.stderr)
        return 1
    head, rest = readme.split(BEGIN, 1)
    tail = rest.split(END, 1)[1]
    Path(args.readme).write_text(f"{head}{BEGIN}\n{text}\n{END}{tail}")
    print(f"wrote the results table into {args.readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

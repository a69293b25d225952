import argparse
import math
import re
import sys
from pathlib import Path


class SummaryError(ValueError):
    pass


def figures(path):
    """Every "name = number" line that a bench printed, as a dict."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SummaryError(f"{path}: {error}") from None
    values = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text):
        try:
            values[name] = float(value)
        except ValueError:
            raise SummaryError(f"{path}: {name} is not a number: {value}") from None
        if not math.isfinite(values[name]):
            raise SummaryError(f"{path}: {name} is not finite: {value}")
    return values


def sndr(folder, corner, tone):
    """sndr_db of the run of one corner and tone (MHz), which must be the tone the bench reports."""
    logs = sorted((Path(folder) / f"{corner}-{tone}").glob("spec/tone/*/command.log"))
    if len(logs) != 1:
        raise SummaryError(f"{corner} at {tone} MHz: {len(logs)} bench logs, not one")
    values = figures(logs[0])
    for name in ("tone_mhz", "sndr_db"):
        if name not in values:
            raise SummaryError(f"{logs[0]}: no {name}")
    if abs(values["tone_mhz"] - float(tone)) > 1e-6:
        raise SummaryError(f"{logs[0]}: the tone is {values['tone_mhz']} MHz, not {tone}")
    return values["sndr_db"]


def table(folder, corners, tones):
    """Lines of the summary and the number of runs that gave no figure."""
    lines = ["| Corner | " + " | ".join(f"{tone} MHz" for tone in tones) + " | Mean |",
             "|---" * (len(tones) + 2) + "|"]
    problems = []
    for corner in corners:
        cells = []
        for tone in tones:
            try:
                cells.append(sndr(folder, corner, tone))
            except SummaryError as error:
                problems.append(str(error))
                cells.append(None)
        mean = sum(cells) / len(cells) if None not in cells else None
        shown = ["no value" if value is None else f"{value:.2f}" for value in cells + [mean]]
        lines.append(f"| {corner} | " + " | ".join(shown) + " |")
    return lines, problems


def main():
    parser = argparse.ArgumentParser(description="SNDR in dB of the tone runs and their mean per corner")
    parser.add_argument("folder")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--tones", nargs="+", required=True, help="MHz, as given to --at tone_mhz")
    arguments = parser.parse_args()
    lines, problems = table(arguments.folder, arguments.corners, arguments.tones)
    print("\n".join(lines))
    for problem in problems:
        print(problem, file=sys.stderr)
    sys.exit(1 if problems else 0)


if __name__ == "__main__":
    main()

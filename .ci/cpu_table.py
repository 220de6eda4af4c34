import argparse
import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*cpu_s\s*=\s*(\S*)\s*$", re.M)
LOGS = ("run.log", "command.log")


def printed_cpu(text):
    """The last cpu_s that a bench printed, None where it printed none. A garbled figure raises."""
    found = FIGURE.findall(text)
    if not found:
        return None
    try:
        value = float(found[-1])
    except ValueError:
        raise ValueError(f"cpu_s = {found[-1]!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"cpu_s = {found[-1]!r} is not a CPU time")
    return value


def wall_seconds(log):
    """From the command file that signoff writes as it starts a tool to the log's last write."""
    started = log.with_name(log.name + ".cmd")
    if not started.is_file():
        return None
    return log.stat().st_mtime - started.stat().st_mtime


def rows(folder):
    found = []
    for log in sorted(path for name in LOGS for path in folder.rglob(name)):
        place = log.parent.relative_to(folder)
        if len(place.parts) < 3:
            continue
        group, *middle, corner = place.parts
        bench = "/".join(middle) if group == "spec" else "/".join([group, *middle])
        try:
            cpu = printed_cpu(log.read_text(errors="replace"))
            cpu_text = "not printed" if cpu is None else f"{cpu:.0f}"
        except ValueError as error:
            cpu_text = f"garbled ({error})"
        wall = wall_seconds(log)
        found.append((bench, corner, "deck" if log.name == "run.log" else "command", cpu_text,
                      "no start time" if wall is None else f"{wall:.0f}"))
    return found


def main():
    parser = argparse.ArgumentParser(description="CPU and wall time of each bench that a signoff run left")
    parser.add_argument("folder", type=Path, help="build/signoff/NAME")
    folder = parser.parse_args().folder
    if not (folder / "report.json").is_file():
        print(f"cpu table: {folder}/report.json is missing, so no bench ran", file=sys.stderr)
        return 1
    table = rows(folder)
    if not table:
        print(f"cpu table: {folder} holds no bench log", file=sys.stderr)
        return 1
    print(f"bench time in {folder}: cpu_s is the figure that the bench printed itself, wall_s runs from the tool's start to "
          "its log's last write (a deck is one ngspice process on one thread)")
    widths = [max(len(row[column]) for row in table + [("bench", "corner", "kind", "cpu_s", "wall_s")]) for column in range(5)]
    for row in [("bench", "corner", "kind", "cpu_s", "wall_s"), *table]:
        print("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    return 0


if __name__ == "__main__":
    sys.exit(main())

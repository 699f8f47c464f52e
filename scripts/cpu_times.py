#!/usr/bin/env python3
"""Run time of each bench at each corner, from the ngspice logs of a sign-off run.

Each deck ends with ngspice's `rusage`, which prints the run's elapsed time from its start, the loading of the
models and every analysis included. Each run has one thread, so with no more runs than cores this is about the
run's CPU time; on a machine with more runs than cores it is longer.
"""

import collections
import pathlib
import re
import sys

ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)
LOGS = ("run.log", "iq.log")


def corner_of(folder, corners):
    """The corner whose name begins the run folder's name (tt_vout_2.5, ss_hot_sample_3)."""
    matches = [corner for corner in corners if folder == corner or folder.startswith(corner + "_")]
    if not matches:
        raise SystemExit(f"cpu_times: {folder} is at none of the corners {', '.join(corners)}")
    return max(matches, key=len)


def times(spec, corners):
    """{(bench, corner): [seconds of each run]} under a run's spec folder."""
    found = collections.defaultdict(list)
    for point in sorted(path for path in pathlib.Path(spec).glob("*/*") if path.is_dir()):
        logs = [point / name for name in LOGS if (point / name).is_file()]
        if not logs:
            raise SystemExit(f"cpu_times: no ngspice log in {point}")
        seconds = [float(value) for log in logs for value in ELAPSED.findall(log.read_text(errors="replace"))]
        if not seconds:
            raise SystemExit(f"cpu_times: no elapsed time in {logs[0]}")
        found[(point.parent.name, corner_of(point.name, corners))].append(sum(seconds))
    if not found:
        raise SystemExit(f"cpu_times: no bench runs under {spec}")
    return found


def table(found, corners):
    lines = ["| Bench | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for bench in sorted({bench for bench, _ in found}):
        cells = [f"{sum(runs):.0f} s, {len(runs)} run" + "s" * (len(runs) > 1) if (runs := found.get((bench, corner))) else "" for corner in corners]
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")
    total = sum(sum(runs) for runs in found.values())
    lines.append(f"\nTotal: {total / 60:.1f} minutes of ngspice run time in {sum(map(len, found.values()))} ngspice runs.")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: cpu_times.py build/signoff/NAME/spec CORNER ...")
    print("cpu_times: reading", sys.argv[1], file=sys.stderr)
    print(table(times(sys.argv[1], sys.argv[2:]), sys.argv[2:]))

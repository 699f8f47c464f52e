#!/usr/bin/env python3
"""Run time of each bench at each corner, from the ngspice logs of a sign-off run.

Each deck ends with ngspice's `rusage`, which prints the run's elapsed time from its start, the loading of the
models and every analysis included. Each run has one thread, so with no more runs than cores this is about the
run's CPU time; on a machine with more runs than cores it is longer.
"""

import argparse
import collections
import pathlib
import re
import sys

ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)
LOGS = ("run.log", "iq.log")
DECKS = pathlib.Path(__file__).resolve().parents[1] / "benches"


def corner_of(folder, corners):
    """The corner whose name begins the run folder's name (tt_vout_2.5, ss_hot_sample_3)."""
    matches = [corner for corner in corners if folder == corner or folder.startswith(corner + "_")]
    if not matches:
        raise SystemExit(f"cpu_times: {folder} is at none of the corners {', '.join(corners)}")
    return max(matches, key=len)


def point_logs(point, decks):
    """The ngspice logs of one run folder: the deck's own, or those of the decks that a command bench ran."""
    logs = [point / name for name in LOGS if (point / name).is_file()]
    if not logs and (point / "command.log").is_file():
        logs = sorted(log for log in point.glob("*.log") if (decks / f"{log.stem}.sp").is_file())
    if not logs:
        raise SystemExit(f"cpu_times: no ngspice log in {point}")
    return logs


def point_times(spec, corners, without=(), decks=DECKS, only=None):
    """{(bench, corner, run folder): seconds} under a run's spec folder, or of its run folders named in only
    ({(bench, run folder)}). Benches named in without run no ngspice and are left out, but each must have run."""
    found = {}
    for name in without:
        if not any(path.is_dir() for path in pathlib.Path(spec, name).glob("*")):
            raise SystemExit(f"cpu_times: {name} has no run under {spec}")
    for point in sorted(path for path in pathlib.Path(spec).glob("*/*") if path.is_dir()):
        if point.parent.name in without or (only is not None and (point.parent.name, point.name) not in only):
            continue
        seconds = []
        for log in point_logs(point, decks):
            found_here = ELAPSED.findall(log.read_text(errors="replace"))
            if not found_here:
                raise SystemExit(f"cpu_times: no elapsed time in {log}")
            seconds += map(float, found_here)
        found[(point.parent.name, corner_of(point.name, corners), point.name)] = sum(seconds)
    if not found:
        raise SystemExit(f"cpu_times: no bench runs under {spec}")
    return found


def times(spec, corners, without=(), decks=DECKS):
    """{(bench, corner): [seconds of each run]} under a run's spec folder."""
    found = collections.defaultdict(list)
    for (bench, corner, _), seconds in point_times(spec, corners, without, decks).items():
        found[(bench, corner)].append(seconds)
    return found


def table(found, corners):
    lines = ["| Bench | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for bench in sorted({bench for bench, _ in found}):
        cells = [f"{sum(runs):.0f} s, {len(runs)} run" + "s" * (len(runs) > 1) if (runs := found.get((bench, corner))) else "" for corner in corners]
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")
    total = sum(sum(runs) for runs in found.values())
    lines.append(f"\nTotal: {total / 60:.1f} minutes of ngspice run time in {sum(map(len, found.values()))} ngspice runs.")
    return "\n".join(lines)


def compare(before, after, corners):
    """Before and after of the run folders in after, each found in before, by bench and corner."""
    missing = sorted(key for key in after if key not in before)
    if missing:
        bench, _, point = missing[0]
        raise SystemExit(f"cpu_times: {bench}/{point} has no run in the earlier folder")
    pairs = collections.defaultdict(lambda: [0.0, 0.0, 0])
    for key, seconds in after.items():
        pair = pairs[key[:2]]
        pair[0] += before[key]
        pair[1] += seconds
        pair[2] += 1
    lines = ["| Bench | Corner | Runs | Before | After | Change |", "|---|---|---|---|---|---|"]
    for bench, corner in sorted(pairs, key=lambda key: (key[0], corners.index(key[1]))):
        first, then, runs = pairs[(bench, corner)]
        lines.append(f"| {bench} | {corner} | {runs} | {first:.0f} s | {then:.0f} s | {100 * (then / first - 1):+.0f} % |")
    first = sum(pair[0] for pair in pairs.values())
    then = sum(pair[1] for pair in pairs.values())
    lines.append(f"\nTotal: {first / 60:.1f} minutes before and {then / 60:.1f} after, {100 * (then / first - 1):+.0f} %, "
                 f"over {sum(pair[2] for pair in pairs.values())} ngspice runs.")
    return "\n".join(lines)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Run time of each bench at each corner of a sign-off run.")
    parser.add_argument("spec", help="build/signoff/NAME/spec")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--without", action="append", default=[], metavar="BENCH", help="a bench that runs no ngspice")
    parser.add_argument("--before", metavar="SPEC", help="an earlier run's spec folder, to compare the same run folders")
    arguments = parser.parse_args()
    print("cpu_times: reading", arguments.spec, file=sys.stderr)
    if arguments.before:
        print("cpu_times: comparing with", arguments.before, file=sys.stderr)
        after = point_times(arguments.spec, arguments.corners, arguments.without)
        before = point_times(arguments.before, arguments.corners, only={(bench, point) for bench, _, point in after})
        print(compare(before, after, arguments.corners))
    else:
        print(table(times(arguments.spec, arguments.corners, arguments.without), arguments.corners))
    if arguments.without:
        print(f"Not counted, since they run no ngspice: {', '.join(sorted(arguments.without))}.")

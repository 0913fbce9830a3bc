#!/usr/bin/env python3
"""Wall time of each bench run that the sign-off left under a folder, planted faults' reruns
included, and their sum: run.log for a deck, command.log for a command bench (model, logic,
flow), each against the .cmd file that the sign-off writes as the run starts."""

import sys
from pathlib import Path

LOGS = ("run.log", "command.log")


def times(top):
    """(bench, run, where, seconds) of every bench run under top, in order. where is the
    folder that holds the run's spec folder, relative to top (a configuration's, or a fault's
    rerun). A log without its .cmd file, one older than its start, or no run at all, fails."""
    top = Path(top)
    found = []
    for name in LOGS:
        for log in top.rglob(name):
            if log.parent.parent.parent.name != "spec":
                continue
            start = log.with_name(f"{name}.cmd")
            if not start.exists():
                raise FileNotFoundError(f"{log} has no {start.name}")
            seconds = log.stat().st_mtime - start.stat().st_mtime
            if seconds < 0:
                raise ValueError(f"{log} is older than its {start.name}")
            where = log.parent.parent.parent.parent.relative_to(top).as_posix()
            found.append((log.parent.parent.name, log.parent.name, where, seconds))
    if not found:
        raise FileNotFoundError(f"no bench runs under {top}")
    return sorted(found, key=lambda run: (run[2], run[0], run[1]))


def main(top):
    try:
        found = times(top)
    except (FileNotFoundError, ValueError) as error:
        sys.exit(f"run_times: {error}")
    print(f"{'bench':8} {'run':28} {'seconds':>8}  where")
    for bench, run, where, seconds in found:
        print(f"{bench:8} {run:28} {seconds:8.0f}  {where}")
    print(f"total {sum(run[3] for run in found):.0f} s over {len(found)} runs")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")

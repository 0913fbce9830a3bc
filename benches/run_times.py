#!/usr/bin/env python3
"""Wall time of each bench run that the sign-off left, from its deck and log: run.log for a
deck, command.log for a command bench (model, logic, flow), each against the .cmd file that
the sign-off writes as the run starts."""

import sys
from pathlib import Path

LOGS = ("run.log", "command.log")


def times(top):
    """(bench, run, seconds) of every bench run under top, in order; a log without its .cmd
    file, or no run at all, fails."""
    found = []
    for name in LOGS:
        for log in Path(top).glob(f"*/spec/*/*/{name}"):
            start = log.with_name(f"{name}.cmd")
            if not start.exists():
                raise FileNotFoundError(f"{log} has no {start.name}")
            found.append((log.parent.parent.name, log.parent.name, log.stat().st_mtime - start.stat().st_mtime))
    if not found:
        raise FileNotFoundError(f"no bench runs under {top}")
    return sorted(found)


def main(top):
    try:
        found = times(top)
    except FileNotFoundError as error:
        sys.exit(f"run_times: {error}")
    print(f"{'bench':8} {'run':28} {'seconds':>8}")
    for bench, run, seconds in found:
        print(f"{bench:8} {run:28} {seconds:8.0f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")

#!/usr/bin/env python3
"""Wall time of each bench run that the sign-off left, from its deck and log."""

import sys
from pathlib import Path


def main(top):
    runs = sorted(Path(top).glob("*/spec/*/*/run.log"))
    if not runs:
        sys.exit(f"run_times: no bench runs under {top}")
    print(f"{'bench':8} {'run':28} {'seconds':>8}")
    for log in runs:
        start = log.with_name("run.log.cmd").stat().st_mtime
        print(f"{log.parent.parent.name:8} {log.parent.name:28} {log.stat().st_mtime - start:8.0f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")

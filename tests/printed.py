"""Figures that a measurement script prints, for the unit tests."""

import io
from contextlib import redirect_stdout
from pathlib import Path


def printed_figures(main, folder):
    """Run a measurement script's main() on a run folder and return its 'name = value' lines as floats."""
    printed = io.StringIO()
    with redirect_stdout(printed):
        main(Path(folder))
    return {name: float(value) for name, value in (line.split(" = ") for line in printed.getvalue().splitlines())}

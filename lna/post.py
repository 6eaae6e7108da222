"""Run folder and figure printing shared by the bench posts."""

import os
import sys
from pathlib import Path


class PostError(Exception):
    """Input that a post refuses rather than turn into a figure."""


def report(program, compute):
    """Print compute(run folder) as 'name = value' lines, or exit non-zero with the reason."""
    try:
        figures = compute(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except PostError as error:
        sys.exit(f"{program}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

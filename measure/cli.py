"""Shared command-line handling for the measure entry points."""

import os
import subprocess
import sys
from pathlib import Path

from measure import MeasureError


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(main, argv=None):
    try:
        main(argv)
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def environment(name):
    """A variable that signoff sets for a bench; missing or empty is an error."""
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; this runs inside a signoff bench")
    return value


def run_folder():
    """The folder of the current signoff run, where the deck wrote its records."""
    return Path(environment("SIGNOFF_DIR"))


def run_deck(deck):
    """Run a deck in ngspice in its own folder, its output in a .log beside it; any error fails."""
    deck = Path(deck)
    # the kit's models need ngspice's HSPICE compatibility
    (deck.parent / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0 or "rror" in log.read_text(errors="replace"):
        raise MeasureError(f"ngspice failed on {deck}, see {log}")

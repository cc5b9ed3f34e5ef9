import shutil
from pathlib import Path

import pytest

from measure import MeasureError, cli

CASES = Path(__file__).parent / "cases"


def test_deck_that_runs_leaves_its_log_and_records(tmp_path):
    deck = tmp_path / "rc.sp"
    shutil.copy(CASES / "rc.cir", deck)
    cli.run_deck(deck)
    assert (tmp_path / "rc.log").exists()
    assert (tmp_path / "ac.txt").exists()
    assert "ngbehavior=hsa" in (tmp_path / ".spiceinit").read_text()


def test_deck_with_an_error_fails_and_names_its_log(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken deck\nr1 in 0 nonsense_value\n.control\nop\n.endc\n.end\n")
    with pytest.raises(MeasureError, match="broken.log"):
        cli.run_deck(deck)

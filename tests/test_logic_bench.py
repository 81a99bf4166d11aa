"""Listed misses of the logic bench"""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from logic_bench import LISTED_MISSES, read_listed_misses, split_failures  # noqa: E402
from lecsam.measure import MeasureError  # noqa: E402

LISTED = ["pole 0.7502 total +1.000 mV offset +9.000 mV residue +0.090 mV: residual",
          "pole 0.7502 total +25.000 mV offset +0.000 mV residue +0.000 mV: beyond the trim's range"]


def test_listed_and_unlisted_failures_split():
    log = "\n".join([
        "FAIL pole 0.7502 total +1.000 mV offset +9.000 mV residue +0.090 mV: residual +2.512 mV (codes 15 0)",
        "FAIL pole 0.7502 total +25.000 mV offset +0.000 mV residue +0.000 mV: beyond the trim's range, codes 0 0",
        "FAIL pole 0.7502 total +10.000 mV offset +9.000 mV residue +0.090 mV: residual +3.000 mV",
        "pole 0.7502 (tt): trim step 0.9470 mV",
    ])
    unlisted, missed = split_failures(log, LISTED)
    assert unlisted == ["pole 0.7502 total +10.000 mV offset +9.000 mV residue +0.090 mV: residual +3.000 mV"]
    assert missed == set(LISTED)


def test_a_longer_number_is_not_a_listed_case():
    log = "FAIL pole 0.7502 total +1.0001 mV offset +9.000 mV residue +0.090 mV: residual +2.5 mV\n" \
          "FAIL pole 0.7502 total +1.000 mV offset +9.000 mV residue +0.090 mV: residuals +2.5 mV"
    unlisted, missed = split_failures(log, LISTED)
    assert len(unlisted) == 2 and not missed


def test_the_committed_list_reads(tmp_path):
    assert len(read_listed_misses(LISTED_MISSES)) == 78
    empty = tmp_path / "empty.txt"
    empty.write_text("# nothing\n")
    with pytest.raises(MeasureError):
        read_listed_misses(str(empty))

"""Run time of a bench deck"""

import pytest

from benches.run_time import run_seconds

LOG = """Circuit: detector
No. of Data Rows : 1101
Total elapsed time (seconds) = 12.5
offset_ps = 3.1
Total elapsed time (seconds) = 41.25 
"""


def test_last_time_is_taken():
    assert run_seconds(LOG) == pytest.approx(41.25)


def test_missing_time_fails():
    with pytest.raises(ValueError, match="no elapsed time"):
        run_seconds("No. of Data Rows : 12\noffset_ps = 3.1\n")


def test_garbled_time_fails():
    with pytest.raises(ValueError, match="not a number"):
        run_seconds("Total elapsed time (seconds) = 4..5\n")


def test_negative_time_fails():
    with pytest.raises(ValueError, match="negative"):
        run_seconds("Total elapsed time (seconds) = -3\n")

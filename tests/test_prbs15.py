import itertools
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from vdmeasure import patterns  # noqa: E402
from vdmeasure.__main__ import main  # noqa: E402
from vdmeasure.eye import DEFAULT_FIGURES  # noqa: E402


def longest_run(sequence, value):
    # the period repeats, so a run may wrap from its end into its start
    doubled = sequence + sequence
    return max(len(list(group)) for bit, group in itertools.groupby(doubled) if bit == value)


@pytest.fixture(scope="module")
def period():
    return patterns.prbs15_period()


def test_period_length_and_balance(period):
    assert len(period) == 32767
    assert sum(period) == 16384


def test_longest_runs(period):
    assert longest_run(period, 1) == 15
    assert longest_run(period, 0) == 14


def test_recurrence_and_seed(period):
    assert period[:16] == [1] * 15 + [0]
    extended = period * 2
    assert all(extended[n] == extended[n - 14] ^ extended[n - 15] for n in range(15, len(extended)))


def test_lead_in_and_window(period):
    sent = patterns.bits("prbs15")
    assert len(sent) == 16 + 32767
    assert sent[:16] == period[-16:]
    assert sent[16:] == period
    assert patterns.judged("prbs15") == (16, 32767)


def test_default_figures():
    assert set(DEFAULT_FIGURES["prbs15"]) == {"bit_errors", "dj_ps", "eye_pct", "amplitude_ma", "pin_mean_mv"}


def test_wrong_pattern_name_fails(tmp_path):
    with pytest.raises(ValueError, match="unknown pattern 'prbs16'"):
        patterns.bits("prbs16")
    with pytest.raises(ValueError, match="unknown pattern 'prbs16'"):
        patterns.judged("prbs16")
    with pytest.raises(SystemExit) as exit_info:
        main(["--wave", str(tmp_path / "wave.txt"), "--pattern", "prbs16", "--rate", "2.5e9"])
    assert exit_info.value.code != 0

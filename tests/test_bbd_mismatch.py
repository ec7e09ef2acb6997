# ------------------------------------------------------------------------------
# test_bbd_mismatch.py: known-answer tests of the detector mismatch script
# ------------------------------------------------------------------------------

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches" / "blocks"))

import bbd_mismatch  # noqa: E402
from bbd_mismatch import MismatchError  # noqa: E402

DECK = "title\n.param MC_MM_SWITCH=0\n.option seed=1 \n.temp 25\n"


def log(values, signs=1):
    lines = [f"bbd_signs_ok = {signs}"]
    lines += [f"null_{name}_ps = {value}" for name, value in zip(bbd_mismatch.PAIR_NULLS, values)]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_sample_deck_switches_mismatch_on_and_seeds():
    text = bbd_mismatch.sample_deck(DECK, 5)
    assert ".param MC_MM_SWITCH=1" in text
    assert ".option seed=5" in text
    assert "seed=1" not in text


@pytest.mark.parametrize("deck", ["title\n.option seed=1\n", "title\n.param MC_MM_SWITCH=0\n",
                                  "title\n.param MC_MM_SWITCH=1\n.option seed=1\n"])
def test_sample_deck_needs_both_settings(deck):
    with pytest.raises(MismatchError):
        bbd_mismatch.sample_deck(deck, 2)


# ------------------------------------------------------------------------------
# Reading a sample
# ------------------------------------------------------------------------------

def test_read_nulls_gives_every_pair_null():
    values = [0.5 * k for k in range(8)]
    nulls = bbd_mismatch.read_nulls(log(values))
    assert [nulls[name] for name in bbd_mismatch.PAIR_NULLS] == pytest.approx(values)


def test_read_nulls_needs_the_signs():
    with pytest.raises(MismatchError):
        bbd_mismatch.read_nulls(log([0.0] * 8, signs=0))


def test_read_nulls_rejects_a_missing_line():
    text = log([0.0] * 8).replace("null_ipq_lead_rise_ps", "null_ipq_lead_ris_ps")
    with pytest.raises(MismatchError):
        bbd_mismatch.read_nulls(text)


@pytest.mark.parametrize("value", ["abc", "nan"])
def test_read_nulls_rejects_a_garbled_value(value):
    values = [0.0] * 7 + [value]
    with pytest.raises(MismatchError):
        bbd_mismatch.read_nulls(log(values))


# ------------------------------------------------------------------------------
# Pooled spread
# ------------------------------------------------------------------------------

def test_pooled_sigma_ignores_each_crossing_mean():
    # two crossings, with means 10 and -4 ps, and samples of +-1 ps about them
    table = [[11.0, -3.0], [9.0, -5.0], [11.0, -5.0], [9.0, -3.0]]
    sigma, freedom = bbd_mismatch.pooled_sigma(table)
    assert freedom == 6
    assert sigma == pytest.approx(np.sqrt(8 / 6))


def test_pooled_sigma_of_seeded_normal_samples():
    generator = np.random.default_rng(3)
    table = generator.normal(0.0, 1.7, size=(400, 8)) + np.arange(8)
    sigma, _ = bbd_mismatch.pooled_sigma(table)
    assert sigma == pytest.approx(1.7, rel=0.03)


@pytest.mark.parametrize("table", [[[1.0, 2.0]], [[1.0, np.nan], [2.0, 3.0]], [1.0, 2.0]])
def test_pooled_sigma_rejects_too_few_or_garbled(table):
    with pytest.raises(MismatchError):
        bbd_mismatch.pooled_sigma(table)

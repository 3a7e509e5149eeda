"""Tests of the transient-noise check of the reset release"""

import importlib.util
import math
from pathlib import Path

import numpy
import pytest

SPEC = importlib.util.spec_from_file_location(
    "release_noise_check", Path(__file__).parent.parent / "scripts" / "release_noise_check.py")
check = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(check)


def copies(alpha, beta, seeds=2, count=400, follow=0.5):
    """fd and the column at release, and fd after it, for a known release map."""
    generator = numpy.random.default_rng(7)
    before = generator.normal(1.0, 1e-3, (seeds, count))
    column = 0.5 + follow * (before - 1.0) + generator.normal(0.0, 0.5e-3, (seeds, count))
    after = 0.9 + alpha * (before - 1.0) + beta * (column - 0.5)
    return before, after, column


@pytest.mark.parametrize("alpha, beta", [(1.5, -0.6), (-0.6, 1.5)])
def test_release_map_of_known_copies(alpha, beta):
    print(f"checking the fit of alpha {alpha} and beta {beta}")
    before, after, column = copies(alpha, beta)
    figures = check.noise_statistics(before, after, column)
    assert figures["alpha"] == pytest.approx(alpha, rel=1e-9)
    assert figures["beta"] == pytest.approx(beta, rel=1e-9)
    assert figures["residual"] == pytest.approx(0, abs=1e-9)

    # gain from the spreads, each seed about its own mean
    fd = before - before.mean(axis=1, keepdims=True)
    released = after - after.mean(axis=1, keepdims=True)
    assert figures["gain"] == pytest.approx(math.sqrt((released ** 2).sum() / (fd ** 2).sum()), rel=1e-12)


def test_gain_of_a_plain_step():
    print("checking that fd doubled through the release reads a gain of 2, and halved 0.5")
    before, _, column = copies(1.0, 0.0)
    assert check.noise_statistics(before, 2 * before, column)["gain"] == pytest.approx(2, rel=1e-12)
    assert check.noise_statistics(before, 0.5 * before, column)["gain"] == pytest.approx(0.5, rel=1e-12)
    figures = check.noise_statistics(before, before, column)
    assert figures["column_share"] == pytest.approx(0.5, abs=0.05)


def test_bad_copies_fail():
    print("checking too few copies, a value that is not finite, rows of unequal length and no spread")
    before, after, column = copies(1.5, -0.6, count=2)
    with pytest.raises(ValueError):
        check.noise_statistics(before, after, column)
    before, after, column = copies(1.5, -0.6)
    after[1, 3] = math.nan
    with pytest.raises(ValueError):
        check.noise_statistics(before, after, column)
    with pytest.raises(ValueError):
        check.noise_statistics(before, after[:, :-1], column)
    flat = numpy.ones_like(before)
    with pytest.raises(ValueError):
        check.noise_statistics(flat, after, column)
    with pytest.raises(ValueError):
        check.noise_statistics(before, after, 0.5 + before)


def test_deck_needs_a_seeded_header(tmp_path):
    print("checking a run folder whose header sets no seed")
    (tmp_path / "header.spice").write_text("* header\n.param vdd=1.8\n")
    with pytest.raises(check.BenchError):
        check.deck(str(tmp_path), 3, 1e-9, 1e-6, 2)
    (tmp_path / "header.spice").write_text("* header\n.option seed=1 \n.param vdd=1.8\n")
    text = check.deck(str(tmp_path), 3, 1e-9, 1e-6, 2)
    assert ".option seed=2" in text and text.count("trnoise(") == 3

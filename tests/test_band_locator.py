# ============================================================================================
# test_band_locator.py: the band the block measurements tune 4.0 GHz in
# ============================================================================================
import math

import pytest

from tests.bench_import import bench_module

GHZ = 1e9


@pytest.fixture(scope="module")
def blocks(tmp_path_factory):
    """benches/blocks.py imported as a module, with the settings signoff would give it."""
    with bench_module(tmp_path_factory.mktemp("blocks"), "blocks_bench", "benches/blocks.py") as module:
        yield module


def dco(f0_mid, per_band, top_ratio=1.0386):
    """A made-up DCO: 1/f linear in band, f linear in code, every band's line scaled."""
    def f(band, code):
        line = 1 + (top_ratio - 1) * (code - 512) / 511
        return line / (1 / f0_mid + band * per_band)
    return f


def anchors(f):
    return f(0, 512), f(0, 1023), f(32, 512), f(63, 512)


# ---------------------------------------------------------------- first band

def test_band_of_the_typical_table(blocks):
    f = dco(5.4 * GHZ, 6e-12)
    band = blocks.band_of(4.0 * GHZ, *anchors(f))
    # 1/4 GHz - 1/5.4 GHz over 6 ps a band: 10.8 bands
    assert band == 11
    assert abs(f(band, 512) - 4.0 * GHZ) < abs(f(band + 2, 512) - 4.0 * GHZ)
    assert blocks.band_of(3.0 * GHZ, *anchors(f)) == round((1 / 3e9 - 1 / 5.4e9) / 6e-12)


def test_a_target_above_band_0s_mid_code_is_band_0(blocks):
    # the slow-cold crossing: band 0 reads 3.994 GHz at code 512 and 4.148 at code 1023
    f = dco(3.994 * GHZ, 9e-12, top_ratio=4.148 / 3.994)
    assert f(0, 1023) == pytest.approx(4.148 * GHZ)
    assert blocks.band_of(4.0 * GHZ, *anchors(f)) == 0
    assert blocks.band_of(4.147 * GHZ, *anchors(f)) == 0


def test_a_target_below_band_63s_mid_code_is_band_63(blocks):
    # the mirror: band 63 reads 4.05 GHz at code 512, its bottom near 3.90 GHz
    f = dco(8.0 * GHZ, (1 / 4.05e9 - 1 / 8.0e9) / 63)
    assert f(63, 512) == pytest.approx(4.05 * GHZ)
    assert blocks.band_of(4.0 * GHZ, *anchors(f)) == 63
    assert blocks.band_of(3.91 * GHZ, *anchors(f)) == 63


@pytest.mark.parametrize("target", [4.149 * GHZ, 5.0 * GHZ])
def test_a_target_above_band_0s_top_fails(blocks, target):
    f = dco(3.994 * GHZ, 9e-12, top_ratio=4.148 / 3.994)
    with pytest.raises(blocks.SpiceError, match="not within bands 0..63"):
        blocks.band_of(target, *anchors(f))


def test_a_target_below_band_63s_bottom_fails(blocks):
    f = dco(8.0 * GHZ, (1 / 4.05e9 - 1 / 8.0e9) / 63)
    bottom = 4.05 * GHZ * (1 - 0.0386 * 512 / 511)
    assert blocks.band_of(bottom * 1.001, *anchors(f)) == 63
    with pytest.raises(blocks.SpiceError, match="not within bands 0..63"):
        blocks.band_of(bottom * 0.999, *anchors(f))


@pytest.mark.parametrize("figures", [
    (4.0 * GHZ, math.nan, 5.6 * GHZ, 2.4 * GHZ, 1.6 * GHZ),
    (4.0 * GHZ, 5.4 * GHZ, None, 2.4 * GHZ, 1.6 * GHZ),
    (4.0 * GHZ, 5.4 * GHZ, 5.6 * GHZ, -2.4 * GHZ, 1.6 * GHZ),
    (4.0 * GHZ, 5.4 * GHZ, 5.6 * GHZ, 1.6 * GHZ, 2.4 * GHZ),     # bands 32 and 63 swapped
    (4.0 * GHZ, 5.6 * GHZ, 5.4 * GHZ, 2.4 * GHZ, 1.6 * GHZ),     # band 0's top below its mid
])
def test_garbled_anchors_fail(blocks, figures):
    with pytest.raises(blocks.SpiceError):
        blocks.band_of(*figures)


# ---------------------------------------------------------------- band move

def test_band_step_moves_toward_the_target_both_ways(blocks):
    slope = 4.0 * GHZ * 80e-6
    # mid code fast: a slower band, the higher number; mid code slow: the lower
    assert blocks.band_step(10, 4.4 * GHZ, slope, 4.0 * GHZ) == 10 + round(0.4e9 / (slope * 1023 / 1.5))
    assert blocks.band_step(10, 3.6 * GHZ, slope, 4.0 * GHZ) == 10 - round(0.4e9 / (slope * 1023 / 1.5))
    assert blocks.band_step(10, 4.01 * GHZ, slope, 4.0 * GHZ) == 11
    assert blocks.band_step(10, 3.99 * GHZ, slope, 4.0 * GHZ) == 9


def test_band_step_stays_within_the_bands(blocks):
    slope = 4.0 * GHZ * 80e-6
    assert blocks.band_step(0, 3.9 * GHZ, slope, 4.0 * GHZ) == 0
    assert blocks.band_step(63, 4.1 * GHZ, slope, 4.0 * GHZ) == 63


# ---------------------------------------------------------------- tuning on a made-up DCO

def tune_with(blocks, monkeypatch, f):
    seen = []

    def point(band, code, tag, rest, f_low=3.0e9, probe=False):
        seen.append((band, code))
        if probe:
            edges = ((300e-12, 303e-12, 306e-12), (700e-12, 703e-12, 708e-12))
            return f(band, code), 1.0, edges
        return f(band, code), 1.0

    monkeypatch.setattr(blocks, "dac_rest", lambda: ({}, 0.0))
    monkeypatch.setattr(blocks, "dco_point", point)
    return blocks.dco_tuning(), seen


def test_tuning_finds_band_0_at_the_slow_cold_crossing(blocks, monkeypatch):
    f = dco(3.994 * GHZ, 9e-12, top_ratio=4.148 / 3.994)
    tune, seen = tune_with(blocks, monkeypatch, f)
    assert tune["band"] == 0
    assert tune["d0"] == pytest.approx(512 + (4.0 / 3.994 - 1) / (4.148 / 3.994 - 1) * 511, abs=0.5)
    assert 525 < tune["d0"] < 540
    assert len(tune["code_edges"]) == 2
    # band 0 measured once: no move to a band that does not exist
    assert sorted(set(b for b, c in seen if c in (256, 768))) == [0]


def test_tuning_fails_only_outside_every_band(blocks, monkeypatch):
    f = dco(3.80 * GHZ, 9e-12)
    with pytest.raises(blocks.SpiceError, match="not within bands"):
        tune_with(blocks, monkeypatch, f)

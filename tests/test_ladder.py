"""Ladder response tests."""

import numpy as np
import pytest

from shimmer import ladder


def fitted_phasor(samples, freq, start):
    """Least-squares phasor of one tone in samples[start:]."""
    n = np.arange(len(samples))[start:]
    omega = 2 * np.pi * freq / ladder.CLOCK_HZ
    basis = np.stack([np.cos(omega * n), -np.sin(omega * n)], axis=1)
    re, im = np.linalg.lstsq(basis, samples[start:], rcond=None)[0]
    return complex(re, im)


def test_ideal_ripple_and_stopband():
    print("ideal ratios: ripple and stopband")
    figures = ladder.window_figures(ladder.IDEAL_RATIOS, freqs=ladder.passband_grid(2001))
    band = figures["band_db"]
    assert band.max() == pytest.approx(0.0, abs=1e-6)
    assert band.min() == pytest.approx(-0.5, abs=0.005)
    assert figures["stop_db"][0] == pytest.approx(32.2, abs=0.05)
    assert figures["stop_db"][1] == pytest.approx(32.9, abs=0.05)


def test_paper_set_margin():
    print("integer set of Table 1: 0.03 dB margin")
    figures = ladder.window_figures(ladder.ratios_of(ladder.PAPER_SET))
    assert figures["passes"]
    assert figures["window_margin_db"] == pytest.approx(0.027, abs=0.003)


@pytest.mark.parametrize("scale, expected", [(1.2, 0.25 - 20 * np.log10(1.2)),
                                             (0.8, 0.25 + 20 * np.log10(0.8))])
def test_gain_shift_hits_the_nearer_edge(scale, expected):
    print(f"input ratio scaled by {scale}")
    ratios = dict(ladder.IDEAL_RATIOS, a1=ladder.IDEAL_RATIOS["a1"] * scale)
    figures = ladder.window_figures(ratios, freqs=ladder.passband_grid(2001))
    assert not figures["passes"]
    assert figures["window_margin_db"] == pytest.approx(expected, abs=0.005)


def test_split_phase_input_term():
    print("A1 (1 + z^-1/2) against A1 (1 + z^-1)")
    freqs = [ladder.CENTER_HZ, 1e6]
    excess = (ladder.response_db(ladder.IDEAL_RATIOS, freqs, input_delay=0.5)
              - ladder.response_db(ladder.IDEAL_RATIOS, freqs))
    assert excess[0] == pytest.approx(0.33, abs=0.01)
    assert excess[1] == pytest.approx(2.32, abs=0.02)


@pytest.mark.parametrize("split", [False, True])
def test_difference_equations_match_z_domain(split):
    print(f"sampled 400 kHz sine through the difference equations, split phase {split}")
    ratios = ladder.ratios_of(ladder.PAPER_SET)
    n = np.arange(3000)
    omega = 2 * np.pi * ladder.CENTER_HZ / ladder.CLOCK_HZ
    vin = np.cos(omega * n)
    half = np.cos(omega * (n - 0.5)) if split else None
    out = ladder.simulate(ratios, vin, half)
    measured = fitted_phasor(out, ladder.CENTER_HZ, 1000)
    expected = ladder.response(ratios, [ladder.CENTER_HZ], 0.5 if split else 1.0)[0]
    assert 20 * np.log10(abs(measured) / abs(expected)) == pytest.approx(0.0, abs=0.01)
    assert np.degrees(np.angle(measured / expected)) == pytest.approx(0.0, abs=0.5)


CASES = [(name, kind) for name in ladder.IDEAL_RATIOS for kind in ("flip", "double")]


@pytest.mark.parametrize("name, kind", [
    pytest.param(name, kind, marks=pytest.mark.xfail(
        strict=True, reason="flipping A1 only inverts the output, so a magnitude window cannot catch it"))
    if (name, kind) == ("a1", "flip") else (name, kind)
    for name, kind in CASES
])
def test_each_ratio_fault_fails_window(name, kind):
    print(f"{name} {kind}ped")
    ratios = dict(ladder.IDEAL_RATIOS)
    ratios[name] *= -1 if kind == "flip" else 2
    try:
        figures = ladder.window_figures(ratios)
    except np.linalg.LinAlgError:
        return
    assert not figures["passes"]


def test_missing_ratio_fails():
    print("a set without B2")
    ratios = dict(ladder.IDEAL_RATIOS)
    del ratios["b2"]
    with pytest.raises(KeyError):
        ladder.window_figures(ratios)


def test_empty_grid_fails():
    print("an empty passband grid")
    with pytest.raises(ValueError):
        ladder.window_figures(ladder.IDEAL_RATIOS, freqs=np.array([]))

"""Error and noise model"""

import numpy as np
import pytest

from shimmer import array_window, ladder, model
from shimmer.measure import MeasureError

FREQS = np.array([200e3, 300e3, 400e3, 600e3, 1e6])
PAPER = ladder.ratios_of(ladder.PAPER_SET)


def blocks_with(gain=np.inf, errors=None, noise=None):
    gains = gain if isinstance(gain, dict) else dict.fromkeys(model.INTEGRATORS, gain)
    return model.Blocks(
        gain_db=gains,
        settle_error=errors or dict.fromkeys(model.INTEGRATORS, 0.0),
        noise_v2=noise or dict.fromkeys(model.INTEGRATORS, 0.0),
    )


def charge_step(r, x, vin_now, vin_before, gain, error):
    """One clock from the charge balance of each summing node, with the node at -x/A.

    Written from the branches themselves, apart from the model's matrix. With
    Ru the unswitched and Rs the switched capacitance over the integrator's own,
    a settled transfer gives K x_full = L x + branch charges, K = 1 + (1 + Ru + Rs)/A
    and L = 1 + (1 + Ru)/A, and a transfer that stops a share e short gives
    x' = x + (1 - e)(x_full - x).
    """
    inverse = {k: 10 ** (-gain[k] / 20) for k in model.INTEGRATORS}
    x1, x2, x3, x4, x5, x6 = x

    def factors(name, held, switched):
        a = inverse[name]
        return 1 + (1 + held + switched) * a, 1 + (1 + held) * a

    # B, E and G take levels sampled in the phase before
    def delayed(name, own, sampled):
        k, l = factors(name, 0.0, sum(ratio for ratio, _ in sampled))
        full = (l * own + sum(ratio * level for ratio, level in sampled)) / k
        return own + (1 - error[name]) * (full - own)

    x2n = delayed("b", x2, [(r["b1"], x1), (r["b2"], x3)])
    x4n = delayed("e", x4, [(r["e1"], x3), (r["e2"], x1), (r["e3"], x5)])
    x6n = delayed("g", x6, [(r["g1"], x5), (r["g2"], x3)])

    # A, D and F: x_full = x + (x' - x)/(1 - e), solved for x1', x3', x5' together
    ka, la = factors("a", r["a4"], 2 * r["a1"] + r["a2"] + r["a3"])
    kd, ld = factors("d", r["d1"] + r["d2"], r["d3"])
    kf, lf = factors("f", r["f3"], r["f1"] + r["f2"])
    sa, sd, sf = (1 / (1 - error[name]) for name in "adf")
    matrix = np.array([
        [ka * sa + r["a2"], r["a4"], 0.0],
        [r["d1"], kd * sd, r["d2"]],
        [0.0, r["f3"], kf * sf + r["f1"]],
    ])
    constant = np.array([
        ka * x1 * (1 - sa) - la * x1 - r["a4"] * x3 + r["a3"] * x2n + r["a1"] * (vin_now + vin_before),
        kd * x3 * (1 - sd) - ld * x3 - r["d1"] * x1 - r["d2"] * x5 + r["d3"] * x4n,
        kf * x5 * (1 - sf) - lf * x5 - r["f3"] * x3 + r["f2"] * x6n,
    ])
    x1n, x3n, x5n = np.linalg.solve(matrix, -constant)
    return np.array([x1n, x2n, x3n, x4n, x5n, x6n])


def sampled_gain_db(r, gain, error, freq=400e3, clocks=3000):
    """Gain of x5 over vin from a sine run clock by clock and fitted after its transient."""
    n = np.arange(clocks)
    vin = np.sin(2 * np.pi * freq * n / ladder.CLOCK_HZ)
    x, out, before = np.zeros(6), np.zeros(clocks), 0.0
    for k in range(clocks):
        x = charge_step(r, x, vin[k], before, gain, error)
        out[k], before = x[4], vin[k]
    keep = n >= clocks // 2
    phase = 2 * np.pi * freq * n[keep] / ladder.CLOCK_HZ
    basis = np.column_stack([np.sin(phase), np.cos(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, out[keep], rcond=None)
    return 20 * np.log10(np.hypot(*coefficients))


def test_ideal_blocks_give_the_integer_ratio_response():
    print("model: infinite gain, full settling, no mismatch")
    assert np.array_equal(model.response(PAPER, FREQS, model.ideal_blocks()), ladder.response(PAPER, FREQS))


def test_clock_by_clock_run_agrees_with_the_ideal_ladder():
    gains = dict.fromkeys(model.INTEGRATORS, np.inf)
    errors = dict.fromkeys(model.INTEGRATORS, 0.0)
    assert sampled_gain_db(PAPER, gains, errors) == pytest.approx(ladder.response_db(PAPER, [400e3])[0], abs=1e-3)


def test_sixty_db_moves_the_gain_as_the_finite_gain_integrator_does():
    print("model: 60 dB in every OTA against a clock-by-clock charge balance")
    gains = dict.fromkeys(model.INTEGRATORS, 60.0)
    errors = dict.fromkeys(model.INTEGRATORS, 0.0)
    expected = sampled_gain_db(PAPER, gains, errors)
    found = model.response_db(PAPER, [400e3], blocks_with(60.0))[0]
    ideal = ladder.response_db(PAPER, [400e3])[0]
    assert found == pytest.approx(expected, abs=2e-3)
    # the move itself is several times the tolerance, so half or twice of it fails
    assert abs(found - ideal) > 0.05


def test_sixty_db_window_margin_of_the_paper_set():
    # A finite-gain integrator model moves the paper's set from +0.027 to
    # -0.057 dB of window margin with 60 dB in every OTA.
    assert model.figures(PAPER, model.ideal_blocks())["window_margin_db"] == pytest.approx(0.027, abs=0.001)
    assert model.figures(PAPER, blocks_with(60.0))["window_margin_db"] == pytest.approx(-0.057, abs=0.001)


def test_one_low_gain_is_read_for_its_own_integrator():
    low_b = dict.fromkeys(model.INTEGRATORS, np.inf) | {"b": 40.0}
    low_f = dict.fromkeys(model.INTEGRATORS, np.inf) | {"f": 40.0}
    errors = dict.fromkeys(model.INTEGRATORS, 0.0)
    for gains in (low_b, low_f):
        expected = sampled_gain_db(PAPER, gains, errors)
        assert model.response_db(PAPER, [400e3], blocks_with(gains))[0] == pytest.approx(expected, abs=2e-3)


def test_incomplete_settling_against_the_clock_by_clock_run():
    print("model: 2% settling error on A, then on B, then on D")
    gains = dict.fromkeys(model.INTEGRATORS, np.inf)
    for name in ("a", "b", "d"):
        errors = dict.fromkeys(model.INTEGRATORS, 0.0) | {name: 0.02}
        expected = sampled_gain_db(PAPER, gains, errors)
        found = model.response_db(PAPER, [400e3], blocks_with(errors=errors))[0]
        assert found == pytest.approx(expected, abs=2e-3)
        assert abs(found - ladder.response_db(PAPER, [400e3])[0]) > 0.01


def test_stopband_figure_takes_the_smaller_attenuation_in_both_orders():
    low_100k = dict(ladder.IDEAL_RATIOS) | {"g1": 0.48}
    low_1m = dict(ladder.IDEAL_RATIOS) | {"g1": 0.52}
    first = model.figures(low_100k, model.ideal_blocks())
    second = model.figures(low_1m, model.ideal_blocks())
    assert first["stop_100k_db"] < first["stop_1m_db"] and first["stop_db"] == first["stop_100k_db"]
    assert second["stop_1m_db"] < second["stop_100k_db"] and second["stop_db"] == second["stop_1m_db"]


def test_window_margin_reads_either_edge():
    # the ideal set touches the top edge, 50 dB pulls the band under the bottom one
    top = model.figures(dict(ladder.IDEAL_RATIOS), model.ideal_blocks())
    bottom = model.figures(dict(ladder.IDEAL_RATIOS), blocks_with(50.0))
    band = ladder.passband_grid(401)
    reference = ladder.ideal_reference_db()
    low = model.response_db(dict(ladder.IDEAL_RATIOS), band, blocks_with(50.0)) - reference
    assert top["window_margin_db"] == pytest.approx(0.25, abs=1e-4)
    assert bottom["window_margin_db"] == pytest.approx(low.min() + 0.75, abs=1e-9)
    assert bottom["window_margin_db"] < 0


def test_deviation_is_zero_for_ideal_blocks_and_grows_with_low_gain():
    assert model.figures(PAPER, model.ideal_blocks(), integer_ratios=PAPER)["dev_db"] < 1e-9
    assert model.figures(PAPER, blocks_with(60.0), integer_ratios=PAPER)["dev_db"] > 0.05


def test_unit_mismatch_spread_follows_the_unit_count():
    print("model: 4000 draws of a 3-unit and a 20-unit capacitor")
    rng = np.random.default_rng(7)
    capacitor = {"small": 1.0, "large": 1.0}
    counts = {"small": 3, "large": 20}
    draws = np.array([[d["small"], d["large"]] for d in (model.perturbed(capacitor, counts, rng) for _ in range(4000))])
    spread = draws.std(axis=0)
    assert spread[0] == pytest.approx(model.UNIT_SIGMA / np.sqrt(6), rel=0.08)
    assert spread[1] == pytest.approx(model.UNIT_SIGMA / np.sqrt(40), rel=0.08)
    assert model.UNIT_SIGMA == pytest.approx(0.01 / 7)


def test_monte_carlo_repeats_with_its_seed():
    capacitor = {k: float(v) for k, v in ladder.PAPER_SET.items()}
    capacitor |= {"a1d": capacitor["a1"], "a1x": capacitor["a1"], "a1y": capacitor["a1"]}
    counts = {k: int(v) for k, v in capacitor.items()}
    first = model.monte_carlo(capacitor, counts, model.ideal_blocks(), samples=5, seed=3)
    second = model.monte_carlo(capacitor, counts, model.ideal_blocks(), samples=5, seed=3)
    assert np.array_equal(first[0], second[0]) and np.std(first[0]) > 0


def test_ktc_and_ota_noise_of_a_delayed_integrator():
    # both halves: B 1 pF, B1 and B2 0.2 pF each, so per half 0.5, 0.1 and 0.1 pF
    capacitor = dict.fromkeys(["a", "a1d", "a1x", "a1y", "a2", "a3", "a4", "d", "d1", "d2", "d3", "e", "e1", "e2", "e3",
                               "f", "f1", "f2", "f3", "g", "g1", "g2"], 1e-12)
    capacitor |= {"b": 1e-12, "b1": 0.2e-12, "b2": 0.2e-12}
    ratios = array_window.ladder_ratios(capacitor)
    thermal = model.BOLTZMANN * 300.0
    sources = model.state_noise_v2(ratios, capacitor, blocks_with(), temp_c=300.0 - 273.15)
    assert sources["b"] == pytest.approx(2 * (thermal * 0.1e-12 * 2) / 0.5e-12 ** 2, rel=1e-12)
    # B1 and B2 take 0.4 of the 1.4 pF on the summing node, so 0.4/1.4 of the OTA's output noise stays
    noisy = model.state_noise_v2(ratios, capacitor, blocks_with(noise=dict.fromkeys(model.INTEGRATORS, 1e-8)),
                                 temp_c=-273.15)
    assert noisy["b"] == pytest.approx(1e-8 * (0.4 / 1.4) ** 2, rel=1e-12)


def test_output_noise_scales_with_its_sources():
    capacitor = {k: float(v) * 75e-15 * 2 for k, v in ladder.PAPER_SET.items()}
    capacitor |= {"a1d": capacitor["a1"], "a1x": capacitor["a1"], "a1y": capacitor["a1"]}
    quiet = model.output_noise(PAPER, capacitor, blocks_with())
    cold = model.output_noise(PAPER, capacitor, model.Blocks(gain_db=dict.fromkeys(model.INTEGRATORS, np.inf), temp_c=-273.15 + 150))
    assert cold == pytest.approx(quiet * np.sqrt((150) / (27 + 273.15)), rel=1e-9)
    noisy = model.output_noise(PAPER, capacitor, blocks_with(noise=dict.fromkeys(model.INTEGRATORS, 1e-8)))
    assert noisy > quiet


def test_output_noise_of_white_state_noise_matches_a_clock_by_clock_run():
    print("model: white noise on x2, 2^16 clocks against the density formula")
    rng = np.random.default_rng(11)
    clocks = 1 << 16
    sigma = 1e-3
    x, out = np.zeros(6), np.zeros(clocks)
    for k in range(clocks):
        x = ladder.step(PAPER, x, 0.0, 0.0)
        x[1] += sigma * rng.standard_normal()
        out[k] = x[4]
    # whole-band variance from the transfer against the run's variance
    freqs = np.linspace(0, ladder.CLOCK_HZ / 2, 20001)[1:]
    transfer = model.noise_transfer(PAPER, freqs, model.ideal_blocks())[:, 1]
    density = np.abs(transfer) ** 2 * 2 * sigma ** 2 / ladder.CLOCK_HZ
    assert np.sqrt(np.trapezoid(density, freqs)) == pytest.approx(out[1000:].std(), rel=0.05)


def test_blocks_refuse_missing_or_garbled_parameters():
    with pytest.raises(ValueError):
        model.Blocks(gain_db={"a": 70.0, "b": 70.0})
    with pytest.raises(ValueError):
        model.Blocks(gain_db=dict.fromkeys(model.INTEGRATORS, float("nan")))
    with pytest.raises(ValueError):
        blocks_with(noise=dict.fromkeys(model.INTEGRATORS, -1e-9))
    with pytest.raises(ValueError):
        blocks_with(gain=-3.0)


def settle_waves(final_share=0.999, slow=False):
    """Held phases with one exponential step per state."""
    time = np.linspace(0, 2.2e-6, 22001)
    p1 = np.where((time > 0.1e-6) & (time < 1.1e-6), 1.2, 0.0)
    p2 = np.where((time > 1.15e-6) & (time < 2.15e-6), 1.2, 0.0)
    waves = {"p1": p1, "p2": p2}
    tau = 20e-9 if not slow else 200e-9
    for name, state in {"a": "x1", "b": "x2", "d": "x3", "e": "x4", "f": "x5", "g": "x6"}.items():
        start = 1.15e-6 if name in "adf" else 0.1e-6
        step = 0.1 * (1 if name in "abd" else -1)
        rise = np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)
        waves[state + "p"] = 0.6 + step * rise / 2
        waves[state + "n"] = 0.6 - step * rise / 2
    return time, waves


def test_settle_error_of_a_known_exponential():
    time, waves = settle_waves()
    errors = model.settle_errors(time, waves, 1.2)
    expected = np.exp(-100e-9 / 20e-9) - np.exp(-(1e-6 - 5e-9) / 20e-9)
    for name in model.INTEGRATORS:
        assert errors[name] == pytest.approx(expected, rel=0.02)


def test_settle_error_of_a_slow_step_is_large():
    time, waves = settle_waves(slow=True)
    errors = model.settle_errors(time, waves, 1.2)
    assert min(errors.values()) > 0.5


def test_settle_error_refuses_a_flat_output():
    time, waves = settle_waves()
    waves["x3p"] = np.full_like(time, 0.6)
    waves["x3n"] = np.full_like(time, 0.6)
    with pytest.raises(MeasureError):
        model.settle_errors(time, waves, 1.2)


def test_settle_error_is_fitted_over_the_clocks():
    print("three clocks leave 1, 2 and 4 per mille of steps of 10, 20 and -40 mV: the fit weighs by the step")
    hold = 0.5e-6
    time = np.arange(0, 3.1e-6, 0.25e-9)
    waves = {"p1": np.zeros_like(time), "p2": np.zeros_like(time)}
    shares, steps = (1e-3, 2e-3, 4e-3), (0.01, 0.02, -0.04)
    outputs = {state: np.zeros_like(time) for state in ("x1", "x2", "x3", "x4", "x5", "x6")}
    for k, (share, step) in enumerate(zip(shares, steps)):
        first = 20e-9 + 2 * k * hold
        waves["p1"] += np.interp(time, [first - 0.5e-9, first + 0.5e-9, first + hold - 2.5e-9, first + hold - 1.5e-9],
                                 [0, 1.2, 1.2, 0], left=0, right=0)
        rise = first + hold + 1e-9
        waves["p2"] += np.interp(time, [rise - 0.5e-9, rise + 0.5e-9, first + 2 * hold - 2.5e-9, first + 2 * hold - 1.5e-9],
                                 [0, 1.2, 1.2, 0], left=0, right=0)
        for state in outputs:
            start = rise if state in ("x1", "x3", "x5") else first
            # a straight approach that leaves exactly the share at 100 ns and is done at 200 ns
            left = np.clip(1 - (time - start) / 100e-9, 0, None) * (1 - share) + np.clip(2 - (time - start) / 100e-9, 0, 1) * share
            outputs[state] += np.where(time < start, 0.0, step * (1 - left))
    for state, value in outputs.items():
        waves[state + "p"], waves[state + "n"] = 0.6 + value / 2, 0.6 - value / 2
    errors = model.settle_errors(time, waves, 1.2)
    expected = sum(share * step ** 2 for share, step in zip(shares, steps)) / sum(step ** 2 for step in steps)
    assert expected == pytest.approx(3.4762e-3, rel=1e-4)
    for name in model.INTEGRATORS:
        assert errors[name] == pytest.approx(expected, rel=1e-3)


def test_trim_step_log_must_hold_one_figure(tmp_path, monkeypatch):
    logs = iter(["trim_step_mv = 3.1\n", "nothing here\n", "trim_step_mv = 3.1\ntrim_step_mv = 3.2\n",
                 "trim_step_mv = abc\n"])
    monkeypatch.setattr(model, "run_deck", lambda folder, name, text: next(logs))
    monkeypatch.setattr(model, "bench_deck", lambda *args, **kwargs: "")
    assert model.run_trim_step("h", "n", tmp_path) == pytest.approx(3.1e-3)
    for _ in range(3):
        with pytest.raises(MeasureError):
            model.run_trim_step("h", "n", tmp_path)


def test_expanded_deck_refuses_a_missing_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include missing.inc\n.end\n")
    with pytest.raises(MeasureError):
        model.expand_deck(deck)
    (tmp_path / "part.inc").write_text("r1 a $ROOT 1\n")
    deck.write_text("title\n.include part.inc\n.end\n")
    assert "r1 a /root/here 1" in model.expand_deck(deck, root="/root/here")


def test_environment_must_be_complete(monkeypatch):
    for key in ("HEADER", "NETLIST", "DIR", "VDD", "TEMP"):
        monkeypatch.setenv(f"SIGNOFF_{key}", "1")
    monkeypatch.setenv("SIGNOFF_VDD", "one")
    with pytest.raises(MeasureError):
        model.environment()
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(MeasureError):
        model.environment()


def test_extracted_array_needs_a_cap_array(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\nc1 a b 1f\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("* no corner\n")
    with pytest.raises((MeasureError, ValueError)):
        model.extracted_array(netlist, header)


def test_ladder_ratios_of_equal_capacitors():
    capacitor = {k: float(v) for k, v in ladder.PAPER_SET.items()}
    capacitor |= {"a1d": 1.0, "a1x": 1.0, "a1y": 1.0}
    assert array_window.ladder_ratios(capacitor) == pytest.approx(PAPER)


def offset_blocks(strong=0.0, light=0.0, latch=0.0, step=3e-3, medium=0.0):
    blocks = blocks_with()
    blocks.ota_offset_v = {"strong": strong, "medium": medium, "light": light}
    blocks.latch_offset_v = latch
    blocks.trim_step_v = step
    return blocks


def test_dc_gains_match_a_clock_by_clock_run_to_steady_state():
    print("DC at x5 from each integrator's offset against the difference equations run to rest")
    gains = model.dc_gains(PAPER)
    for name, index in (("b", 1), ("e", 3), ("g", 5)):
        state = np.zeros(6)
        drive = sum(count * PAPER[key] for key, count in model.SWITCHED[name].items())
        for _ in range(4000):
            state = ladder.step(PAPER, state, 0.0, 0.0)
            state[index] += drive
        assert gains[name] == pytest.approx(state[4], rel=1e-6)
    assert all(abs(gains[name]) < 1e-9 for name in "adf")
    assert abs(gains["e"]) > 1 and abs(gains["g"]) > 1


def test_trim_search_ends_within_half_a_step_of_a_still_offset():
    print("the search on still offsets across the trim range")
    step = 3e-3
    for offset in np.linspace(-45e-3, 45e-3, 181):
        left = offset - model.trim_search(lambda clock: offset, step)
        assert abs(left) <= step / 2 + 1e-12
    # a first decision above the offset clears the top bit
    assert model.trim_search(lambda clock: -10e-3, step) < 0
    assert model.trim_search(lambda clock: 10e-3, step) > 0


def test_trim_search_clips_beyond_its_range():
    print("an offset beyond the range leaves the end code's shift")
    step = 3e-3
    assert model.trim_search(lambda clock: 80e-3, step) == pytest.approx(model.trim_level(31, 1, step))
    assert model.trim_search(lambda clock: -80e-3, step) == pytest.approx(model.trim_level(0, 1, step))
    assert model.trim_level(15, 1, step) == 0


def test_trim_search_follows_the_majority_of_each_bit():
    print("two stray votes of five do not turn a bit")
    step = 3e-3
    clean = model.trim_search(lambda clock: 7e-3, step)
    stray = model.trim_search(lambda clock: 7e-3 + (-0.2 if clock % 5 in (1, 3) else 0.0), step)
    assert stray == pytest.approx(clean)


def test_decision_offsets_of_a_quiet_path_lie_within_half_a_step():
    print("no offsets and no noise leave the half step at most")
    left, settled = model.decision_offsets(PAPER, offset_blocks(), samples=20)
    assert np.all(np.abs(left) <= 1.5e-3 + 1e-12) and np.all(settled == 0)


def test_decision_offsets_grow_with_an_early_release():
    print("a release before the DC has settled leaves more offset")
    blocks = offset_blocks(strong=0.5e-3, light=2e-3, latch=4e-3)
    late, _ = model.decision_offsets(PAPER, blocks, samples=200, reset_s=40e-6, powerup_s=3e-6)
    early, _ = model.decision_offsets(PAPER, blocks, samples=200, reset_s=4e-6, powerup_s=3e-6)
    assert model.largest_magnitude(late) <= 1.5e-3 + 1e-9
    assert model.largest_magnitude(early) > 2 * model.largest_magnitude(late)
    with pytest.raises(MeasureError):
        model.decision_offsets(PAPER, blocks, samples=2, reset_s=1e-6, powerup_s=3e-6)


def test_largest_magnitude_in_both_orders():
    print("the largest magnitude whatever its sign and place")
    assert model.largest_magnitude([-2e-3, 1e-3]) == 2e-3
    assert model.largest_magnitude([1e-3, -2e-3]) == 2e-3
    assert model.largest_magnitude([3e-3, -2e-3]) == 3e-3
    for bad in ([], [np.nan, 1e-3]):
        with pytest.raises(MeasureError):
            model.largest_magnitude(bad)


def test_dc_settle_time_grows_with_the_offsets():
    print("the DC settling time of larger offsets is longer, of none a clock")
    assert model.dc_settle_time(PAPER, offset_blocks()) == model.CLOCK_S
    small = model.dc_settle_time(PAPER, offset_blocks(light=0.5e-3))
    large = model.dc_settle_time(PAPER, offset_blocks(light=5e-3))
    assert model.CLOCK_S < small < large


def test_blocks_refuse_a_negative_or_missing_offset():
    print("offsets must be rms values of every OTA kind")
    with pytest.raises(ValueError):
        model.Blocks(gain_db=dict.fromkeys(model.INTEGRATORS, 80.0), ota_offset_v={"strong": 1e-3})
    with pytest.raises(ValueError):
        model.Blocks(gain_db=dict.fromkeys(model.INTEGRATORS, 80.0), ota_offset_v={"strong": 1e-3, "light": 1e-3})
    model.Blocks(gain_db=dict.fromkeys(model.INTEGRATORS, 80.0),
                 ota_offset_v={"strong": 1e-3, "medium": 1e-3, "light": 1e-3})
    with pytest.raises(ValueError):
        model.Blocks(gain_db=dict.fromkeys(model.INTEGRATORS, 80.0), latch_offset_v=-1e-3)

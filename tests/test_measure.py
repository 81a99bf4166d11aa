"""Measurement code tests"""

import numpy as np
import pytest

from lecsam.measure import (MeasureError, cycle_codes, dac_steps, falling_edges, final_code, gain_db,
                            narrowest_gap, offset_total, pass_offset, ramp_offset, read_wrdata, ripple_transfer,
                            rising_edges, sample, sar_passes, settle_fit, settle_known_pole, settled_level,
                            share_time_constant, slowest_share, strobe_cycles, strobe_instants, sweep_segments,
                            sweep_weights, threshold_bracket, tone, trial_codes, weight_line, window_mean)


# tone extraction

def test_tone_amplitude_and_phase():
    k = np.arange(200)
    samples = 0.031 * np.cos(2 * np.pi * k / 200 + 0.7) + 0.004
    amplitude, phase = tone(samples, 1)
    assert amplitude == pytest.approx(0.031, rel=1e-9)
    assert phase == pytest.approx(0.7, abs=1e-9)


def test_tone_ignores_other_whole_periods():
    k = np.arange(200)
    samples = 0.02 * np.sin(2 * np.pi * k / 200) + 0.5 * np.sin(2 * np.pi * 3 * k / 200)
    assert tone(samples, 1)[0] == pytest.approx(0.02, rel=1e-9)
    assert tone(samples, 3)[0] == pytest.approx(0.5, rel=1e-9)


def test_tone_rejects_unresolvable_periods():
    with pytest.raises(MeasureError):
        tone(np.zeros(10), 5)


def test_gain_db():
    assert gain_db(0.1, 0.2) == pytest.approx(-6.0206, abs=1e-4)
    with pytest.raises(MeasureError):
        gain_db(0.0, 0.2)


# settling fit

def test_settle_fit_final_value():
    k = np.arange(10)
    samples = -0.0123 + 0.05 * 0.74 ** k
    final, pole = settle_fit(samples)
    assert final == pytest.approx(-0.0123, abs=1e-7)
    assert pole == pytest.approx(0.74, abs=1e-5)


def test_settle_fit_with_alternating_ripple():
    k = np.arange(14)
    samples = 0.002 - 0.009 * 0.75 ** k + 0.0003 * (-1.0) ** k
    final, _ = settle_fit(samples, alternating=True)
    assert final == pytest.approx(0.002, abs=1e-7)


def test_settle_known_pole_final_value():
    k = np.arange(-1, 2)
    samples = 0.0421 - 0.0631 * 0.76 ** k
    final, spread = settle_known_pole(samples[1:], 0.76, previous=samples[0])
    assert final == pytest.approx(0.0421, abs=1e-9)
    assert spread == pytest.approx(0.0, abs=1e-9)


def synthetic_sweep(weights, poles, lead=3, start=0.05):
    """Held output of a first-order sweep, one sample a cycle at 4 ns after the next clock"""
    segments = sweep_segments(lead)
    level, time, values = start, [], []
    for cycle in range(lead):
        time.append((cycle + 1) * 10e-9 + 4e-9)
        values.append(level)
    for index, (code, sign, first, cycles) in enumerate(segments):
        pole = poles[0] if index < 16 else poles[1]
        for cycle in range(first, first + cycles):
            level = pole * level + (1 - pole) * sign * 0.2 * weights[code]
            time.append((cycle + 1) * 10e-9 + 4e-9)
            values.append(level)
    return segments, np.array(time), np.array(values)


def test_sweep_weights_recovers_each_code():
    weights = np.linspace(-0.9, 0.9, 16) + 0.003 * np.sin(np.arange(16))
    segments, time, values = synthetic_sweep(weights, (0.74, 0.74))
    found, pole, spread = sweep_weights(time, values, segments, 0.2, 10e-9, 4e-9)
    assert found == pytest.approx(list(weights), abs=1e-6)
    assert pole == pytest.approx(0.74, abs=1e-4)
    assert spread < 1e-6


def test_sweep_weights_keeps_code_order():
    weights = np.linspace(0.9, -0.9, 16)
    segments, time, values = synthetic_sweep(weights, (0.74, 0.74))
    found = sweep_weights(time, values, segments, 0.2, 10e-9, 4e-9)[0]
    assert found[0] == pytest.approx(0.9, abs=1e-6) and found[15] == pytest.approx(-0.9, abs=1e-6)


def test_sweep_weights_rejects_disagreeing_poles():
    segments, time, values = synthetic_sweep(np.linspace(-0.9, 0.9, 16), (0.74, 0.6))
    with pytest.raises(MeasureError):
        sweep_weights(time, values, segments, 0.2, 10e-9, 4e-9)


def test_sweep_weights_rejects_short_record():
    segments, time, values = synthetic_sweep(np.linspace(-0.9, 0.9, 16), (0.74, 0.74))
    with pytest.raises(MeasureError):
        sweep_weights(time[:40], values[:40], segments, 0.2, 10e-9, 4e-9)


def test_settle_known_pole_sign_and_wrong_pole():
    samples = -0.02 + 0.03 * 0.75 ** np.arange(3)
    assert settle_known_pole(samples, 0.75)[0] == pytest.approx(-0.02, abs=1e-9)
    final, spread = settle_known_pole(samples, 0.5)
    assert abs(final + 0.02) > 1e-3 and spread > 1e-3


def test_settle_known_pole_refuses_bad_input():
    with pytest.raises(MeasureError):
        settle_known_pole([0.1], 0.75)
    with pytest.raises(MeasureError):
        settle_known_pole([0.1, 0.2], 1.0)


def test_settle_fit_needs_samples():
    with pytest.raises(MeasureError):
        settle_fit([0.1, 0.2, 0.3])


# static codes

def test_weight_line_ideal():
    ideal = 0.93 * (2 * np.arange(16) - 15) / 15
    gain, deviation, worst = weight_line(ideal)
    assert gain == pytest.approx(0.93)
    assert np.max(np.abs(deviation)) < 1e-9
    assert abs(worst) < 1e-9


@pytest.mark.parametrize("first, second", [(3, 11), (11, 3)])
def test_weight_line_picks_largest_deviation_in_either_order(first, second):
    weights = (2 * np.arange(16) - 15) / 15
    weights[first] += 0.01
    weights[second] -= 0.03
    _, deviation, worst = weight_line(weights)
    ideal = (2 * np.arange(16) - 15) / 15
    gain = np.linalg.lstsq(ideal[:, None], weights, rcond=None)[0][0]
    assert worst < 0
    assert worst == pytest.approx(deviation[second])
    assert worst == pytest.approx(100 * (weights[second] - gain * ideal[second]) / (2 * gain))


def test_weight_line_rejects_wrong_count_and_sign():
    with pytest.raises(MeasureError):
        weight_line(np.ones(15))
    with pytest.raises(MeasureError):
        weight_line(-(2 * np.arange(16) - 15) / 15)


# offset readout

@pytest.mark.parametrize("order", [1, -1])
def test_threshold_bracket(order):
    levels = np.array([0.0005, -0.0085, -0.0040, -0.0018, -0.0029])[::order]
    decisions = np.array([1, 0, 0, 1, 0])[::order]
    threshold, lower, upper = threshold_bracket(levels, decisions)
    assert lower == pytest.approx(-0.0029)
    assert upper == pytest.approx(-0.0018)
    assert threshold == pytest.approx(-0.00235)


def test_threshold_bracket_fails_without_bracket():
    with pytest.raises(MeasureError, match="bracket"):
        threshold_bracket([0.001, -0.008, -0.012, -0.014, -0.015], [1, 1, 1, 1, 1])


def test_threshold_bracket_fails_when_not_monotonic():
    with pytest.raises(MeasureError, match="monotonic"):
        threshold_bracket([0.004, -0.002], [0, 1])


def test_offset_total_sign():
    # comparator flips at -3 mV, so its offset is +3 mV; mixer shows +5 mV at code 16
    assert offset_total(0.005, -0.003) == pytest.approx(0.008)
    total, threshold, _, _ = pass_offset([0.005, -0.004, 0.0005, -0.0017, -0.0006],
                                         [1, 0, 1, 0, 1], 0.005)
    assert threshold == pytest.approx(-0.00115)
    assert total == pytest.approx(0.00615)


def test_sar_passes_results():
    # pass 1: 16 high, 8 low, 12 low, 14 high, 13 low gives 13
    codes = [16, 8, 12, 14, 13, 16, 24, 20, 18, 19]
    decisions = [1, 0, 0, 1, 0, 0, 1, 1, 0, 1]
    (_, _, first), (_, _, second) = sar_passes(codes, decisions)
    assert first == 13
    assert second == 18


def test_sar_passes_rejects_a_broken_sequence():
    with pytest.raises(MeasureError):
        sar_passes([16, 8, 12, 14, 15], [1, 0, 0, 1, 0])
    with pytest.raises(MeasureError):
        sar_passes([16, 8, 12, 14], [1, 0, 0, 1])


def test_cycle_codes():
    time = np.linspace(0, 3, 301)
    bits = [np.where(time < 1.5, 0.0, 1.2) if b == 1 else np.full(time.size, 1.2 if b == 4 else 0.0)
            for b in range(5)]
    assert list(cycle_codes(time, bits, 0.6, [1.0, 2.0])) == [16, 18]


def test_strobe_cycles():
    # enable high from mid cycle 3 to mid cycle 4 and from mid cycle 7 to mid cycle 8
    period = 10e-9
    time = np.arange(0, 120e-9, 0.5e-9)
    enable = np.where(((time > 35e-9) & (time < 45e-9)) | ((time > 75e-9) & (time < 85e-9)), 1.2, 0.0)
    assert strobe_cycles(time, enable, 0.6, np.arange(1, 11), period) == [4, 8]
    assert strobe_cycles(time, enable, 0.6, np.arange(5, 11), period) == [8]
    with pytest.raises(MeasureError):
        strobe_cycles(time, enable, 0.6, [], period)
    with pytest.raises(MeasureError):
        strobe_cycles(time, enable, 0.6, np.arange(1, 13), period)


def test_trial_codes_ignore_the_half_step_pattern():
    # pass 1 trial at 16, then a pass 2 trial at 12 raised to 13 in shares 0, 1 and 5
    codes = [16] * 12 + [12] * 8
    codes[13] = 13
    codes[17:19] = [13, 13]
    assert trial_codes(codes, [11, 19]) == [16, 12]
    with pytest.raises(MeasureError):
        trial_codes(codes, [3])
    with pytest.raises(MeasureError):
        trial_codes(codes, [21])


@pytest.mark.parametrize("first, second, expected", [
    (15, 15, 16), (16, 15, 16), (15, 16, 16), (13, 13, 14), (14, 7, 11), (7, 14, 11),
    (0, 0, 1), (31, 31, 31), (31, 30, 31), (1, 4, 3)])
def test_final_code(first, second, expected):
    assert final_code(first, second) == expected


def test_final_code_rejects_codes_out_of_range():
    with pytest.raises(MeasureError):
        final_code(32, 15)
    with pytest.raises(MeasureError):
        final_code(15, -1)


# waveform files

def test_read_wrdata(tmp_path):
    path = tmp_path / "run.txt"
    time = np.linspace(0, 1e-9, 5)
    np.savetxt(path, np.column_stack([time, time * 2, time, time * 3]))
    waves = read_wrdata(path, ["a", "b"])
    assert waves["b"][-1] == pytest.approx(3e-9)
    assert sample(waves["time"], waves["a"], [0.5e-9])[0] == pytest.approx(1e-9)


def test_read_wrdata_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", ["a"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n1e-9 abc\n")
    with pytest.raises(MeasureError):
        read_wrdata(garbled, ["a"])
    short = tmp_path / "short.txt"
    short.write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(MeasureError):
        read_wrdata(short, ["a"])


def test_sample_outside_record():
    with pytest.raises(MeasureError):
        sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [1.5])


def test_window_mean_of_a_square_wave():
    time = np.linspace(0.0, 4.0, 4001)
    square = np.where((time % 2.0) < 1.0, 3.0, -1.0)
    assert window_mean(time, square, 0.0, 2.0) == pytest.approx(1.0, abs=2e-3)
    assert window_mean(time, square, 0.0, 1.0) == pytest.approx(3.0, abs=2e-3)
    assert window_mean(time, square, 1.0, 2.0) == pytest.approx(-1.0, abs=2e-3)


def test_window_mean_rejects_empty_or_outside_windows():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(MeasureError):
        window_mean(time, time, 0.5, 0.5)
    with pytest.raises(MeasureError):
        window_mean(time, time, 0.5, 1.5)


def test_rising_edges():
    time = np.linspace(0, 4, 401)
    square = np.where((time % 2) < 1, 0.0, 1.0)
    edges = rising_edges(time, square, 0.5)
    assert edges == pytest.approx([1.0, 3.0], abs=0.006)


# trim DAC

@pytest.mark.parametrize("code, error", [(5, 0.4), (20, -0.3)])
def test_dac_steps_worst_dnl(code, error):
    levels = 1.1e-3 * np.arange(32)
    levels[code:] += error * 1.1e-3
    mean, steps, dnl = dac_steps(levels)
    assert mean == pytest.approx(1.1e-3 * (31 + error) / 31)
    assert steps.size == 31
    assert dnl == pytest.approx((1 + error) * 31 / (31 + error) - 1)


def test_dac_steps_falling_sweep():
    with pytest.raises(MeasureError):
        dac_steps(-np.arange(32.0))


# offset from a trim ramp

@pytest.mark.parametrize("level", [0.0021, -0.0034])
def test_settled_level_with_ripple(level):
    k = np.arange(9)
    samples = level - 0.003 * 0.75 ** k + 0.00002 * (-1.0) ** k
    found, residual = settled_level(samples, 20e-6)
    assert found == pytest.approx(level, abs=1e-7)
    assert residual < 1e-7


def test_settled_level_rejects_a_glitch():
    k = np.arange(9)
    samples = 0.0021 - 0.003 * 0.75 ** k
    samples[5] += 0.0003
    with pytest.raises(MeasureError, match="rms"):
        settled_level(samples, 20e-6)


def test_settled_level_rejects_short_or_garbled_samples():
    with pytest.raises(MeasureError):
        settled_level([0.001, 0.002, 0.002, 0.002], 20e-6)
    with pytest.raises(MeasureError):
        settled_level([0.001, 0.002, np.nan, 0.002, 0.002, 0.002], 20e-6)


def test_falling_edges():
    time = np.linspace(0, 4, 401)
    square = np.where((time % 2) < 1, 1.0, 0.0)
    assert falling_edges(time, square, 0.5) == pytest.approx([1.0, 3.0], abs=0.006)


def strobe_wave(strobes, period=10e-9, delay=0.9e-9):
    """strobeb low from delay to 5 ns into each strobed cycle"""
    time = np.arange(0, 80e-9, 0.05e-9)
    low = np.zeros(time.size, dtype=bool)
    for cycle in strobes:
        low |= (time >= cycle * period + delay) & (time < cycle * period + 5e-9)
    return time, np.where(low, 0.0, 1.2)


@pytest.mark.parametrize("cycles", [[3, 5], [5, 3]])
def test_strobe_instants(cycles):
    time, strobeb = strobe_wave([3, 5])
    instants = strobe_instants(time, strobeb, 0.6, cycles, 10e-9)
    assert instants == pytest.approx([k * 10e-9 + 0.9e-9 for k in cycles], abs=0.03e-9)


def test_strobe_instants_missing_or_doubled():
    time, strobeb = strobe_wave([3, 5])
    with pytest.raises(MeasureError, match="0 strobes"):
        strobe_instants(time, strobeb, 0.6, [3, 4], 10e-9)
    strobeb[(time > 32e-9) & (time < 33e-9)] = 1.2
    with pytest.raises(MeasureError, match="2 strobes"):
        strobe_instants(time, strobeb, 0.6, [3], 10e-9)
    with pytest.raises(MeasureError):
        strobe_instants(time, strobeb, 0.6, [], 10e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_ramp_offset(order):
    # mixer at +1.2 mV; the comparator decides high above -0.5 mV, so its offset is +0.5 mV
    levels = np.array([0.0031, 0.0020, 0.0009, -0.0002, -0.0013, -0.0024])[::order]
    decisions = np.array([1, 1, 1, 1, 0, 0])[::order]
    total, threshold, lower, upper = ramp_offset(0.0012, levels, decisions, 2.4e-3)
    assert (lower, upper) == pytest.approx((-0.0013, -0.0002))
    assert threshold == pytest.approx(-0.00075)
    assert total == pytest.approx(0.00195)


def test_ramp_offset_fails_without_a_tight_bracket():
    with pytest.raises(MeasureError, match="bracket"):
        ramp_offset(0.0012, [0.004, 0.003, 0.002], [1, 1, 1], 2.4e-3)
    with pytest.raises(MeasureError, match="within"):
        ramp_offset(0.0012, [0.004, 0.001, -0.002], [1, 1, 0], 2.4e-3)
    with pytest.raises(MeasureError):
        ramp_offset(0.0012, [0.004, 0.001], [1], 2.4e-3)

# supply ripple

def ripple_record(frequency, outp_gain, outn_gain, cycles=130, step=0.05e-9):
    """Supply of 1.2 V with a 20 mV tone and a 100 MHz edge train, held outputs that follow it
    with the given gains at every sampling instant"""
    time = np.arange(0.0, cycles * 10e-9, step)
    ripple = 0.02 * np.sin(2 * np.pi * frequency * time + 0.3)
    supply = 1.2 + ripple + 0.05 * np.exp(-(time % 10e-9) / 0.3e-9)
    outp = 0.35 + outp_gain * ripple
    outn = 0.35 + outn_gain * ripple
    return time, outp, outn, supply


@pytest.mark.parametrize("frequency", [2e6, 49e6, 99e6])
def test_ripple_transfer_reads_the_alias(frequency):
    time, outp, outn, supply = ripple_record(frequency, 3e-3, -1e-3)
    output, ripple = ripple_transfer(time, outp, outn, supply, frequency, 10e-9, 30, 100, 4e-9)
    assert ripple == pytest.approx(0.02, rel=2e-3)
    assert output / ripple == pytest.approx(4e-3, rel=2e-3)


def test_ripple_transfer_rejects_common_mode():
    time, outp, outn, supply = ripple_record(49e6, 2e-3, 2e-3)
    output, _ = ripple_transfer(time, outp, outn, supply, 49e6, 10e-9, 30, 100, 4e-9)
    assert output < 1e-9


def test_ripple_transfer_ignores_other_tones():
    time, outp, outn, supply = ripple_record(49e6, 1e-3, 0.0)
    outp = outp + 0.01 * np.sin(2 * np.pi * 2e6 * time)
    output, _ = ripple_transfer(time, outp, outn, supply, 2e6, 10e-9, 30, 100, 4e-9)
    assert output == pytest.approx(0.01, rel=1e-3)


def test_ripple_transfer_refuses_bad_input():
    time, outp, outn, supply = ripple_record(49e6, 1e-3, 0.0)
    with pytest.raises(MeasureError):
        ripple_transfer(time, outp, outn, supply, 49.5e6, 10e-9, 30, 100, 4e-9)
    with pytest.raises(MeasureError):
        ripple_transfer(time, outp, outn, supply, 100e6, 10e-9, 30, 100, 4e-9)
    with pytest.raises(MeasureError):
        ripple_transfer(time, outp, outn, supply, 49e6, 10e-9, 30, 120, 4e-9)
    with pytest.raises(MeasureError):
        ripple_transfer(time, outp, outn, np.full_like(time, 1.2), 49e6, 10e-9, 30, 100, 4e-9)


# switch timing

def share_error(start, tau, edge=1e-9, stop=5e-9, step=1e-12):
    time = np.arange(0.0, stop + step / 2, step)
    error = np.where(time < edge, start, start * np.exp(-(time - edge) / tau))
    return time, error


@pytest.mark.parametrize("start", [0.14, -0.14])
def test_share_time_constant_of_a_known_exponential(start):
    time, error = share_error(start, 0.3e-9)
    tau = share_time_constant(time, error, 1e-9, 4e-9, 0.02)
    assert tau == pytest.approx(0.3e-9, rel=0.01)


def test_share_time_constant_counts_from_the_edge():
    time, error = share_error(0.14, 0.2e-9, edge=1.5e-9)
    assert share_time_constant(time, error, 1.5e-9, 4e-9, 0.02) == pytest.approx(0.2e-9, rel=0.01)
    assert share_time_constant(time, error, 1.3e-9, 4e-9, 0.02) == pytest.approx(0.4e-9, rel=0.01)


def test_share_time_constant_refuses_a_small_start():
    time, error = share_error(0.005, 0.3e-9)
    with pytest.raises(MeasureError, match="under"):
        share_time_constant(time, error, 1e-9, 4e-9, 0.02)


def test_share_time_constant_refuses_an_unsettled_share():
    time, error = share_error(0.14, 2e-9)
    with pytest.raises(MeasureError, match="still"):
        share_time_constant(time, error, 1e-9, 4e-9, 0.02)


def test_share_time_constant_refuses_garbled_input():
    time, error = share_error(0.14, 0.3e-9)
    error[2500] = np.nan
    with pytest.raises(MeasureError):
        share_time_constant(time, error, 1e-9, 4e-9, 0.02)
    with pytest.raises(MeasureError):
        share_time_constant(time, error[:-10], 1e-9, 4e-9, 0.02)
    with pytest.raises(MeasureError):
        share_time_constant(time, np.abs(error[::-1]), 1e-9, 4e-9, 0.02)
    with pytest.raises(MeasureError):
        share_time_constant(time, error, 4e-9, 1e-9, 0.02)


@pytest.mark.parametrize("taus, slowest", [((0.2e-9, 0.35e-9), 1), ((0.35e-9, 0.2e-9), 0)])
def test_slowest_share_in_either_order(taus, slowest):
    time, first = share_error(0.14, taus[0])
    _, second = share_error(0.14, taus[1])
    tau, index = slowest_share(time, [first, second], [1e-9, 1e-9], [4e-9, 4e-9], 0.02)
    assert index == slowest
    assert tau == pytest.approx(0.35e-9, rel=0.01)


def gate_falling_at(time, instant, vdd=1.2, edge=0.1e-9):
    return vdd * np.clip((instant + edge / 2 - time) / edge, 0.0, 1.0)


def phase_rising_at(time, instants, vdd=1.2, edge=0.1e-9):
    return vdd * np.clip(sum(np.clip((time - t + edge / 2) / edge, 0.0, 1.0) for t in instants), 0.0, 1.0)


@pytest.mark.parametrize("falls, narrowest", [((9.9e-9, 9.95e-9), 1), ((9.95e-9, 9.9e-9), 0)])
def test_narrowest_gap_in_either_order(falls, narrowest):
    time = np.arange(0.0, 12e-9, 1e-12)
    phase = phase_rising_at(time, [10e-9])
    gates = [gate_falling_at(time, fall) for fall in falls]
    gap, index = narrowest_gap(time, gates, phase, 0.6, 2.5e-9)
    assert index == narrowest
    assert gap == pytest.approx(50e-12, abs=1e-12)


def test_narrowest_gap_reads_an_overlap_as_negative():
    time = np.arange(0.0, 12e-9, 1e-12)
    phase = phase_rising_at(time, [10e-9])
    gap, _ = narrowest_gap(time, [gate_falling_at(time, 10.03e-9)], phase, 0.6, 2.5e-9)
    assert gap == pytest.approx(-30e-12, abs=1e-12)


def test_narrowest_gap_fails_without_edges():
    time = np.arange(0.0, 12e-9, 1e-12)
    phase = phase_rising_at(time, [10e-9])
    with pytest.raises(MeasureError):
        narrowest_gap(time, [np.full(time.size, 1.2)], phase, 0.6, 2.5e-9)
    with pytest.raises(MeasureError):
        narrowest_gap(time, [gate_falling_at(time, 9.9e-9)], np.zeros(time.size), 0.6, 2.5e-9)
    with pytest.raises(MeasureError, match="no phase"):
        narrowest_gap(time, [gate_falling_at(time, 5e-9)], phase, 0.6, 2.5e-9)


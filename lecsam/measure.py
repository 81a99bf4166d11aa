"""LECSAM measurements"""

import numpy as np
from scipy.optimize import least_squares


class MeasureError(Exception):
    """A waveform or figure that cannot be measured"""


# Waveform files

def read_wrdata(path, names):
    """Read an ngspice wrdata file of len(names) vectors into a dict of arrays.

    wrdata writes a time column before every vector, so a file of n vectors has 2n columns.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read waveform file {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns and some rows, "
                           f"found {data.shape[1]} columns and {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-numeric values")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    waves = {"time": time}
    for index, name in enumerate(names):
        waves[name] = data[:, 2 * index + 1]
    return waves


def sample(time, values, instants):
    """Values at the given instants, linearly interpolated; every instant must lie inside the record."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError(f"sample instants {instants.min():.4g} to {instants.max():.4g} s "
                           f"lie outside the record {time[0]:.4g} to {time[-1]:.4g} s")
    return np.interp(instants, time, values)


def window_mean(time, values, start, stop, points=4001):
    """Time average of a waveform over [start, stop], which must lie inside the record."""
    if not stop > start:
        raise MeasureError(f"empty averaging window {start:.4g} to {stop:.4g} s")
    grid = np.linspace(start, stop, points)
    return float(np.trapezoid(sample(time, values, grid), grid) / (stop - start))


def rising_edges(time, values, threshold):
    """Instants where values cross threshold upwards, interpolated"""
    above = values >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def falling_edges(time, values, threshold):
    """Instants where values cross threshold downwards, interpolated"""
    return rising_edges(time, -np.asarray(values, dtype=float), -threshold)


# Tones

def tone(samples, periods):
    """Amplitude and phase (cosine reference) of the tone with exactly `periods` periods in the record"""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if periods < 1 or 2 * periods >= count:
        raise MeasureError(f"{periods} periods cannot be resolved from {count} samples")
    phase = 2 * np.pi * periods * np.arange(count) / count
    in_phase = 2 / count * np.sum(samples * np.cos(phase))
    quadrature = 2 / count * np.sum(samples * np.sin(phase))
    return float(np.hypot(in_phase, quadrature)), float(np.arctan2(-quadrature, in_phase))


def gain_db(output_amplitude, input_amplitude):
    if output_amplitude <= 0 or input_amplitude <= 0:
        raise MeasureError("gain of a zero amplitude")
    return float(20 * np.log10(output_amplitude / input_amplitude))


# Settling

def settle_fit(samples, alternating=False):
    """Final value of a sampled first-order settling v[k] = final + step * pole**k.

    With alternating set, a term ripple * (-1)**k is fitted as well (the calibration word
    alternates every cycle). Returns (final, pole).
    """
    parameters, _ = _settle_model(samples, alternating)
    return float(parameters[0]), float(parameters[2])


def settled_level(samples, max_residual):
    """Final value of a settling with the calibration word's alternating ripple.

    Fails when the first-order fit leaves an rms residual above max_residual, since the level
    is then not a plain settling (a glitch, a strobe or a code change among the samples).
    """
    parameters, residual = _settle_model(samples, alternating=True)
    rms = float(np.sqrt(np.mean(residual ** 2)))
    if rms > max_residual:
        raise MeasureError(f"the settling fit leaves {rms * 1e3:.4f} mV rms, "
                           f"more than {max_residual * 1e3:.4f} mV")
    return float(parameters[0]), rms


def _settle_model(samples, alternating):
    samples = np.asarray(samples, dtype=float)
    needed = 5 if alternating else 4
    if samples.size < needed:
        raise MeasureError(f"settling fit needs {needed} samples, got {samples.size}")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("settling samples are not all finite")
    k = np.arange(samples.size)
    sign = (-1.0) ** k

    def residual(p):
        model = p[0] + p[1] * p[2] ** k
        if alternating:
            model = model + p[3] * sign
        return model - samples

    start = [samples[-1], samples[0] - samples[-1], 0.75] + ([0.0] if alternating else [])
    low = [-np.inf, -np.inf, 0.0] + ([-np.inf] if alternating else [])
    high = [np.inf, np.inf, 0.99] + ([np.inf] if alternating else [])
    fit = least_squares(residual, start, bounds=(low, high), x_scale="jac")
    if not fit.success:
        raise MeasureError(f"settling fit failed: {fit.message}")
    return fit.x, fit.fun


def settle_known_pole(samples, pole, previous=None):
    """Final value of a first-order settling v[k] = pole * v[k-1] + (1 - pole) * final, pole known.

    Every pair of successive samples gives the final value; with previous (the sample before the
    first one) the first sample gives one too. Returns (mean of the estimates, their spread).
    """
    samples = np.asarray(samples, dtype=float)
    if previous is not None:
        samples = np.concatenate(([float(previous)], samples))
    if samples.size < 2:
        raise MeasureError(f"a settling step needs 2 samples, got {samples.size}")
    if not 0.0 < pole < 1.0:
        raise MeasureError(f"settling pole {pole:.4g} lies outside 0 to 1")
    estimates = (samples[1:] - pole * samples[:-1]) / (1.0 - pole)
    return float(np.mean(estimates)), float(np.ptp(estimates))


# Static codes

def sweep_segments(lead_cycles, long_cycles=8, short_cycles=2):
    """(code, sign, first cycle, cycles) of a static sweep: codes 0 to 15 with the positive
    input, then 15 to 0 with the negative one; the first code of each sweep is held long."""
    segments, start = [], lead_cycles
    for index in range(32):
        code, sign = (index, 1) if index < 16 else (31 - index, -1)
        cycles = long_cycles if index in (0, 16) else short_cycles
        segments.append((code, sign, start, cycles))
        start += cycles
    return segments


def sweep_weights(time, differential, segments, input_differential, clock_period, sample_delay,
                  pole_agreement=0.02):
    """Static code weights from a sweep of sweep_segments.

    The held output is sampled sample_delay after the clock that follows each share. The two
    long segments give the settling pole (they must agree within pole_agreement) and their own
    final values; each short segment's final value follows from that pole. Returns (weights,
    pole, largest spread of the short segments' estimates).
    """
    samples = []
    for _, _, first, cycles in segments:
        instants = (np.arange(first, first + cycles) + 1) * clock_period + sample_delay
        samples.append(sample(time, differential, instants))
    longest = max(segment[3] for segment in segments)
    fits = {index: settle_fit(samples[index]) for index, segment in enumerate(segments)
            if segment[3] == longest}
    poles = [pole for _, pole in fits.values()]
    if max(poles) - min(poles) > pole_agreement:
        raise MeasureError(f"the settling poles of the long segments disagree: {poles}")
    pole = float(np.mean(poles))

    finals, spreads = {}, [0.0]
    for index, (code, sign, _, _) in enumerate(segments):
        if index in fits:
            finals[code, sign] = fits[index][0]
        else:
            final, spread = settle_known_pole(samples[index], pole, previous=samples[index - 1][-1])
            finals[code, sign] = final
            spreads.append(spread)
    if len(finals) != 32:
        raise MeasureError(f"the sweep holds {len(finals)} of the 32 code and sign segments")
    weights = [(finals[code, 1] - finals[code, -1]) / (2 * input_differential) for code in range(16)]
    return weights, pole, max(spreads)


def sweep_report(weights, pole, spread, input_differential):
    """Printed figures of a static sweep, one 'name = value' line each"""
    gain, deviation, worst = weight_line(weights)
    lines = []
    for code, (weight, error) in enumerate(zip(weights, deviation)):
        lines.append(f"weight_{code} = {weight:.5f}")
        lines.append(f"deviation_{code}_pct = {error:.4f}")
    lines.append(f"settling_pole = {pole:.4f}")
    lines.append(f"settle_spread_pct = {100 * spread / (2 * gain * input_differential):.4f}")
    lines.append(f"line_gain = {gain:.5f}")
    lines.append(f"worst_deviation_pct = {abs(worst):.4f}")
    return lines


def weight_line(weights):
    """Least-squares gain g of the line g*(2A - 15)/15 through the 16 code weights.

    Returns (g, deviations in % of the full scale 2g, worst deviation in % with its sign kept).
    """
    weights = np.asarray(weights, dtype=float)
    if weights.size != 16:
        raise MeasureError(f"16 code weights expected, got {weights.size}")
    ideal = (2 * np.arange(16) - 15) / 15
    g = float(np.dot(weights, ideal) / np.dot(ideal, ideal))
    if g <= 0:
        raise MeasureError(f"weight line has no positive gain (g = {g:.4g})")
    deviation = 100 * (weights - g * ideal) / (2 * g)
    worst = deviation[np.argmax(np.abs(deviation))]
    return g, deviation, float(worst)


# Offset from a successive-approximation pass

def threshold_bracket(levels, decisions):
    """Comparator threshold from trial levels and decisions.

    levels: settled differential output (V) at each trial code; decisions: 1 where the
    comparator found the output too high. Returns (threshold, lower level, upper level):
    the threshold lies midway between the highest level decided low and the lowest level
    decided high. Fails when the trials do not bracket the threshold, since the offset is then
    only known to lie beyond the trim range.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.size == 0 or levels.size != decisions.size:
        raise MeasureError("trial levels and decisions must be non-empty and of equal length")
    if not np.all(np.isin(decisions, (0, 1))):
        raise MeasureError("decisions must be 0 or 1")
    low = levels[decisions == 0]
    high = levels[decisions == 1]
    if low.size == 0 or high.size == 0:
        side = "high" if low.size == 0 else "low"
        raise MeasureError(f"every trial was decided {side}: the trial codes do not bracket "
                           "the comparator threshold")
    lower, upper = float(low.max()), float(high.min())
    if lower > upper:
        raise MeasureError(f"decisions are not monotonic in the output level "
                           f"({lower * 1e3:.3f} mV decided low, {upper * 1e3:.3f} mV decided high)")
    return 0.5 * (lower + upper), lower, upper


def offset_total(level_code16, threshold):
    """Mixer output offset at code 16 plus comparator input offset.

    The comparator flips where the output equals minus its input offset, so the sum is the
    level at code 16 less the threshold.
    """
    return float(level_code16 - threshold)


def sar_passes(codes, decisions):
    """Split a trim code sequence into passes of five trials starting at code 16.

    codes: trim code in force during each trial; decisions: the decision read after it.
    Returns a list of (trial codes, decisions, result) per pass, where the result is the
    last trial with its bit cleared when decided high.
    """
    codes = [int(c) for c in codes]
    if len(codes) % 5 or len(codes) != len(decisions):
        raise MeasureError(f"{len(codes)} trials do not make whole passes of five")
    passes = []
    for start in range(0, len(codes), 5):
        trial = codes[start:start + 5]
        decided = [int(d) for d in decisions[start:start + 5]]
        if trial[0] != 16:
            raise MeasureError(f"pass starts at code {trial[0]}, not 16")
        code = 16
        for bit, (c, d) in enumerate(zip(trial, decided)):
            if c != code:
                raise MeasureError(f"trial {bit + 1} of a pass is code {c}, expected {code}")
            weight = 16 >> bit
            if d:
                code -= weight
            if bit < 4:
                code += weight >> 1
        passes.append((trial, decided, code))
    return passes


# Calibration waveforms

def cycle_codes(time, bits, threshold, instants):
    """Trim code at each instant from the five trim lines (bits[0] is the LSB)"""
    if len(bits) != 5:
        raise MeasureError(f"five trim lines expected, got {len(bits)}")
    code = np.zeros(len(instants), dtype=int)
    for weight, line in enumerate(bits):
        code += (sample(time, line, instants) > threshold).astype(int) << weight
    return code


def strobe_cycles(time, enable, threshold, cycles, period, delay=2e-9):
    """Cycles in which the comparator is strobed.

    The engine enables the strobe for exactly the phase 1 of each decision cycle and reads the
    latch at the next rising clock edge. enable is the strobe enable, sampled `delay` into
    each of the given cycles. Returns the strobed cycles in order.
    """
    cycles = np.asarray(cycles, dtype=int)
    if cycles.size == 0:
        raise MeasureError("no cycles to look for strobes in")
    high = sample(time, enable, cycles * period + delay) > threshold
    return [int(k) for k in cycles[high]]


def strobe_instants(time, strobeb, threshold, cycles, period):
    """Instant of the comparator strobe (strobeb falling) in each of the given cycles.

    Every given cycle must hold exactly one strobe. Returns the instants in cycle order.
    """
    cycles = np.asarray(cycles, dtype=int)
    if cycles.size == 0:
        raise MeasureError("no strobed cycles")
    edges = falling_edges(time, strobeb, threshold)
    instants = []
    for cycle in cycles:
        inside = edges[(edges >= cycle * period) & (edges < (cycle + 1) * period)]
        if inside.size != 1:
            raise MeasureError(f"cycle {cycle} holds {inside.size} strobes, expected one")
        instants.append(float(inside[0]))
    return np.array(instants)


def trial_codes(codes, strobes, shares=5):
    """Trial code judged by each strobe: the least code of the `shares` cycles before it.

    In pass 2 the engine raises the trim code by one in some of the last shares before a strobe
    (a half-step level); the code in between is the trial code.
    """
    result = []
    for cycle in strobes:
        if cycle < shares or cycle > len(codes):
            raise MeasureError(f"strobe in cycle {cycle} has no {shares} cycles of codes before it")
        result.append(int(np.min(codes[cycle - shares:cycle])))
    return result


def final_code(code1, code2):
    """Final trim code of the engine from the two pass results.

    Pass 2 judges levels half a step above its trial codes, so the offset lies within one step
    centred a quarter step above the mean of the passes; the nearest code is
    (code1 + code2 + 2) >> 1, held at 31.
    """
    for code in (code1, code2):
        if not 0 <= int(code) <= 31:
            raise MeasureError(f"pass result {code} is not a 5-bit code")
    return min((int(code1) + int(code2) + 2) >> 1, 31)


def pass_offset(levels, decisions, level_code16):
    """Offset before calibration from the first pass: (total, threshold, lower, upper) in volts"""
    threshold, lower, upper = threshold_bracket(levels, decisions)
    return offset_total(level_code16, threshold), threshold, lower, upper


def ramp_offset(level_code16, levels, decisions, max_bracket):
    """Offset before calibration from a trim ramp: (total, threshold, lower, upper) in volts.

    levels are the comparator's inputs at its strobes and decisions what it decided there.
    Fails when the closest levels either side of the threshold lie more than max_bracket apart.
    """
    threshold, lower, upper = threshold_bracket(levels, decisions)
    if upper - lower > max_bracket:
        raise MeasureError(f"the ramp brackets the threshold only within {(upper - lower) * 1e3:.3f} mV, "
                           f"wider than {max_bracket * 1e3:.3f} mV")
    return offset_total(level_code16, threshold), threshold, lower, upper


# Trim DAC

def dac_steps(levels):
    """Mean step, every step and the worst DNL in steps of an ascending code sweep"""
    levels = np.asarray(levels, dtype=float)
    if levels.size < 3:
        raise MeasureError(f"a DAC sweep needs at least 3 levels, got {levels.size}")
    steps = np.diff(levels)
    mean = (levels[-1] - levels[0]) / (levels.size - 1)
    if mean <= 0:
        raise MeasureError("the DAC levels do not rise with the code")
    dnl = steps / mean - 1
    return float(mean), steps, float(dnl[np.argmax(np.abs(dnl))])


# Supply ripple

def alias_periods(frequency, clock_period, cycles):
    """Whole periods that a tone sampled once a clock period makes in `cycles` samples.

    A tone at f appears in the sampled sequence at its distance from the nearest multiple of the
    clock frequency, so 99 MHz sampled at 100 MHz lands at 1 MHz.
    """
    clock = 1.0 / clock_period
    folded = frequency % clock
    alias = min(folded, clock - folded)
    periods = alias * cycles * clock_period
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"{frequency / 1e6:.4g} MHz lands at {alias / 1e6:.4g} MHz, which makes "
                           f"{periods:.4g} periods in {cycles} samples; a whole number from 1 is needed")
    return int(round(periods))


def ripple_transfer(time, outp, outn, supply, frequency, clock_period, first_cycle, cycles,
                    sample_delay, points_per_cycle=100):
    """Differential output per volt of supply ripple at one tone.

    The output pair is sampled sample_delay into each of `cycles` cycles from first_cycle, as
    the next stage takes it, and the tone is read at its alias. The supply tone is read from the
    continuous waveform over the `cycles` clock periods that end at the last sample, on a grid
    fine enough that the supply's own clock harmonics stay on multiples of the clock. Returns
    (output amplitude, supply amplitude).
    """
    periods = alias_periods(frequency, clock_period, cycles)
    instants = (first_cycle + np.arange(cycles)) * clock_period + sample_delay
    differential = sample(time, outp, instants) - sample(time, outn, instants)
    output, _ = tone(differential, periods)

    window = cycles * clock_period
    start = instants[-1] - window
    supply_periods = frequency * window
    if abs(supply_periods - round(supply_periods)) > 1e-6:
        raise MeasureError(f"{frequency / 1e6:.4g} MHz makes {supply_periods:.4g} periods in the "
                           f"window of {cycles} cycles; a whole number is needed")
    count = cycles * points_per_cycle
    grid = start + window * np.arange(count) / count
    ripple, _ = tone(sample(time, supply, grid), int(round(supply_periods)))
    if ripple < 1e-6:
        raise MeasureError(f"no supply ripple at {frequency / 1e6:.4g} MHz ({ripple:.3g} V)")
    return output, ripple


# Switch timing

def share_time_constant(time, error, edge, stop, min_start):
    """Time from a share gate's edge until the share's error has fallen to 1/e of its value there.

    The error is the held output less the unit's plate, read from edge to stop. The reading
    fails when the error at the edge is under min_start, or when it has not fallen under a
    tenth of that start by stop, because the 1/e point cannot then be told from the floor.
    """
    time = np.asarray(time, dtype=float)
    error = np.asarray(error, dtype=float)
    if time.size != error.size or time.size < 2 or not np.all(np.isfinite(error)):
        raise MeasureError("the share error is not a finite waveform on the time grid")
    if not stop > edge:
        raise MeasureError(f"empty share window {edge:.4g} to {stop:.4g} s")
    start, floor = sample(time, error, [edge, stop])
    if abs(start) < min_start:
        raise MeasureError(f"the share starts from {abs(start) * 1e3:.3f} mV, under the "
                           f"{min_start * 1e3:.3f} mV that can be read")
    if abs(floor) > 0.1 * abs(start):
        raise MeasureError(f"the share error is still {floor / start:.3f} of its start at "
                           f"{stop:.4g} s")

    inside = (time > edge) & (time <= stop)
    window_time = np.concatenate(([edge], time[inside]))
    normalised = np.concatenate(([1.0], error[inside] / start))
    crossings = falling_edges(window_time, normalised, np.exp(-1.0))
    if crossings.size == 0:
        raise MeasureError("the share error never falls to 1/e of its start")
    return float(crossings[0] - edge)


def slowest_share(time, errors, edges, stops, min_start):
    """Largest share time constant of several units and the index of its unit"""
    if not len(errors) == len(edges) == len(stops) or not len(errors):
        raise MeasureError("one error, edge and stop are needed for every unit")
    constants = [share_time_constant(time, error, edge, stop, min_start)
                 for error, edge, stop in zip(errors, edges, stops)]
    worst = int(np.argmax(constants))
    return constants[worst], worst


def narrowest_gap(time, gates, phase, threshold, max_distance):
    """Smallest gap from a share gate falling to the phase's next rise, both through threshold.

    Each fall of each gate is paired with the phase's nearest rise, so a gate still above
    threshold when the phase rises gives a negative gap. Returns the gap and the gate's index.
    """
    rises = rising_edges(time, phase, threshold)
    if rises.size == 0:
        raise MeasureError("the phase never rises through the threshold")
    worst, worst_gate = np.inf, -1
    for index, gate in enumerate(gates):
        falls = falling_edges(time, gate, threshold)
        if falls.size == 0:
            raise MeasureError(f"share gate {index} never falls through the threshold")
        for fall in falls:
            gap = rises[np.argmin(np.abs(rises - fall))] - fall
            if abs(gap) > max_distance:
                raise MeasureError(f"share gate {index} falls at {fall:.4g} s with no phase "
                                   f"edge within {max_distance:.3g} s")
            if gap < worst:
                worst, worst_gate = gap, index
    return float(worst), worst_gate

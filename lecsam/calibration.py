"""Mixer figures for the calibration loop, and the loop's parameters"""

import re

import numpy as np

from lecsam.measure import MeasureError, cycle_codes, sample, strobe_cycles, strobe_instants

CLOCK_PERIOD = 10e-9
MID_CODE = 16
TOP_CODE = 31

# A level is read only where the settling it comes from stands this many times above the
# recursion's rms residual, and that residual may not exceed MAX_RESIDUAL (the offset bench's
# settling limit). NOISE_FLOOR is the least residual assumed, since one degree of freedom can
# come out near zero by chance.
MAX_RESIDUAL = 20e-6
NOISE_FLOOR = 2e-6
SIGNAL_OVER_NOISE = 50

# The chopper swap moves the held pair by about 2.8 mV as phi1 rises after it (0.6 to 1.5 ns
# into the cycle at tt), so a cycle that opens with a swap is read late in phase 1.
SWAP_READ = 4e-9


def read_schedule(path):
    """The code, strobe and chopper state of every cycle of a mixer deck (its compose lines)"""
    try:
        with open(path, encoding="utf-8") as handle:
            deck = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    schedule = {}
    for name in ("code", "strobe", "chop"):
        match = re.search(rf"^compose {name} values ([\d ]+)$", deck, re.MULTILINE)
        if not match:
            raise MeasureError(f"{path} has no {name} schedule")
        schedule[name] = np.array([int(value) for value in match.group(1).split()])
    if len({values.size for values in schedule.values()}) != 1:
        raise MeasureError(f"the schedules of {path} differ in length")
    return schedule


def mixer_readings(waves, schedule):
    """Held differential output at the strobe place of every cycle, and the strobes' decisions.

    waves holds time, outp, outn, t0 to t4, q, strobeb, comp_en and vdd. Reading k lies in phase
    1 of cycle k and holds the shares of cycles 0 to k - 1; there is one more reading than cycles.
    Returns (readings, decisions of the strobed cycles in order, strobe delay).
    """
    time = waves["time"]
    half = 0.5 * float(np.median(waves["vdd"]))
    cycles = schedule["code"].size
    differential = waves["outp"] - waves["outn"]

    # trim code shared in each cycle, read late in phase 1
    codes = cycle_codes(time, [waves[f"t{bit}"] for bit in range(5)], half,
                        np.arange(cycles) * CLOCK_PERIOD + 4e-9)
    if not np.array_equal(codes, schedule["code"]):
        raise MeasureError(f"the trim lines show codes {codes.tolist()}, not {schedule['code'].tolist()}")

    # strobes where the schedule puts them, and their place in the cycle
    strobes = strobe_cycles(time, waves["comp_en"], half, np.arange(cycles), CLOCK_PERIOD)
    planned = [int(k) for k in np.nonzero(schedule["strobe"])[0]]
    if strobes != planned:
        raise MeasureError(f"the comparator was strobed in cycles {strobes}, not {planned}")
    if not strobes:
        raise MeasureError("the schedule strobes no cycle, so the strobe's place is unknown")
    instants = strobe_instants(time, waves["strobeb"], half, strobes, CLOCK_PERIOD)
    delay = float(np.median(instants - np.array(strobes) * CLOCK_PERIOD))

    # readings at the strobe's place, at the strobe itself where there is one, and late in phase
    # 1 in a cycle that opens with a chopper swap
    places = np.arange(cycles + 1) * CLOCK_PERIOD + delay
    places[strobes] = instants
    swaps = np.nonzero(schedule["chop"][1:] != schedule["chop"][:-1])[0] + 1
    if np.any(schedule["strobe"][swaps]):
        raise MeasureError(f"the schedule strobes a cycle that opens with a chopper swap ({swaps.tolist()})")
    places[swaps] = swaps * CLOCK_PERIOD + SWAP_READ
    readings = sample(time, differential, places)
    decisions = (sample(time, waves["q"], (np.array(strobes) + 1) * CLOCK_PERIOD - 1e-9) > half).astype(int)
    return readings, decisions, delay


def word8_shares(cycles):
    """Cycles of a mixer deck whose share takes word 8.

    The deck forces word 8 in even cycles and 7 in odd ones, and the decoder registers the
    forced word, so a share takes the word forced in the cycle before it.
    """
    return np.arange(cycles) % 2 == 1


def fit_mixer(readings, schedule):
    """Pole, levels, trim step and kicks from the readings of a mixer deck.

    The held output follows r[k+1] = a (r[k] + s[k]) + (1 - a) L(k) + h[k+1], with L(k) the
    level of the code and word shared in cycle k, s[k] the strobe's kick and h[k+1] the
    chopper swap's kick at the start of cycle k + 1. The word is 8 in odd cycles and 7 in even
    ones. The cycles at code 16 without strobe or swap give a, L8 and L7 by least squares; each
    other cycle then gives its one unknown. Returns a dict in volts.
    """
    readings = np.asarray(readings, dtype=float)
    code, strobe, chop = (np.asarray(schedule[name], dtype=int) for name in ("code", "strobe", "chop"))
    cycles = code.size
    if readings.size != cycles + 1:
        raise MeasureError(f"{readings.size} readings for {cycles} cycles, expected {cycles + 1}")
    if not np.all(np.isfinite(readings)):
        raise MeasureError("the readings are not all finite")
    swap = np.zeros(cycles + 1, dtype=bool)
    swap[1:cycles] = chop[1:] != chop[:-1]
    word8 = word8_shares(cycles)

    # pole and levels at code 16 under each forced word. The first share starts from the
    # operating point and left 13 to 27 uV off the recursion in the nominal runs at the three
    # corners, against 2.5 uV for the others, so it gives no figure.
    plain = (code == MID_CODE) & (strobe == 0) & ~swap[1:]
    plain[0] = False
    rows = np.nonzero(plain)[0]
    if rows.size < 4 or not word8[rows].any() or word8[rows].all():
        raise MeasureError(f"{rows.size} plain cycles at code 16, under one word only or fewer than 4")
    matrix = np.column_stack([readings[rows], word8[rows].astype(float), (~word8[rows]).astype(float)])
    solution, *_ = np.linalg.lstsq(matrix, readings[rows + 1], rcond=None)
    residual = readings[rows + 1] - matrix @ solution
    rms = float(np.sqrt(np.mean(residual ** 2)))
    pole = float(solution[0])
    if rms > MAX_RESIDUAL:
        raise MeasureError(f"the settling at code 16 leaves {rms * 1e3:.4f} mV rms, more than {MAX_RESIDUAL * 1e3:.4f} mV")
    if not 0 < pole < 1:
        raise MeasureError(f"the fitted pole {pole:.4g} lies outside 0 to 1")
    levels = {8: float(solution[1]) / (1 - pole), 7: float(solution[2]) / (1 - pole)}
    noise = max(rms, NOISE_FLOOR)
    approach = float(np.max(np.abs(readings[rows] - 0.5 * (levels[8] + levels[7]))))
    if approach < SIGNAL_OVER_NOISE * noise:
        raise MeasureError(f"the settling at code 16 spans {approach * 1e3:.4f} mV, under {SIGNAL_OVER_NOISE} "
                           f"times the noise of {noise * 1e3:.4f} mV")

    # each remaining cycle gives its level, strobe kick or swap kick
    level_of = {}
    kicks = {}
    for k in range(1, cycles):
        if plain[k]:
            continue
        word = 8 if word8[k] else 7
        start = readings[k]
        if strobe[k] and code[k] == MID_CODE and not swap[k + 1]:
            kicks[("strobe", int(chop[k]))] = (readings[k + 1] - (1 - pole) * levels[word]) / pole - start
        elif swap[k + 1] and not strobe[k] and code[k] == MID_CODE:
            kicks[("chop", int(chop[k + 1]))] = readings[k + 1] - pole * start - (1 - pole) * levels[word]
        elif not strobe[k] and not swap[k + 1]:
            level_of[int(code[k])] = (readings[k + 1] - pole * start) / (1 - pole) - levels[word] + levels[8]
        else:
            raise MeasureError(f"cycle {k} mixes a strobe, a swap or a code change, so no one figure follows from it")
    if 0 not in level_of or TOP_CODE not in level_of:
        raise MeasureError("the schedule shares neither code 0 nor code 31 alone")
    for target in (0, TOP_CODE):
        jump = (1 - pole) * abs(level_of[target] - levels[8])
        if jump < SIGNAL_OVER_NOISE * noise:
            raise MeasureError(f"the share at code {target} moves the output {jump * 1e3:.4f} mV, under "
                               f"{SIGNAL_OVER_NOISE} times the noise of {noise * 1e3:.4f} mV")
    step = (level_of[TOP_CODE] - level_of[0]) / TOP_CODE
    if step <= 0:
        raise MeasureError(f"the level at code 31 lies {step * TOP_CODE * 1e3:.3f} mV from that at code 0, not above it")
    missing = [name for name in (("strobe", 0), ("strobe", 1), ("chop", 1)) if name not in kicks]
    if missing:
        raise MeasureError(f"the schedule gives no {', '.join(f'{kind} {state}' for kind, state in missing)} kick")

    return {"pole": pole, "level16": 0.5 * (levels[8] + levels[7]), "level16_force8": levels[8],
            "level16_force7": levels[7], "level0": level_of[0], "level31": level_of[TOP_CODE], "step": step,
            "kick_strobe_0": float(kicks[("strobe", 0)]), "kick_strobe_1": float(kicks[("strobe", 1)]),
            "kick_chop": float(kicks[("chop", 1)]), "noise": noise, "approach": approach}


# Loop parameters

# Output offset under the 9.5 MHz word less that under the alternating calibration word, in mV,
# on the nominal circuit at each corner: `signoff sim benches/weighting.toml weighting --corner
# CORNER --samples 0` on the present circuit, read by the weighting bench's settling fit (design
# note on the weighting bench's window). The loop's draws do not simulate their own units'
# weighting, so the bench adds the corner's value to the loop's residual. The model's own part
# is below a microvolt, since the 9.5 MHz word's mean weight is 0.0007.
WORD_ERROR_MV = {"tt": -0.0175, "slow": -0.0122, "fast": -0.0234}

MODEL_LATENCY = 1


def word_error(corner):
    if corner not in WORD_ERROR_MV:
        raise MeasureError(f"no calibration word error is recorded for corner {corner!r}")
    return WORD_ERROR_MV[corner]


def model_level(parameters, code, word):
    """Settled differential level of the model's share equations at a trim code and a word"""
    vcm = parameters["vcm"]
    half = 0.5 * parameters["unit_offset"]
    charge = {"p": 0.0, "n": 0.0}
    shared = {"p": 0.0, "n": 0.0}
    for index, (plate_p, plate_n) in enumerate(zip(parameters["unit_p"], parameters["unit_n"])):
        if index + 1 <= word:
            charge["p"] += plate_p * (vcm + half)
            charge["n"] += plate_n * (vcm - half)
            shared["p"] += plate_p
            shared["n"] += plate_n
        else:
            charge["p"] += plate_n * (vcm - half)
            charge["n"] += plate_p * (vcm + half)
            shared["p"] += plate_n
            shared["n"] += plate_p
    for bit, (plate_a, plate_b) in enumerate(zip(parameters["trim_a"], parameters["trim_b"])):
        straight, crossed = ("p", "n") if (code >> bit) & 1 else ("n", "p")
        charge[straight] += plate_a * vcm
        shared[straight] += plate_a
        shared[crossed] += plate_b
    fixed = parameters["fixed_offset"]
    return (charge["p"] / shared["p"] + 0.5 * fixed) - (charge["n"] / shared["n"] - 0.5 * fixed)


def loop_parameters(caps, mixer, comparator, vcm, iterations=6):
    """Model and loop parameters of one draw from its capacitances and its transistor figures.

    The trim plates are scaled so that the model's jumps from code 16 to codes 0 and 31 equal
    the mixer's, the most significant bit by one factor and the others by another, since the
    step at the major carry from code 16 to code 15 sets the result of a search that ends
    there. The output load is set so that the model's pole equals the mixer's, and the fixed
    and unit offsets so that the model's levels at code 16 under words 8 and 7 equal the mixer's.
    Returns (parameters, derived figures).
    """
    from lecsam.model import model_parameters

    fit = {"pole": mixer["pole"], "gains": [(1.0, 0.0), (1.0, 0.0)], "offset": 0.0, "word_offset": 0.0,
           "latency": MODEL_LATENCY}
    target = {"top": mixer["level16_force8"] - mixer["level0"], "low": mixer["level31"] - mixer["level16_force8"]}
    if not (target["top"] > 0 and target["low"] > 0):
        raise MeasureError(f"the mixer's jumps from code 16 to codes 0 and 31 are {-1e3 * target['top']:.3f} and "
                           f"{1e3 * target['low']:.3f} mV, not of the trim's signs")
    top_bit = np.arange(len(caps["trim_a"])) == len(caps["trim_a"]) - 1

    # trim plates and output load; the load follows the trim plates, so both are set in turn
    scale = {"top": 1.0, "low": 1.0}
    for iteration in range(iterations + 1):
        factors = np.where(top_bit, scale["top"], scale["low"])
        scaled = dict(caps, trim_a=factors * caps["trim_a"], trim_b=factors * caps["trim_b"])
        parameters, _ = model_parameters(scaled, fit, 1.0, vcm)
        parameters.update(fixed_offset=0.0, unit_offset=0.0)
        if iteration == iterations:
            break
        middle = model_level(parameters, MID_CODE, 8)
        jumps = {"top": middle - model_level(parameters, 0, 8), "low": model_level(parameters, TOP_CODE, 8) - middle}
        for part in ("top", "low"):
            if not jumps[part] > 0:
                raise MeasureError(f"the model's trim at these capacitances jumps {jumps[part] * 1e3:.4g} mV")
            scale[part] *= target[part] / jumps[part]

    # fixed and unit offsets: the levels are linear in both
    base = {word: model_level(parameters, MID_CODE, word) for word in (8, 7)}
    unit = {word: model_level(dict(parameters, unit_offset=1.0), MID_CODE, word) - base[word] for word in (8, 7)}
    if abs(unit[8] - unit[7]) < 1e-3:
        raise MeasureError("words 8 and 7 weight the unit offset alike, so it cannot be fitted")
    unit_offset = ((mixer["level16_force8"] - base[8]) - (mixer["level16_force7"] - base[7])) / (unit[8] - unit[7])
    fixed_offset = mixer["level16_force8"] - base[8] - unit_offset * unit[8]
    parameters.update(unit_offset=unit_offset, fixed_offset=fixed_offset, sampling_gain=1.0, sampling_phase=0.0,
                      harmonic_sampling_gain=1.0, harmonic_sampling_phase=0.0, input_amplitude=0.0)

    # comparator behind its chopper, and the kicks on the held pair
    for name in ("threshold_0_mv", "threshold_1_mv", "decision_1mv_ns", "decision_tau_ns", "window_ns"):
        parameters[name] = comparator[name]
    parameters["kick_strobe_0_mv"] = 1e3 * mixer["kick_strobe_0"]
    parameters["kick_strobe_1_mv"] = 1e3 * mixer["kick_strobe_1"]
    parameters["kick_chop_mv"] = 1e3 * mixer["kick_chop"]
    parameters["release_mv"] = 1e3 * mixer["level16_force8"]
    return parameters, {"trim_scale_top": scale["top"], "trim_scale_low": scale["low"]}

"""LECSAM model parameters and figures"""

import os
import re
import subprocess

import numpy as np

from lecsam.measure import MeasureError, tone

UNITS = 15
TRIM_BITS = 5
CLOCK_PERIOD = 10e-9

# cap_cmim: 1.5 fF/um2 and 40 aF/um, area term 1.35 to 1.65 fF/um2 at the corners (SG13G2 Process
# Specification Rev. 1.2, section 2.12 MIM Capacitor). That table leaves KCMIM blank, so the
# matching is the kit's own statistical model (cap_cmim in its ngspice capacitor models with
# mismatch): 1 % sigma at 1 um2, falling as 1/sqrt(area)
CMIM_AREA = {"typ": 1.5e-15, "bcs": 0.9 * 1.5e-15, "wcs": 1.1 * 1.5e-15}
CMIM_EDGE = 40e-18
CMIM_MATCHING = 0.01

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """Value of a SPICE number such as 8.16u, 1.3e-6 or 2.5meg"""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise MeasureError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def cmim_capacitance(length_m, width_m, corner_cap):
    if corner_cap not in CMIM_AREA:
        raise MeasureError(f"unknown capacitor corner {corner_cap!r}")
    length_um, width_um = length_m * 1e6, width_m * 1e6
    return CMIM_AREA[corner_cap] * length_um * width_um + CMIM_EDGE * 2 * (length_um + width_um)


def cmim_sigma(length_m, width_m):
    """Relative sigma of one plate: 1 % at 1 um2, falling as 1/sqrt(area)"""
    return CMIM_MATCHING / np.sqrt(length_m * width_m * 1e12)


def _subckt(lines, name):
    inside, body = False, []
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return body
        elif inside:
            body.append(line)
    raise MeasureError(f"the netlist holds no complete subcircuit {name}")


def _joined(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _cmim_plates(body, corner_cap):
    """(node, capacitance, length, width) of every cap_cmim in a subcircuit body"""
    plates = []
    for line in body:
        words = line.split()
        if len(words) < 4 or words[0][0] != "x" or "cap_cmim" not in words:
            continue
        settings = dict(word.split("=", 1) for word in words if "=" in word)
        if "l" not in settings or "w" not in settings:
            raise MeasureError(f"cap_cmim without l and w: {line}")
        length, width = spice_number(settings["l"]), spice_number(settings["w"])
        count = int(spice_number(settings.get("m", "1")))
        capacitance = count * cmim_capacitance(length, width, corner_cap)
        plates.append((words[1], capacitance, length, width))
    return plates


def _transistors(body):
    """(drain, gate, source) of every MOS in a subcircuit body"""
    devices = []
    for line in body:
        words = line.split()
        if len(words) >= 6 and words[0][0] == "x" and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            devices.append((words[1], words[2], words[3]))
    return devices


def _unit_plates(array):
    """Plate node of each (side, unit), found from the switches around it.

    A plate is the node that an NMOS gated by phi1 joins to sp or sn. Its unit is the polarity
    line pb<unit> that gates the NOR driving one of its share switches to outp or outn.
    """
    devices = _transistors(array)
    plates = {}
    for drain, gate, source in devices:
        if gate != "phi1" or not {drain, source} & {"sp", "sn"}:
            continue
        side = "p" if "sp" in (drain, source) else "n"
        plate = source if drain in ("sp", "sn") else drain
        share_gates = {g for d, g, s in devices if plate in (d, s) and {d, s} & {"outp", "outn"}}
        lines = {g for d, g, s in devices if {d, s} & share_gates and re.fullmatch(r"pb\d+", g)}
        if len(lines) != 1:
            raise MeasureError(f"plate {plate} on s{side} reaches {len(lines)} polarity lines, not one")
        unit = int(lines.pop()[2:])
        if (side, unit) in plates or not 1 <= unit <= UNITS:
            raise MeasureError(f"unit {unit} on s{side} is found twice or is out of range")
        plates[(side, unit)] = plate
    if len(plates) != 2 * UNITS:
        raise MeasureError(f"the array shows {len(plates)} unit plates, not {2 * UNITS}")
    return plates


def read_capacitances(path, corner_cap):
    """Unit, output pair and trim capacitances a side from the cells of a sign-off run.

    A unit plate's capacitance is its cap_cmim plus every extracted capacitor on its node.
    """
    try:
        with open(path, encoding="utf-8") as handle:
            lines = _joined(handle.read())
    except OSError as error:
        raise MeasureError(f"cannot read netlist {path}: {error}") from error
    array = _subckt(lines, "lecsam_array")
    trim = _subckt(lines, "lecsam_trim")

    # plates and wiring of the array
    plates = _cmim_plates(array, corner_cap)
    node_total = {}
    for node, capacitance, _, _ in plates:
        node_total[node] = node_total.get(node, 0.0) + capacitance
    wiring = {}
    for line in array:
        words = line.split()
        if words[0].startswith("c") and len(words) >= 4:
            value = spice_number(words[3])
            for node in words[1:3]:
                wiring[node] = wiring.get(node, 0.0) + value

    # unit plates by their switches, since a layout fault leaves the plates without names
    units = {"p": np.zeros(UNITS), "n": np.zeros(UNITS)}
    for (side, unit), node in _unit_plates(array).items():
        units[side][unit - 1] = node_total.get(node, 0.0) + wiring.get(node, 0.0)

    # output pair: drawn plates only, since the rest of the node is fitted to the pole
    pair = {side: sum(c for node, c, _, _ in plates if node == f"out{side}") for side in "pn"}
    pair_plates = [(length, width) for node, _, length, width in plates if node == "outp"]
    if not pair_plates or pair["p"] <= 0 or pair["n"] <= 0:
        raise MeasureError("the array has no output pair plates on outp and outn")

    # trim bits: plates a<bit> and b<bit>
    trim_plates = _cmim_plates(trim, corner_cap)
    trim_a, trim_b = np.zeros(TRIM_BITS), np.zeros(TRIM_BITS)
    for node, capacitance, _, _ in trim_plates:
        match = re.fullmatch(r"([ab])([0-4])", node)
        if match:
            (trim_a if match.group(1) == "a" else trim_b)[int(match.group(2))] += capacitance
    if np.any(trim_a <= 0) or np.any(trim_b <= 0):
        raise MeasureError("the trim DAC has a bit without plates")

    unit_plate = [(length, width) for node, _, length, width in plates if node == "xu1_cp"]
    unit_sigma = cmim_sigma(*unit_plate[0]) if unit_plate else cmim_sigma(8.16e-6, 8.16e-6)
    pair_sigma = cmim_sigma(*pair_plates[0]) / np.sqrt(len(pair_plates))
    return {"unit_p": units["p"], "unit_n": units["n"], "pair_p": pair["p"], "pair_n": pair["n"],
            "trim_a": trim_a, "trim_b": trim_b, "unit_sigma": unit_sigma, "pair_sigma": pair_sigma}


def word_weights(unit_p, unit_n):
    """Weight of each word 0 to 15: units 1 to word straight, the rest crossed"""
    units = 0.5 * (np.asarray(unit_p, dtype=float) + np.asarray(unit_n, dtype=float))
    return np.array([(units[:word].sum() - units[word:].sum()) / units.sum() for word in range(UNITS + 1)])


def fit_block(outputs, words, frequencies, first, weights=None, latencies=(0, 1, 2, 3)):
    """Pole, complex gain at each input frequency and word latency from a short run.

    outputs[k] is the held differential output read in phase 1 of cycle k, words[k] the word
    launched in cycle k, and weights[word] its weight (by default (2 word - 15) / 15). The fit is
        v[k] = a v[k-1] + w[k-1-L] (sum of p cos + q sin at each frequency at (k-1) T) + c + d w[k-1-L]
    for every candidate latency L; the one of least residual wins, and it must stand out.
    Returns a dict with pole, gains (amplitude and phase against a sine of the same frequency),
    offset c, word offset d, latency and the relative residual.
    """
    outputs = np.asarray(outputs, dtype=float)
    words = np.asarray(words, dtype=int)
    weights = (2 * np.arange(UNITS + 1) - 15) / 15 if weights is None else np.asarray(weights, dtype=float)
    if outputs.size != words.size:
        raise MeasureError("outputs and words differ in length")
    fits = []
    for latency in latencies:
        rows = np.arange(max(first, latency + 2), outputs.size)
        if rows.size < 4 * (2 + 2 * len(frequencies)):
            raise MeasureError(f"{rows.size} cycles are too few for the fit")
        acting = weights[words[rows - 1 - latency]]
        instants = (rows - 1) * CLOCK_PERIOD
        columns = [outputs[rows - 1]]
        for frequency in frequencies:
            columns += [acting * np.cos(2 * np.pi * frequency * instants),
                        acting * np.sin(2 * np.pi * frequency * instants)]
        columns += [np.ones(rows.size), acting]
        matrix = np.column_stack(columns)
        solution, *_ = np.linalg.lstsq(matrix, outputs[rows], rcond=None)
        residual = outputs[rows] - matrix @ solution
        fits.append((float(np.sqrt(np.mean(residual ** 2))), latency, solution, rows))
    fits.sort(key=lambda fit: fit[0])
    best, second = fits[0], fits[1]
    scale = float(np.std(outputs[best[3]]))
    if scale <= 0 or best[0] > 0.02 * scale:
        raise MeasureError(f"the fit leaves {best[0]:.3g} V rms against a signal of {scale:.3g} V rms")
    if best[0] > 0.3 * second[0]:
        raise MeasureError(f"latency {best[1]} fits barely better than latency {second[1]}")
    solution = best[2]
    gains = []
    for index in range(len(frequencies)):
        in_phase, quadrature = solution[1 + 2 * index], solution[2 + 2 * index]
        gains.append((float(np.hypot(in_phase, quadrature)), float(np.arctan2(in_phase, quadrature))))
    pole = float(solution[0])
    if not 0 < pole < 1:
        raise MeasureError(f"fitted pole {pole:.4g} lies outside 0 to 1")
    return {"pole": pole, "gains": gains, "offset": float(solution[-2]), "word_offset": float(solution[-1]),
            "latency": best[1], "residual": best[0] / scale}


def tone_amplitudes(records, periods=1):
    """Amplitude of the tone with `periods` periods in each record (last axis)"""
    records = np.asarray(records, dtype=float)
    flat = records.reshape(-1, records.shape[-1])
    amplitudes = np.array([tone(record, periods)[0] for record in flat])
    return amplitudes.reshape(records.shape[:-1])


def worst_rejection(wanted, unwanted):
    """Rejection in dB at every phase, and the worst (least) one and its phase index for each draw.

    wanted and unwanted are arrays of tone amplitudes [draw, phase].
    """
    wanted, unwanted = np.asarray(wanted, dtype=float), np.asarray(unwanted, dtype=float)
    if wanted.shape != unwanted.shape or wanted.ndim != 2 or wanted.size == 0:
        raise MeasureError("rejection needs two equal tables of draws by phases")
    if np.any(wanted <= 0) or np.any(unwanted <= 0) or not np.all(np.isfinite(wanted * unwanted)):
        raise MeasureError("a tone amplitude is zero, negative or not a number")
    rejection = 20 * np.log10(wanted / unwanted)
    worst_phase = np.argmin(rejection, axis=1)
    return rejection, rejection[np.arange(rejection.shape[0]), worst_phase], worst_phase


def low_percentile(values, percent):
    """The percentile that no interpolation can raise: the value of rank floor(p/100 (n-1))"""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("percentile of an empty or non-finite set")
    ordered = np.sort(values)
    return float(ordered[int(np.floor(percent / 100 * (values.size - 1)))])


def model_parameters(caps, fit, tone_peak, vcm, trim_code=16):
    """Model parameters from the capacitances and the block fit.

    The pole fixes the output node: the drawn pair plus a load, or, where the drawn pair alone
    already gives more than the pole, the same added capacitance on every unit plate, as the
    junctions of its switches would give.
    The sampling gain is the fitted tone gain over that of ideal sampling onto these plates,
    for a tone of differential peak tone_peak.
    """
    pole = fit["pole"]
    trim = caps["trim_a"].sum()
    shared = {side: caps[f"unit_{side}"].sum() + trim for side in "pn"}
    load = {side: pole / (1 - pole) * shared[side] - caps[f"pair_{side}"] for side in "pn"}
    unit_extra = 0.0
    if min(load.values()) < 0:
        pair = 0.5 * (caps["pair_p"] + caps["pair_n"])
        units = 0.5 * (caps["unit_p"].sum() + caps["unit_n"].sum())
        unit_extra = ((1 - pole) / pole * pair - trim - units) / UNITS
        load = {"p": 0.0, "n": 0.0}
    unit_p, unit_n = caps["unit_p"] + unit_extra, caps["unit_n"] + unit_extra
    units = 0.5 * (unit_p.sum() + unit_n.sum())
    share_ratio = units / (units + trim)
    ideal = (1 - pole) * share_ratio * tone_peak
    gains = [(amplitude / ideal, phase) for amplitude, phase in fit["gains"]]
    unit_offset = fit["word_offset"] / ((1 - pole) * share_ratio)

    # trim level of the code, so that the fitted offset splits into trim and switch charge
    signs = np.array([1.0 if (trim_code >> bit) & 1 else -1.0 for bit in range(TRIM_BITS)])
    trim_level = float(np.sum(signs * caps["trim_a"]) * vcm / (units + trim))
    fixed_offset = fit["offset"] / (1 - pole) - trim_level

    return {
        "vcm": vcm, "latency": fit["latency"], "trim_code": trim_code, "share_residue": 0.0,
        "unit_p": unit_p, "unit_n": unit_n, "pair_p": caps["pair_p"], "pair_n": caps["pair_n"],
        "load_p": load["p"], "load_n": load["n"], "trim_a": caps["trim_a"], "trim_b": caps["trim_b"],
        "unit_offset": unit_offset, "fixed_offset": fixed_offset, "comparator_offset": 0.0,
        "sampling_gain": gains[0][0], "sampling_phase": gains[0][1],
        "harmonic_sampling_gain": gains[1][0], "harmonic_sampling_phase": gains[1][1],
    }, {"unit_extra": unit_extra, "trim_level": trim_level}


# Model runs

def run_model(binary, parameters, folder, name):
    """Run the model binary on a parameter file written from parameters, and read its record"""
    path = os.path.join(folder, f"{name}.par")
    write_parameters(parameters, path)
    output = os.path.join(folder, f"{name}.txt")
    result = subprocess.run([binary, f"+parameters={path}", f"+output={output}"], cwd=folder,
                            capture_output=True, text=True, check=False)
    if result.returncode != 0:
        raise MeasureError(f"the model stopped on {name}: {result.stdout[-400:]} {result.stderr[-400:]}")
    values = np.fromfile(output, sep=" ")
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError(f"the model wrote no usable record to {output}")
    return values


# Calibration loop

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LOOP_SOURCES = ["rtl/lecsam_cal.sv", "model/lecsam_model.sv", "rtl/tb/lecsam_cal_loop_tb.sv"]
LOOP_FIGURES = {"cycles": int, "code1": int, "code2": int, "final_code": int, "residual_mv": float,
                "level16_mv": float, "failures": int}
LOOP_WAIT = 400


def write_parameters(parameters, path):
    """Write parameters as "name value" lines, lists one value a line (units from 1, trim bits from 0)"""
    with open(path, "w", encoding="utf-8") as handle:
        for key, value in parameters.items():
            if isinstance(value, (list, np.ndarray)):
                for index, item in enumerate(value):
                    handle.write(f"{key}{index + (1 if key.startswith('unit') else 0)} {item:.12g}\n")
            elif isinstance(value, str):
                handle.write(f"{key} {value}\n")
            else:
                handle.write(f"{key} {value:.12g}\n")


def read_figures(text, kinds):
    """Figures printed as "name = number", each exactly once, converted by kinds[name]"""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in kinds:
            continue
        name, number = match.groups()
        if name in figures:
            raise MeasureError(f"{name} is printed twice")
        try:
            figures[name] = kinds[name](number)
        except ValueError as error:
            raise MeasureError(f"{name} = {number} is not a number of its kind") from error
        if not np.isfinite(figures[name]):
            raise MeasureError(f"{name} = {number} is not finite")
    missing = sorted(set(kinds) - set(figures))
    if missing:
        raise MeasureError(f"no figure {', '.join(missing)}")
    return figures


def run_cal_loop(parameters, folder, name):
    """One calibration of the engine's RTL around the model, in Icarus.

    Writes the parameters to folder/name.par and returns the figures of the loop testbench:
    cycles, code1, code2, final_code, residual_mv, level16_mv and failures. The testbench is
    compiled once into folder.
    """
    os.makedirs(folder, exist_ok=True)
    binary = os.path.join(folder, "lecsam_cal_loop.vvp")
    if not os.path.exists(binary):
        result = subprocess.run(["iverilog", "-g2012", "-s", "lecsam_cal_loop_tb", "-o", binary]
                                + [os.path.join(ROOT, source) for source in LOOP_SOURCES],
                                capture_output=True, text=True, check=False)
        if result.returncode != 0:
            raise MeasureError(f"the loop testbench did not compile: {result.stdout[-400:]} {result.stderr[-400:]}")
    path = os.path.join(folder, f"{name}.par")
    output = os.path.join(folder, f"{name}.loop")
    write_parameters(parameters, path)
    if os.path.exists(output):
        os.remove(output)
    result = subprocess.run(["vvp", "-n", binary, f"+calibrate={path}", f"+output={output}"], cwd=folder,
                            capture_output=True, text=True, check=False)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in log.upper() or not os.path.exists(output):
        raise MeasureError(f"the loop stopped on {name}: {log[-400:]}")
    with open(output, encoding="utf-8") as handle:
        figures = read_figures(handle.read(), LOOP_FIGURES)
    if figures["cycles"] > LOOP_WAIT:
        raise MeasureError(f"ready rose after {figures['cycles']} cycles")
    return figures

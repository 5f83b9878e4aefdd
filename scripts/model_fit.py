#!/usr/bin/env python3
"""Real-number model parameters"""

import math

import numpy as np

import waveform

# Parameter file of model/cocpam.sv, one row per name (k runs over the array's indices)
PARAMETERS = (
    ("level_offset", "V", "output at zero linear amplitude"),
    ("level_even", "1/V", "second-order term of the output against the linear amplitude x"),
    ("level_cubic", "1/V^2", "compression of the outer levels, the third-order term taken from x"),
    ("msb_fixed", "V", "MSB amplitude of the 24 fixed tail units, half the MSB step before compression"),
    ("msb_segment[k]", "V", "MSB amplitude added by the tail segment of code bit k, k = 0 to 3"),
    ("lsb_fixed", "V", "LSB amplitude of the 24 fixed tail units"),
    ("lsb_segment[k]", "V", "LSB amplitude added by the tail segment of code bit k, k = 0 to 3"),
    ("msb_gain", "V/V", "MSB low-frequency small-signal gain, vd over the differential source voltage"),
    ("msb_natural_hz", "Hz", "natural frequency of the MSB second-order response"),
    ("msb_damping", "1", "damping ratio of the MSB second-order response"),
    ("msb_delay_s", "s", "MSB delay besides that of its second-order response"),
    ("lsb_gain", "V/V", "LSB low-frequency small-signal gain"),
    ("lsb_natural_hz", "Hz", "natural frequency of the LSB second-order response"),
    ("lsb_damping", "1", "damping ratio of the LSB second-order response"),
    ("lsb_delay_s", "s", "LSB delay besides that of its second-order response"),
    ("pd_level", "V", "output in power-down"),
    ("wake_step_s", "s", "time between the points of the wake form"),
    ("wake_form[k]", "1", "fraction of the active output k wake steps after the pd release, k = 0 to 255"),
    ("wake_time_s", "s", "time from the pd release until the output stays within 5% of its final value"),
    ("fall_delay_s", "s", "time from the pd assertion until the output starts to fall"),
    ("fall_tau_s", "s", "time constant of the fall to the power-down value"),
    ("supply_base", "A", "active supply current at zero output amplitude, the load's terminations included"),
    ("supply_slope", "A/V", "supply current per volt of MSB plus LSB amplitude"),
    ("supply_pd", "A", "supply current in power-down, the load's terminations included"),
)
ARRAY_SIZES = {"msb_segment": 4, "lsb_segment": 4, "wake_form": 256}

CODE_BITS = 4
NOMINAL_CODE = 8
MSB_SWEEP = (0, 1, 2, 4, 8, 15)
LSB_SWEEP = (0, 1, 2, 4, 15)
CORNER_PAIRS = ((0, 0), (15, 15), (0, 15), (15, 0), (4, 4), (12, 12))
SUPPLY_PAIRS = ((0, 0), (8, 8), (15, 15))
LEVEL_ITERATIONS = 50
LEVEL_TOLERANCE = 1e-12
OVERDRIVE = 1.5

GAIN_FREQUENCY = 1e9
FIT_DROP_DB = -6.0
DELAY_BAND = (1e9, 16e9)
MIN_FIT_POINTS = 10
NATURAL_SPAN = (0.1, 3.0)
DAMPING_SPAN = (0.05, 2.0)
GRID_POINTS = 121
GRID_ROUNDS = 6
MAX_PHASE_STEP = np.pi / 2

PD_EDGE = 50e-12
WAKE_BAND = 0.05
FINAL_WINDOW = 1e-9
PD_WINDOW = 0.5e-9
SMALLEST_SWING = 1e-3
DRIFT = 0.01
FALL_HIGH = 0.8
FALL_LOW = 0.2

LEVEL_ORDER = (["level_offset", "level_even", "level_cubic", "msb_fixed"]
               + [f"msb_segment[{bit}]" for bit in range(CODE_BITS)] + ["lsb_fixed"]
               + [f"lsb_segment[{bit}]" for bit in range(CODE_BITS)])


def names():
    """Return every name of the parameter file in order, arrays expanded."""
    expanded = []
    for name, _, _ in PARAMETERS:
        if name.endswith("[k]"):
            base = name[:-3]
            expanded += [f"{base}[{index}]" for index in range(ARRAY_SIZES[base])]
        else:
            expanded.append(name)
    return expanded


class Parameters(dict):
    """Parameter values by name, with comment lines for the file's header."""

    def __init__(self, values=(), comments=()):
        super().__init__(values)
        self.comments = list(comments)


def level_requests():
    """Return the (msb_code, lsb_code, msb_bit, lsb_bit) points of the DC sweep."""
    pairs = [(code, NOMINAL_CODE) for code in MSB_SWEEP]
    pairs += [(NOMINAL_CODE, code) for code in LSB_SWEEP]
    pairs += list(CORNER_PAIRS)
    return [(msb_code, lsb_code, msb_bit, lsb_bit)
            for msb_code, lsb_code in pairs for msb_bit in (0, 1) for lsb_bit in (0, 1)]


def code_columns(code):
    return [1.0] + [float(code >> bit & 1) for bit in range(CODE_BITS)]


def number(value, what):
    """Return value as a finite float, or raise ValueError naming what it is."""
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(result):
        raise ValueError(f"{what} is not finite: {result}")
    return result


def field(measurements, key):
    if not isinstance(measurements, dict):
        raise ValueError("measurements must be a dict")
    if key not in measurements:
        raise ValueError(f"measurements have no {key!r}")
    return measurements[key]


# Static levels

def amplitudes(vector, code_pairs):
    """Return the MSB and LSB amplitudes of level vector at each code pair."""
    msb = np.array([np.dot(code_columns(msb_code), vector[3:8]) for msb_code, _ in code_pairs])
    lsb = np.array([np.dot(code_columns(lsb_code), vector[8:13]) for _, lsb_code in code_pairs])
    return msb, lsb


def level_model(vector, design):
    """Return the levels of design rows and their Jacobian against vector."""
    offset, even, cubic = vector[:3]
    msb_sign, lsb_sign, msb_bits, lsb_bits = design
    linear = msb_sign * (msb_bits @ vector[3:8]) + lsb_sign * (lsb_bits @ vector[8:13])
    levels = offset + linear + even * linear ** 2 - cubic * linear ** 3
    slope = 1 + 2 * even * linear - 3 * cubic * linear ** 2
    jacobian = np.column_stack([np.ones_like(linear), linear ** 2, -linear ** 3,
                                (slope * msb_sign)[:, None] * msb_bits,
                                (slope * lsb_sign)[:, None] * lsb_bits])
    return levels, jacobian


def fit_levels(levels):
    """Fit offset, even term, compression and both DACs' amplitudes to the static levels."""
    if not isinstance(levels, dict):
        raise ValueError("levels must be a dict of (msb_code, lsb_code, msb_bit, lsb_bit): vd")
    requests = level_requests()
    missing = [request for request in requests if request not in levels]
    if missing:
        raise ValueError(f"levels lack {len(missing)} requested points, the first {missing[0]}")
    measured = np.array([number(levels[request], f"level {request}") for request in requests])

    # Set up one design row per request
    msb_sign = np.array([2.0 * request[2] - 1 for request in requests])
    lsb_sign = np.array([2.0 * request[3] - 1 for request in requests])
    msb_bits = np.array([code_columns(request[0]) for request in requests])
    lsb_bits = np.array([code_columns(request[1]) for request in requests])
    design = (msb_sign, lsb_sign, msb_bits, lsb_bits)

    # Start from the linear solution, then refine the compression by Gauss-Newton
    linear = np.column_stack([np.ones_like(msb_sign), msb_sign[:, None] * msb_bits, lsb_sign[:, None] * lsb_bits])
    start, *_ = np.linalg.lstsq(linear, measured, rcond=None)
    vector = np.concatenate([start[:1], [0.0, 0.0], start[1:]])
    for _ in range(LEVEL_ITERATIONS):
        model, jacobian = level_model(vector, design)
        if np.linalg.matrix_rank(jacobian) < jacobian.shape[1]:
            raise ValueError("the levels do not separate offset, compression and every DAC segment")
        step, *_ = np.linalg.lstsq(jacobian, measured - model, rcond=None)
        vector = vector + step
        if np.max(np.abs(step)) < LEVEL_TOLERANCE:
            break
    model, _ = level_model(vector, design)
    residual = measured - model

    # Refuse inverted paths and a compression that folds the levels back
    pairs = [(code, code) for code in range(16)]
    msb, lsb = amplitudes(vector, pairs)
    if np.any(msb <= 0) or np.any(lsb <= 0):
        path = "MSB" if np.any(msb <= 0) else "LSB"
        raise ValueError(f"the {path} amplitude is not positive at every code, so its levels are inverted")
    widest = OVERDRIVE * np.max(msb + lsb)
    if 1 + 2 * vector[1] * widest - 3 * vector[2] * widest ** 2 <= 0 or \
            1 - 2 * vector[1] * widest - 3 * vector[2] * widest ** 2 <= 0:
        raise ValueError(f"the fitted compression folds the output back within {widest * 1e3:.1f} mV")

    result = dict(zip(LEVEL_ORDER, (float(value) for value in vector)))
    rms = float(np.sqrt(np.mean(residual ** 2)))
    worst = float(np.max(np.abs(residual)))
    waveform.progress("model_fit", f"{len(requests)} levels fitted, rms error {rms * 1e3:.3f} mV,"
                                   f" largest {worst * 1e3:.3f} mV")
    return result, rms, worst


def path_amplitude(params, path, code):
    return params[f"{path}_fixed"] + sum(params[f"{path}_segment[{bit}]"] for bit in range(CODE_BITS)
                                         if code >> bit & 1)


def static_level(params, msb_code, lsb_code, msb_bit, lsb_bit):
    """Return the settled output that the parameters give for one code pair and input state."""
    linear = ((2 * msb_bit - 1) * path_amplitude(params, "msb", msb_code)
              + (2 * lsb_bit - 1) * path_amplitude(params, "lsb", lsb_code))
    return (params["level_offset"] + linear + params["level_even"] * linear ** 2
            - params["level_cubic"] * linear ** 3)


# Path responses

def second_order_magnitude_db(frequency, natural, damping):
    ratio = frequency / natural
    return -10 * np.log10((1 - ratio ** 2) ** 2 + (2 * damping * ratio) ** 2)


def second_order_delay(frequency, natural, damping):
    """Return the group delay of wn^2 / (s^2 + 2 z wn s + wn^2)."""
    ratio = frequency / natural
    return (damping / (np.pi * natural)) * (1 + ratio ** 2) / ((1 - ratio ** 2) ** 2 + (2 * damping * ratio) ** 2)


def response_arrays(name, data):
    if not isinstance(data, (tuple, list)) or len(data) != 2:
        raise ValueError(f"{name} must be (frequency, complex response)")
    try:
        frequency = np.asarray(data[0], dtype=float)
        response = np.asarray(data[1], dtype=complex)
    except (TypeError, ValueError):
        raise ValueError(f"{name} holds values that are not numbers") from None
    if frequency.ndim != 1 or response.shape != frequency.shape:
        raise ValueError(f"{name}: frequency and response must be 1-D arrays of one length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise ValueError(f"{name} holds a value that is not finite")
    if frequency.size < MIN_FIT_POINTS or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{name}: frequency must be positive and rising over at least {MIN_FIT_POINTS} points")
    if frequency[0] > DELAY_BAND[0] or frequency[-1] < DELAY_BAND[1]:
        raise ValueError(f"{name} does not cover {DELAY_BAND[0] / 1e9:g} to {DELAY_BAND[1] / 1e9:g} GHz")
    return frequency, response


def grid_fit(frequency, target_db, natural_span, damping_span):
    """Return the natural frequency and damping whose magnitude, relative to 1 GHz, fits target_db best.

    The search is a log grid of natural frequency against a linear grid of damping,
    narrowed about the best point a fixed number of times.
    """
    natural_low, natural_high = natural_span
    damping_low, damping_high = damping_span
    for _ in range(GRID_ROUNDS):
        naturals = np.geomspace(natural_low, natural_high, GRID_POINTS)
        dampings = np.linspace(damping_low, damping_high, GRID_POINTS)
        ratio = frequency[None, None, :] / naturals[:, None, None]
        model = -10 * np.log10((1 - ratio ** 2) ** 2 + (2 * dampings[None, :, None] * ratio) ** 2)
        reference = GAIN_FREQUENCY / naturals[:, None, None]
        model += 10 * np.log10((1 - reference ** 2) ** 2 + (2 * dampings[None, :, None] * reference) ** 2)
        cost = np.sum((model - target_db) ** 2, axis=2)
        row, column = np.unravel_index(np.argmin(cost), cost.shape)
        natural, damping = naturals[row], dampings[column]

        # Narrow both grids to four grid steps about the best point
        natural_ratio = (natural_high / natural_low) ** (4 / (GRID_POINTS - 1))
        damping_step = 4 * (damping_high - damping_low) / (GRID_POINTS - 1)
        natural_low, natural_high = natural / natural_ratio, natural * natural_ratio
        damping_low = max(damping - damping_step, DAMPING_SPAN[0] / 2)
        damping_high = damping + damping_step
    return float(natural), float(damping)


def fit_path(name, data):
    """Fit gain, natural frequency, damping and delay of one path to its AC response."""
    frequency, response = response_arrays(name, data)
    log_frequency = np.log10(frequency)
    gain = float(np.interp(np.log10(GAIN_FREQUENCY), log_frequency, np.abs(response)))
    if gain <= 0:
        raise ValueError(f"{name} has no gain at {GAIN_FREQUENCY / 1e9:g} GHz")
    low = int(np.searchsorted(frequency, GAIN_FREQUENCY))
    if response[low].real <= 0:
        raise ValueError(f"{name} is inverted: its response at {frequency[low] / 1e9:g} GHz has a negative real part")

    # Fit the magnitude from 1 GHz down to 6 dB below the gain, where one pair of poles can follow the lines
    relative_db = 20 * np.log10(np.maximum(np.abs(response), 1e-300) / gain)
    below = np.nonzero(relative_db[low:] < FIT_DROP_DB)[0]
    if below.size == 0:
        raise ValueError(f"{name} never falls {-FIT_DROP_DB:g} dB inside the sweep")
    stop = low + int(below[0])
    if stop - low < MIN_FIT_POINTS:
        raise ValueError(f"{name} has fewer than {MIN_FIT_POINTS} points between 1 GHz and its 6 dB drop")
    band = slice(low, stop + 1)
    span = (NATURAL_SPAN[0] * frequency[stop], NATURAL_SPAN[1] * frequency[stop])
    natural, damping = grid_fit(frequency[band], relative_db[band], span, DAMPING_SPAN)
    gain = gain / 10 ** (second_order_magnitude_db(GAIN_FREQUENCY, natural, damping) / 20)
    if not (span[0] * 1.01 < natural < span[1] / 1.01 and DAMPING_SPAN[0] < damping < DAMPING_SPAN[1]):
        raise ValueError(f"{name} fits no second-order response inside the search range")

    # Take the delay from the group delay left over in the band of the group delay row
    phase = np.unwrap(np.angle(response))
    checked = int(np.searchsorted(frequency, DELAY_BAND[1])) + 1
    if np.max(np.abs(np.diff(phase[:checked + 1]))) > MAX_PHASE_STEP:
        raise ValueError(f"{name}: phase moves more than 90 degrees between points")
    delay = -np.gradient(phase, 2 * np.pi * frequency)
    points = np.geomspace(DELAY_BAND[0], DELAY_BAND[1], 41)
    excess = np.interp(np.log10(points), log_frequency, delay) - second_order_delay(points, natural, damping)
    path_delay = float(np.mean(excess))
    if path_delay < 0:
        raise ValueError(f"{name} leaves a negative delay of {path_delay * 1e12:.2f} ps")

    waveform.progress("model_fit", f"{name}: gain {gain:.4f}, {natural / 1e9:.2f} GHz, damping {damping:.3f},"
                                   f" delay {path_delay * 1e12:.2f} ps")
    prefix = name.split("_")[1]
    return {f"{prefix}_gain": gain, f"{prefix}_natural_hz": natural,
            f"{prefix}_damping": damping, f"{prefix}_delay_s": path_delay}


# Power-down and wake-up

def wake_arrays(data):
    if not isinstance(data, (tuple, list)) or len(data) != 4:
        raise ValueError("wake must be (time, vd, release_s, assert_s)")
    try:
        time = np.asarray(data[0], dtype=float)
        vd = np.asarray(data[1], dtype=float)
    except (TypeError, ValueError):
        raise ValueError("wake holds values that are not numbers") from None
    release = number(data[2], "wake release_s")
    assertion = number(data[3], "wake assert_s")
    if time.ndim != 1 or vd.shape != time.shape or time.size < 10:
        raise ValueError("wake: time and vd must be 1-D arrays of one length, at least 10 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vd))):
        raise ValueError("wake holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("wake: time must rise")
    if not time[0] + PD_WINDOW <= release < assertion - 2 * FINAL_WINDOW or assertion >= time[-1]:
        raise ValueError(f"wake: release {release:g} s and assertion {assertion:g} s do not fit the run")
    return time, vd, release, assertion


def crossing(time, fraction, level, start):
    """Return the first time after start where fraction falls through level, or None."""
    index = np.nonzero((time > start) & (fraction < level))[0]
    if index.size == 0:
        return None
    i = int(index[0])
    if time[i - 1] <= start:
        return float(time[i])
    share = (level - fraction[i - 1]) / (fraction[i] - fraction[i - 1])
    return float(time[i - 1] + share * (time[i] - time[i - 1]))


def fit_wake(data):
    """Fit the power-down value, the wake form and the fall after the pd assertion."""
    time, vd, release, assertion = wake_arrays(data)
    origin = release + PD_EDGE / 2

    # Read the power-down and final values
    pd_grid = np.linspace(release - PD_WINDOW, release, 201)
    pd_level = float(np.mean(np.interp(pd_grid, time, vd)))
    final_grid = np.linspace(assertion - FINAL_WINDOW, assertion, 201)
    final = float(np.mean(np.interp(final_grid, time, vd)))
    if abs(final - pd_level) < SMALLEST_SWING:
        raise ValueError(f"wake: the output moves {abs(final - pd_level) * 1e3:.3f} mV, so it never wakes")

    # Refuse an output still moving in the final window
    tenth = FINAL_WINDOW / 10
    early = np.mean(np.interp(np.linspace(assertion - FINAL_WINDOW, assertion - FINAL_WINDOW + tenth, 21), time, vd))
    late = np.mean(np.interp(np.linspace(assertion - tenth, assertion, 21), time, vd))
    if abs(late - early) > DRIFT * abs(final - pd_level):
        raise ValueError("wake: the output is still outside its final value, moving in the last 1 ns before the assertion")

    # Sample the form of the settling up to the final window
    count = ARRAY_SIZES["wake_form"]
    step = (assertion - FINAL_WINDOW - origin) / (count - 1)
    grid = origin + step * np.arange(count)
    form = (np.interp(grid, time, vd) - pd_level) / (final - pd_level)

    # Find when the output last leaves the 5% band
    awake = (time >= origin) & (time <= assertion)
    fraction = (vd[awake] - pd_level) / (final - pd_level)
    outside = np.nonzero(np.abs(fraction - 1) > WAKE_BAND)[0]
    if outside.size == 0:
        raise ValueError("wake: the output is already within 5% of its final value at the release")
    i = int(outside[-1])
    if i + 1 >= fraction.size or time[awake][i] > assertion - FINAL_WINDOW:
        raise ValueError("wake: the output is still outside 5% of its final value before the assertion")
    edge = 1 + np.sign(fraction[i] - 1) * WAKE_BAND
    share = (edge - fraction[i]) / (fraction[i + 1] - fraction[i])
    settled = time[awake][i] + share * (time[awake][i + 1] - time[awake][i])
    wake_time = float(settled - origin)

    # Fit a delay and an exponential to the fall after the assertion
    falling = (vd - pd_level) / (final - pd_level)
    start = assertion + PD_EDGE / 2
    high = crossing(time, falling, FALL_HIGH, start)
    low = crossing(time, falling, FALL_LOW, start)
    if high is None or low is None or low <= high:
        raise ValueError("wake: the output does not fall to 20% of its swing after the pd assertion")
    tau = (low - high) / math.log(FALL_HIGH / FALL_LOW)
    fall_delay = max(0.0, high - start - tau * math.log(1 / FALL_HIGH))

    waveform.progress("model_fit", f"wake: {wake_time * 1e9:.3f} ns to 5%, fall after {fall_delay * 1e9:.3f} ns"
                                   f" with {tau * 1e9:.3f} ns")
    result = {"pd_level": pd_level, "wake_step_s": float(step), "wake_time_s": wake_time,
              "fall_delay_s": float(fall_delay), "fall_tau_s": float(tau)}
    result.update({f"wake_form[{index}]": float(value) for index, value in enumerate(form)})
    return result


# Supply current

def fit_supply(supply, params):
    if not isinstance(supply, dict) or "active" not in supply or "pd" not in supply:
        raise ValueError("supply must be a dict with 'active' and 'pd'")
    active = supply["active"]
    if not isinstance(active, dict):
        raise ValueError("supply 'active' must be a dict of (msb_code, lsb_code): amps")
    missing = [pair for pair in SUPPLY_PAIRS if pair not in active]
    if missing:
        raise ValueError(f"supply 'active' lacks code pair {missing[0]}")
    currents = np.array([number(active[pair], f"supply at {pair}") for pair in SUPPLY_PAIRS])
    pd_current = number(supply["pd"], "supply in power-down")
    if np.any(currents <= 0) or pd_current < 0:
        raise ValueError("supply currents must be drawn from vcc, so positive")

    # Fit the active current against the sum of both amplitudes
    msb, lsb = amplitudes(np.array([params[name] for name in LEVEL_ORDER]), SUPPLY_PAIRS)
    columns = np.column_stack([np.ones(len(SUPPLY_PAIRS)), msb + lsb])
    (base, slope), *_ = np.linalg.lstsq(columns, currents, rcond=None)
    if slope <= 0:
        raise ValueError("the supply current does not rise with the tail codes")
    if pd_current >= currents.min():
        raise ValueError("the power-down current is not below the active current")
    waveform.progress("model_fit", f"supply: {currents[1] * 1e3:.3f} mA at codes 8 and 8,"
                                   f" {pd_current * 1e6:.3f} uA in power-down")
    return {"supply_base": float(base), "supply_slope": float(slope), "supply_pd": pd_current}



def fit(measurements):
    """Return the model's Parameters from the transistor runs of one corner."""
    levels, rms, worst = fit_levels(field(measurements, "levels"))
    params = Parameters(levels)
    params.update(fit_path("ac_msb", field(measurements, "ac_msb")))
    params.update(fit_path("ac_lsb", field(measurements, "ac_lsb")))
    params.update(fit_wake(field(measurements, "wake")))
    params.update(fit_supply(field(measurements, "supply"), params))

    corner = field(measurements, "corner")
    if not isinstance(corner, str) or not corner.strip() or any(character.isspace() for character in corner):
        raise ValueError(f"corner must be one word, not {corner!r}")
    vdd = number(field(measurements, "vdd"), "vdd")
    temp = number(field(measurements, "temp"), "temp")
    params.comments = [f"corner {corner}, vdd {vdd:g} V, {temp:g} C",
                       f"static levels fitted with rms error {rms * 1e3:.3f} mV, largest {worst * 1e3:.3f} mV"]
    return Parameters({name: params[name] for name in names()}, params.comments)


def write_params(params, path):
    """Write one name and value a line, after the comment lines that params may carry."""
    wanted = names()
    missing = [name for name in wanted if name not in params]
    if missing:
        raise ValueError(f"parameters lack {missing[0]}")
    lines = ["# cocpam real-number model parameters, from transistor runs of the whole driver"]
    lines += [f"# {comment}" for comment in getattr(params, "comments", ())]
    lines += [f"{name} {number(params[name], name):.12g}" for name in wanted]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_params(path):
    """Read a parameter file back, refusing a garbled line, a repeat, an unknown or a missing name."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    wanted = names()
    known = set(wanted)
    values = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        content = line.split("#", 1)[0].split()
        if not content:
            continue
        if len(content) != 2:
            raise ValueError(f"{path} line {line_number}: expected a name and a value")
        name, value = content
        if name not in known:
            raise ValueError(f"{path} line {line_number}: unknown name {name}")
        if name in values:
            raise ValueError(f"{path} line {line_number}: {name} appears twice")
        values[name] = number(value, f"{path} line {line_number}: {name}")
    missing = [name for name in wanted if name not in values]
    if missing:
        raise ValueError(f"{path} lacks {missing[0]}")
    return values

#!/usr/bin/env python3
"""Real-number model bench"""

import os
import re
import resource
import subprocess
import sys

import numpy as np

import groupdelay
import prbs
import trim
import wake
import waveform
from waveform import MeasurementError

NOMINAL = 8
BAUD = 20e9
LEAD = 19
HOLD = 0.5e-9
AC_STOP = 100e9
MAX_REQUESTS = 130
SUPPLY_CODES = ((0, 0), (8, 8), (15, 15))
SUPPLY_STATE = (1, 1)
RELEASE = 1e-9
ASSERT = 16e-9
WAKE_STOP = 20e-9
EDGE_BOUND = 0.1e-9
PD_WINDOWS = ((0.2e-9, 0.55e-9), (0.55e-9, 0.95e-9))
PD_DRIFT = 0.05
RUN_WINDOW = (15e-9, 15.95e-9)
IREF_NOMINAL = trim.IREF_NOMINAL
IREF_SPREAD = 0.05
IREF_OFF = 0.05
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")

# Fitted parameters for the datasheet: figure, parameter, scale, decimals
DATASHEET = (
    ("model_msb_gain", "msb_gain", 1, 4),
    ("model_msb_fn_ghz", "msb_natural_hz", 1e-9, 2),
    ("model_msb_zeta", "msb_damping", 1, 3),
    ("model_msb_delay_ps", "msb_delay_s", 1e12, 2),
    ("model_lsb_gain", "lsb_gain", 1, 4),
    ("model_lsb_fn_ghz", "lsb_natural_hz", 1e-9, 2),
    ("model_lsb_zeta", "lsb_damping", 1, 3),
    ("model_lsb_delay_ps", "lsb_delay_s", 1e12, 2),
    ("model_wake_ns", "wake_time_s", 1e9, 3),
    ("model_fall_tau_ns", "fall_tau_s", 1e9, 3),
    ("model_supply_pd_ua", "supply_pd", 1e6, 3),
)

EYE_STOP_NS = "8.1"


def load_fit():
    """Return the model's fit module, or fail when the model is not there."""
    try:
        import model_fit
    except ImportError as error:
        raise MeasurementError(f"cannot import scripts/model_fit.py: {error}") from None
    return model_fit


def check_requests(requests):
    """Return the fit's level requests as 4-tuples of integers, or fail on a garbled list."""
    checked = []
    for request in requests:
        try:
            values = tuple(int(value) for value in request)
        except (TypeError, ValueError):
            raise MeasurementError(f"level request {request!r} is not four integers") from None
        if (len(values) != 4 or values != tuple(request) or not all(0 <= code <= 15 for code in values[:2])
                or not all(bit in (0, 1) for bit in values[2:])):
            raise MeasurementError(f"level request {request!r} is not (msb_code, lsb_code, msb_bit, lsb_bit)")
        checked.append(values)
    if not checked:
        raise MeasurementError("the fit asks for no level")
    if len(checked) > MAX_REQUESTS:
        raise MeasurementError(f"the fit asks for {len(checked)} levels, more than {MAX_REQUESTS}")
    return checked


def changes(before, after):
    """Return how many gate bits and input states differ between two requests."""
    return (bin(before[0] ^ after[0]).count("1") + bin(before[1] ^ after[1]).count("1")
            + abs(before[2] - after[2]) + abs(before[3] - after[3]))


def sweep_requests(requests):
    """Return a walk through the fit's requests and the supply points, one change a step.

    The walk starts at codes 8 and 8, each next request is the nearest of those left, and
    trim.single_steps bridges what remains, because a sweep that switched several DAC gates
    at once fell back to gmin stepping at 105 C.
    """
    supply = [(msb_code, lsb_code, *SUPPLY_STATE) for msb_code, lsb_code in SUPPLY_CODES]
    left = list(dict.fromkeys(list(requests) + supply))

    # Start at codes 8 and 8, since the operating point at code 0 failed every stepping method at fast_hot
    nominal = [request for request in left if request[:2] == (trim.NOMINAL, trim.NOMINAL)]
    order = [nominal[0] if nominal else left[0]]
    left.remove(order[0])
    while left:
        nearest = min(left, key=lambda request: changes(order[-1], request))
        left.remove(nearest)
        order.append(nearest)
    return trim.single_steps(order)


def deck_text(name, **fields):
    return trim.deck_text(name, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                          root=ROOT, probes=" ".join(trim.IREF_PROBES), **fields)


def sweep_deck(requests, vdd):
    return deck_text("model_sweep.sp", sources=trim.table_sources(requests, vdd), sweep=trim.sweep_line(len(requests)),
                     iref=trim.IREF)


def run_deck(label, text):
    """Write and run one deck in SIGNOFF_DIR, and report its CPU time."""
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.path.join(folder, f"{label}.sp"), "w") as handle:
        handle.write(text)
    run_tool(["ngspice", "-b", f"{label}.sp"], label, r"^\s*Error")


def run_tool(command, label, failure=None):
    """Run a simulator in SIGNOFF_DIR with its output in LABEL.log, and fail on an error."""
    folder = os.environ["SIGNOFF_DIR"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise MeasurementError(f"cannot run {command[0]}: {error.strerror}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{label}.log"), "w") as handle:
        handle.write(output)
    seconds = after.ru_utime - before.ru_utime
    waveform.progress("model", f"{label} took {seconds:.1f} s of CPU")
    if result.returncode != 0 or (failure and re.search(failure, output, re.M)):
        raise MeasurementError(f"{command[0]} failed on {label}, see {label}.log")


def read_sweep(name, requests):
    """Return {request: (vd, iref, isupply)} from the whole steps of the level sweep."""
    path = waveform.data_path(name)
    names, table = waveform.read_table(path)
    columns = [waveform.column(path, names, table, column)
               for column in ("v(step)", "v(mcode)", "v(lcode)", "v(msel)", "v(lsel)", "vd", "iref", "isupply")]
    results = {}
    for step, *state, vd, iref, isupply in np.column_stack(columns):
        index = int(round(step))
        if abs(step - index) > 1e-6:
            continue
        if not 0 <= index < len(requests):
            raise MeasurementError(f"{path}: step {index} lies outside the {len(requests)} requests")

        # Take a row only where its sources hold the request of its step
        request = requests[index]
        if any(abs(value - wanted) > 1e-6 for value, wanted in zip(state, request)):
            raise MeasurementError(f"{path}: step {index} does not hold request {request}")
        results[request] = (float(vd), abs(float(iref)), float(isupply))
    if len(results) < len(set(requests)):
        missing = next(request for request in requests if request not in results)
        raise MeasurementError(f"{path} holds {len(results)} of {len(requests)} requests, first missing {missing}")
    return results


def read_response(name):
    """Return the frequency and complex response of one AC run over the whole sweep."""
    frequency, response = groupdelay.read_response(name)
    if frequency[-1] < AC_STOP * 0.999:
        raise MeasurementError(f"{name} ends at {frequency[-1] / 1e9:g} GHz, short of {AC_STOP / 1e9:g} GHz")
    return frequency, response


def window_mean(time, values, window):
    grid = np.linspace(window[0], window[1], 201)
    return np.interp(grid, time, values).mean()


def read_wake(name):
    """Return the wake waveform for the fit, the power-down current and the running reference current."""
    path = waveform.data_path(name)
    names, table = waveform.read_table(path)
    time, vd, iref, isupply, pd = (waveform.column(path, names, table, column)
                                   for column in ("time", "vd", "iref", "isupply", "v(pd)"))
    waveform.check_increasing(path, time, "time")
    if time[-1] < WAKE_STOP * 0.999:
        raise MeasurementError(f"{path} ends at {time[-1] * 1e9:.3f} ns, short of {WAKE_STOP * 1e9:g} ns")

    # Check both pd edges against the deck's
    release = wake.release_time(path, time, pd)
    if abs(release - RELEASE) > EDGE_BOUND:
        raise MeasurementError(f"{path}: pd falls at {release * 1e9:.3f} ns, not at {RELEASE * 1e9:g} ns")
    rising = np.nonzero((time > release) & (pd > pd[0] / 2))[0]
    if rising.size == 0 or abs(time[rising[0]] - ASSERT) > EDGE_BOUND:
        raise MeasurementError(f"{path}: pd does not rise again at {ASSERT * 1e9:g} ns")

    # Take the power-down current from the first nanosecond, where it must hold still
    halves = [window_mean(time, isupply, window) for window in PD_WINDOWS]
    ipd = sum(halves) / 2
    if ipd <= 0:
        raise MeasurementError(f"{path}: power-down supply current {ipd * 1e6:.3f} uA is not positive")
    if abs(halves[0] - halves[1]) > PD_DRIFT * ipd:
        raise MeasurementError(f"{path}: power-down supply current moves from {halves[0] * 1e6:.3f} uA"
                               f" to {halves[1] * 1e6:.3f} uA before the release")
    iref_pd = abs(window_mean(time, iref, (PD_WINDOWS[0][0], PD_WINDOWS[-1][1])))
    if iref_pd > IREF_OFF * IREF_NOMINAL:
        raise MeasurementError(f"{path}: reference current {iref_pd * 1e6:.1f} uA in power-down, so pd had no effect")
    iref_run = abs(window_mean(time, iref, RUN_WINDOW))
    return (time, vd, RELEASE, ASSERT), ipd, iref_run


def check_references(currents):
    """Refuse the runs unless every reference current is the running bias's, within 5% of the others."""
    values = sorted(currents.values())
    median = values[len(values) // 2]
    waveform.progress("model", f"reference current {values[0] * 1e6:.1f} to {values[-1] * 1e6:.1f} uA"
                               f" over {len(values)} operating points and windows")
    if median < IREF_NOMINAL / 2:
        raise MeasurementError(f"reference current {median * 1e6:.1f} uA: the bias is not running")
    for label, current in currents.items():
        if abs(current - median) > IREF_SPREAD * median:
            raise MeasurementError(f"reference current of {label}, {current * 1e6:.1f} uA,"
                                   f" is off the median {median * 1e6:.1f} uA by more than 5%")


def measurements(requests, sweep, ac_msb, ac_lsb, wake_run, ipd):
    """Return the fit's input from the block runs."""
    levels = {request: sweep[request][0] for request in requests}
    active = {}
    for msb_code, lsb_code in SUPPLY_CODES:
        current = sweep[(msb_code, lsb_code, *SUPPLY_STATE)][2]
        if current <= 0:
            raise MeasurementError(f"supply current {current * 1e3:.3f} mA at codes {msb_code} and {lsb_code}"
                                   " is not positive")
        active[(msb_code, lsb_code)] = current
    return {"levels": levels, "ac_msb": ac_msb, "ac_lsb": ac_lsb, "wake": wake_run,
            "supply": {"active": active, "pd": ipd}, "corner": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"])}


def stream_bits():
    """Return the (msb, lsb) bits of the last LEAD bits of a period, one whole period and one more UI.

    The transistors' stream holds its last bit to the end of the run, so the model plays it
    for one more UI. The folded period then ends before the model does, whatever its delay.
    """
    streams = [prbs.prbs7(), prbs.lsb_bits()]
    msb, lsb = (np.concatenate([bits[bits.size - LEAD:], bits, bits[-1:]]) for bits in streams)
    return list(zip(msb.tolist(), lsb.tolist()))


def write_bits(path):
    with open(path, "w") as handle:
        handle.writelines(f"{msb} {lsb}\n" for msb, lsb in stream_bits())


def run_model(params, bits, out):
    """Compile the stream top and play the bits through the model."""
    sources = [os.path.join(ROOT, "model", name) for name in ("cocpam.sv", "cocpam_stream.sv")]
    for source in sources:
        if not os.path.isfile(source):
            raise MeasurementError(f"{source} is missing")
    run_tool(["iverilog", "-g2012", "-o", "cocpam_stream.vvp", *sources], "model_compile")
    run_tool(["vvp", "-n", "cocpam_stream.vvp", f"+params={params}", f"+bits={bits}",
              f"+ui={1e12 / BAUD:g}e-12", f"+msb_code={NOMINAL}", f"+lsb_code={NOMINAL}", f"+out={out}"],
             "model_stream", r"^\s*(FATAL|ERROR)")


def eye_figures(name, hold, model):
    """Run the eye measurement on one table and return its figures."""
    command = [sys.executable, os.path.join(ROOT, "scripts", "eye.py"), "--data", name, "--baud", f"{BAUD:g}",
               "--hold", f"{hold:g}", "--lead", str(LEAD)]
    if model:
        command.append("--no-iref")
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"eye of {name} failed: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        label, equals, number = line.partition(" = ")
        if equals:
            values[label.strip()] = float(number)
    wanted = ("eye_min_mv", "outer_mvppd", "rlm") + (() if model else ("iref_end_ua",))
    for label in wanted:
        if label not in values:
            raise MeasurementError(f"eye of {name} printed no {label}")
    waveform.progress("model", f"{name}: eye {values['eye_min_mv']:.1f} mV, outer {values['outer_mvppd']:.1f} mVppd")
    return values


def outer_error(model_outer, transistor_outer):
    """Return the model's outer eye amplitude error against the transistors', in percent."""
    if not transistor_outer > 0:
        raise MeasurementError(f"the transistors' outer eye amplitude is {transistor_outer:g}, not positive")
    return 100 * abs(model_outer - transistor_outer) / transistor_outer


def datasheet(params):
    """Return the datasheet figures of the fitted parameters."""
    figures = {}
    for figure, name, scale, decimals in DATASHEET:
        if name not in params:
            raise MeasurementError(f"the fit gives no parameter {name}")
        figures[figure] = (float(params[name]) * scale, decimals)
    return figures


def main():
    for name in ENVIRONMENT:
        if not os.environ.get(name):
            raise MeasurementError(f"{name} is not set; run this as a signoff command bench")
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    fit = load_fit()

    # Sweep the fit's levels and the supply points in one DC run
    requests = check_requests(fit.level_requests())
    points = sweep_requests(requests)
    waveform.progress("model", f"{len(points)} operating points in one DC sweep")
    run_deck("model_sweep", sweep_deck(points, vdd))
    sweep = read_sweep("model_sweep.dat", points)
    currents = {f"level {request}": result[1] for request, result in sweep.items()}

    # Run both paths' AC response
    run_deck("model_ac", deck_text("model_ac.sp", iref=trim.IREF, limit=IREF_NOMINAL / 2))
    currents["AC operating point"] = trim.read_reference("model_ac_op.dat")
    ac_msb = read_response("model_ac_msb.dat")
    ac_lsb = read_response("model_ac_lsb.dat")

    # Release pd and assert it again
    run_deck("model_wake", deck_text("model_wake.sp", iref=trim.IREF))
    wake_run, ipd, currents["wake run"] = read_wake("model_wake.dat")
    check_references(currents)

    # Fit and write the parameters
    params_path = os.path.join(folder, f"model_{os.environ['SIGNOFF_CORNER']}.params")
    try:
        params = fit.fit(measurements(requests, sweep, ac_msb, ac_lsb, wake_run, ipd))
        fit.write_params(params, params_path)
    except (ValueError, OSError) as error:
        raise MeasurementError(f"the fit failed: {error}") from None
    waveform.progress("model", f"wrote {len(params)} parameters into {os.path.basename(params_path)}")
    sheet = datasheet(params)

    # Play the stream through the model
    bits_path = os.path.join(folder, "model_bits.txt")
    write_bits(bits_path)
    run_model(params_path, bits_path, os.path.join(folder, "model_eye.dat"))
    model_eye = eye_figures("model_eye.dat", 0, model=True)

    # Play the same stream through the transistors
    # Drop the fragment's last newline, because the deck file puts .endc on a line of its own
    transient = trim.TRANSIENT.format(stop=EYE_STOP_NS, iref=trim.IREF, name="model_eye_transistors.dat")
    run_deck("model_eye", deck_text("model_eye.sp", transient=transient.rstrip("\n")))
    transistor_eye = eye_figures("model_eye_transistors.dat", HOLD, model=False)
    currents["transistor eye"] = transistor_eye["iref_end_ua"] * 1e-6
    check_references(currents)

    error = outer_error(model_eye["outer_mvppd"], transistor_eye["outer_mvppd"])
    waveform.figure("outer_err_pct", error)
    for prefix, values in (("model", model_eye), ("transistor", transistor_eye)):
        waveform.figure(f"{prefix}_eye_min_mv", values["eye_min_mv"])
        waveform.figure(f"{prefix}_rlm", values["rlm"], 5)
        waveform.figure(f"{prefix}_outer_mvppd", values["outer_mvppd"])
    for figure, (value, decimals) in sheet.items():
        waveform.figure(figure, value, decimals)


if __name__ == "__main__":
    waveform.run("model", main)

#!/usr/bin/env python3
"""Trim code search"""

import os
import re
import subprocess
import sys

import numpy as np

import prbs
import rlm
import waveform
from waveform import MeasurementError

NOMINAL = 8
MIN_SWING = 0.300
IREF_NOMINAL = 0.7e-3
IREF_SPREAD = 0.05
MAX_ROUNDS = 2
RLM_TOLERANCE = 0.005
BAUD = 20e9
LEAD = 19
# Five DC points a step, so that no point sets a code input to half the supply. There the
# gate logic sits at its threshold with every switch of the segment half on, and at 105 C the
# sweep fell back to gmin stepping (two and four points a step both hold that midpoint).
SUBSTEPS = 5
TAIL = 0.15e-9
AMPLITUDE = 0.2
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# ngspice's own parameters, which a deck file keeps in braces for the simulator
SPICE_PARAMETERS = ("vdd",)

# Take the current into VB as the bias feed less its three PTAT replicas, which stay outside the core
IREF_PROBES = ("@n.xfeed.nsg13_hv_pmos[ids]", "@q.xdut.xbias.xq5_0.qnpn13g2[ic]",
               "@q.xdut.xbias.xq5_1.qnpn13g2[ic]", "@q.xdut.xbias.xq5_2.qnpn13g2[ic]")
IREF = f"{IREF_PROBES[0]} - {IREF_PROBES[1]} - {IREF_PROBES[2]} - {IREF_PROBES[3]}"

TRANSIENT = """\
* Integrate by the trapezoidal rule, which takes about a quarter fewer time steps than gear for the same eye,
* with ten times the default truncation error, as eye20 does
option method=trap trtol=70
tran 1p {stop}n 0 2.5p
let stop_time = time[length(time) - 1]
if stop_time < {stop}n*0.999
  echo "the transient stopped at $&stop_time"
  quit 1
end
let vd = v(out_p) - v(out_n)
let iref = {iref}
set wr_singlescale
set wr_vecnames
wrdata {name} vd iref
"""


def sweep_line(count):
    """DC sweep over count requests, SUBSTEPS points a request.

    The sweep ends half a substep past the last request, because 1/SUBSTEPS is not exact in
    binary and the summed steps would pass the last request and drop it.
    """
    return f"dc vstep 0 {count - 1 + 0.5 / SUBSTEPS:g} {1 / SUBSTEPS:g}"


def table_sources(requests, vdd):
    """Sources that hold request k while the sweep source vstep sits at k.

    The gate and input levels move linearly between requests, because an abrupt
    change of several DAC segments can throw the bias from its running state into
    its starved one within one Newton step.
    """
    columns = {"mcode": [request[0] for request in requests], "lcode": [request[1] for request in requests],
               "msel": [request[2] for request in requests], "lsel": [request[3] for request in requests]}
    for bit in range(4):
        columns[f"m{bit}"] = [vdd * (request[0] >> bit & 1) for request in requests]
        columns[f"l{bit}"] = [vdd * (request[1] >> bit & 1) for request in requests]
    lines = ["vstep step 0 0"]
    for node, values in columns.items():
        pairs = ", ".join(f"{index},{value:g}" for index, value in enumerate(values))
        lines.append(f"b{node} {node} 0 v = pwl(v(step), {pairs})")
    return "\n".join(lines)


def stream_wave(bits, stop):
    """PWL of a 0 to 1 input state that plays the lead bits and one PRBS-7 period."""
    points = prbs.pwl_points(bits, 1 / BAUD, 0.0, 1, 0.5, LEAD)
    text = " ".join(f"{time * 1e12:.3f}p {value + 0.5:g}" for time, value in points)
    return f"pwl({text} {stop * 1e12:.3f}p {points[-1][1] + 0.5:g})"


def state_sources(msb_code, lsb_code, first, waves, vdd):
    """Fixed codes, and input states that sweep at DC and play the waves in a transient."""
    lines = [f"vmcode mcode 0 {msb_code}", f"vlcode lcode 0 {lsb_code}"]
    lines += [f"v{prefix}{bit} {prefix}{bit} 0 {vdd * (code >> bit & 1):g}"
              for prefix, code in (("m", msb_code), ("l", lsb_code)) for bit in range(4)]
    lines += [f"vmsel msel 0 dc {first[0]} {waves[0]}", f"vlsel lsel 0 dc {first[1]} {waves[1]}"]
    return "\n".join(lines)


def deck_text(name, **fields):
    """Return bench/NAME with every field in braces filled in, or fail on a missing or garbled deck."""
    path = os.path.join(ROOT, "bench", name)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    title = text.partition("\n")[0].strip()
    if not title or title[0] in "*.+":
        raise MeasurementError(f"{path} does not begin with a title line")

    # Fill each field once, and leave ngspice's parameters to the simulator
    used = set()

    def fill(match):
        key = match.group(1)
        if key in SPICE_PARAMETERS:
            return match.group(0)
        if key not in fields:
            raise MeasurementError(f"{path} asks for {{{key}}}, which the bench does not give")
        used.add(key)
        return str(fields[key])

    text = re.sub(r"\{(\w+)\}", fill, text)
    unused = sorted(set(fields) - used)
    if unused:
        raise MeasurementError(f"{path} has no place for {{{unused[0]}}}")
    return text


def write_deck(label, states, sweep, table, transient=""):
    text = deck_text("trim.sp", label=label, header=os.environ["SIGNOFF_HEADER"],
                     netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, states=states, amplitude=AMPLITUDE,
                     probes=" ".join(IREF_PROBES), iref=IREF, sweep=sweep, table=table, transient=transient)
    path = os.path.join(os.environ["SIGNOFF_DIR"], f"{label}.sp")
    with open(path, "w") as handle:
        handle.write(text)


def run_deck(label):
    folder = os.environ["SIGNOFF_DIR"]
    result = subprocess.run(["ngspice", "-b", f"{label}.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{label}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.M):
        raise MeasurementError(f"ngspice failed on {label}.sp, see {label}.log")


def read_points(name):
    """Return {(msb_code, lsb_code, msb_bit, lsb_bit): (vd, iref)} from the whole states of a DC table."""
    path = waveform.data_path(name)
    names, table = waveform.read_table(path)
    columns = [waveform.column(path, names, table, column)
               for column in (names[0], "v(mcode)", "v(lcode)", "v(msel)", "v(lsel)", "vd", "iref")]
    points = {}
    # Take only whole sweep steps, since the midpoint of a step from code 4 to 12 reads as code 8
    for step, msb_code, lsb_code, msb_bit, lsb_bit, vd, iref in np.column_stack(columns):
        state = (msb_code, lsb_code, msb_bit, lsb_bit)
        if all(abs(value - round(value)) < 1e-6 for value in (step, *state)):
            points[tuple(int(round(value)) for value in state)] = (float(vd), abs(float(iref)))
    if not points:
        raise MeasurementError(f"{path} holds no operating point at whole codes and states")
    return points


def read_reference(name):
    """Return the reference current of a one-row operating point."""
    path = waveform.data_path(name)
    rows = [line.split() for line in waveform.read_lines(path) if line.strip()]
    if len(rows) != 2 or len(rows[0]) != len(rows[1]):
        raise MeasurementError(f"{path} is not one header line and one row of an operating point")
    try:
        values = dict(zip((name.lower() for name in rows[0]), (float(field) for field in rows[1])))
    except ValueError:
        raise MeasurementError(f"{path}: not a number") from None
    missing = [probe for probe in IREF_PROBES if probe not in values]
    if missing:
        raise MeasurementError(f"{path} has no column {missing[0]}")
    return abs(values[IREF_PROBES[0]] - sum(values[probe] for probe in IREF_PROBES[1:]))


def check_bias(results, report=False):
    """Refuse the search if any operating point has its bias off or in its zero state."""
    currents = sorted(iref for _, iref in results.values())
    median = currents[len(currents) // 2]
    waveform.progress("trim", f"reference current {currents[0] * 1e6:.1f} to {currents[-1] * 1e6:.1f} uA"
                              f" over {len(currents)} operating points")
    if median < IREF_NOMINAL / 2:
        raise MeasurementError(f"reference current {median * 1e6:.1f} uA: the bias is not running")
    if currents[0] < median * (1 - IREF_SPREAD) or currents[-1] > median * (1 + IREF_SPREAD):
        raise MeasurementError("an operating point's reference current is off the others by more than 5%")
    if report:
        waveform.figure("iref_min_ua", currents[0] * 1e6)
        waveform.figure("iref_max_ua", currents[-1] * 1e6)


def gray_codes():
    """The 16 codes from NOMINAL on, each one gate bit away from the last."""
    codes = [code ^ (code >> 1) for code in range(16)]
    start = codes.index(NOMINAL)
    return codes[start:] + codes[:start]


def sweep_requests():
    requests = [(NOMINAL, NOMINAL, state >> 1, state & 1) for state in (1, 0, 2, 3)]
    for index, code in enumerate(gray_codes()):
        states = [(1, 1), (0, 1)] if index % 2 == 0 else [(0, 1), (1, 1)]
        requests += [(code, NOMINAL, *state) for state in states]
    for index, code in enumerate(gray_codes()):
        states = [(1, 1), (1, 0)] if index % 2 == 0 else [(1, 0), (1, 1)]
        requests += [(NOMINAL, code, *state) for state in states]
    return requests


def single_steps(requests):
    """Visit the requests in order, changing one gate bit or one input state a step.

    A sweep that changed several DAC gates at once fell back to gmin stepping for
    minutes at 105 C.
    """
    path = [tuple(requests[0])]
    for target in requests[1:]:
        current = list(path[-1])
        for position in (0, 1):
            for bit in range(4):
                if (current[position] ^ target[position]) >> bit & 1:
                    current[position] ^= 1 << bit
                    path.append(tuple(current))
        for position in (2, 3):
            if current[position] != target[position]:
                current[position] = target[position]
                path.append(tuple(current))
    return path


def level_table(results):
    """Four levels for every code pair, by superposition on the code 8 levels."""
    missing = [request for request in sweep_requests() if request not in results]
    if missing:
        raise MeasurementError(f"the sweep lacks {len(missing)} operating points, first {missing[0]}")
    centre = [results[(NOMINAL, NOMINAL, state >> 1, state & 1)][0] for state in range(4)]
    msb_step = {code: (results[(code, NOMINAL, 1, 1)][0] - results[(code, NOMINAL, 0, 1)][0]) / 2
                for code in range(16)}
    lsb_step = {code: (results[(NOMINAL, code, 1, 1)][0] - results[(NOMINAL, code, 1, 0)][0]) / 2
                for code in range(16)}
    table = {}
    for msb_code in range(16):
        for lsb_code in range(16):
            shift_msb = msb_step[msb_code] - msb_step[NOMINAL]
            shift_lsb = lsb_step[lsb_code] - lsb_step[NOMINAL]
            table[(msb_code, lsb_code)] = tuple(
                centre[state] + (2 * (state >> 1) - 1) * shift_msb + (2 * (state & 1) - 1) * shift_lsb
                for state in range(4))
    return table


def eye_figures(label, confirm):
    """Run the eye measurement on a PRBS table and return its smallest eye and outer swing (V)."""
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "eye.py"), "--data", f"{label}.dat",
                             "--baud", str(BAUD), "--hold", "0", "--lead", str(LEAD)], capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"eye of {label} failed: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            values[name.strip()] = float(number)
    for name in ("eye_min_mv", "outer_mvppd", "iref_end_ua"):
        if name not in values:
            raise MeasurementError(f"eye of {label} printed no {name}")
    waveform.progress("trim", f"{label}: eye {values['eye_min_mv']:.1f} mV, outer {values['outer_mvppd']:.1f} mVppd,"
                              f" reference current {values['iref_end_ua']:.1f} uA")

    # Hold the transient to the operating points, since its own one was solved apart
    check_bias({**confirm, "prbs": (0.0, values["iref_end_ua"] * 1e-6)})
    return values["eye_min_mv"] * 1e-3, values["outer_mvppd"] * 1e-3


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            raise MeasurementError(f"{name} is not set; run this as a signoff command bench")
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Mismatch samples judge RLM alone, so they skip the PRBS-7 run
    seed = os.environ.get("SIGNOFF_SEED")

    # Sweep each code alone, the other at 8, from the state that starts the PRBS-7 run
    streams = (prbs.prbs7(), prbs.lsb_bits())
    first = [int(bits[bits.size - LEAD]) for bits in streams]
    requests = single_steps([(NOMINAL, NOMINAL, *first)] + sweep_requests())
    # The sweep's first point is the operating point of the first request; a separate op before it
    # solved the same point again, at up to 17 CPU seconds at slow_hot.
    write_deck("trim_sweep", table_sources(requests, vdd), sweep_line(len(requests)), "trim_sweep.dat")
    waveform.progress("trim", f"{len(requests)} operating points in one DC sweep")
    run_deck("trim_sweep")

    # Check the bias at every point
    # Later decks take a plain operating point, because the bias has one DC solution and a
    # deck seeded on every node fell back to gmin stepping for minutes.
    results = read_points("trim_sweep.dat")
    check_bias(results, report=True)
    table = level_table(results)

    # Choose, confirm at the chosen codes, then run PRBS-7 there
    duration = (LEAD + prbs.PERIOD) / BAUD + TAIL
    waves = ("", "") if seed else tuple(stream_wave(bits, duration) for bits in streams)
    sweep = f"dc vmsel {first[0]} {1 - first[0]} {1 - 2 * first[0]} vlsel {first[1]} {1 - first[1]} {1 - 2 * first[1]}"
    ratio = 1.0
    for round_number in range(1, MAX_ROUNDS + 1):
        (msb_code, lsb_code), _, _ = rlm.best_codes(table, MIN_SWING, ratio, RLM_TOLERANCE)
        waveform.progress("trim", f"round {round_number}: codes {msb_code} {lsb_code}, ratio {ratio:.3f}")
        label = f"trim_confirm{round_number}"
        transient = "" if seed else TRANSIENT.format(stop=f"{duration * 1e9:.3f}", iref=IREF, name=f"{label}_prbs.dat")
        write_deck(label, state_sources(msb_code, lsb_code, first, waves, vdd), sweep, f"{label}.dat", transient)
        run_deck(label)
        confirm = read_points(f"{label}.dat")
        check_bias(confirm)
        levels = [confirm[(msb_code, lsb_code, state >> 1, state & 1)][0] for state in range(4)]
        error = max(abs(a - b) for a, b in zip(levels, table[(msb_code, lsb_code)]))
        if seed:
            break
        eye, swing = eye_figures(f"{label}_prbs", confirm)
        if swing >= MIN_SWING or round_number == MAX_ROUNDS:
            break
        ratio = swing / (levels[3] - levels[0])

    if seed:
        waveform.progress("trim", f"sample with seed {seed} chose codes {msb_code} {lsb_code}")
    waveform.figure("rlm", rlm.rlm(levels), 5)
    print(f"msb_code = {msb_code}")
    print(f"lsb_code = {lsb_code}")
    waveform.figure("static_swing_mvppd", (levels[3] - levels[0]) * 1e3)
    if not seed:
        waveform.figure("trimmed_swing_mvppd", swing * 1e3)
        waveform.figure("trimmed_eye_mv", eye * 1e3)
    waveform.figure("superposition_error_mv", error * 1e3)

    # Report the code range, as output steps against code 8
    for path, key in (("msb", lambda code, bit: (code, NOMINAL, bit, 1)),
                      ("lsb", lambda code, bit: (NOMINAL, code, 1, bit))):
        step = {code: results[key(code, 1)][0] - results[key(code, 0)][0] for code in (0, NOMINAL, 15)}
        waveform.figure(f"{path}_code0_ratio", step[0] / step[NOMINAL], 4)
        waveform.figure(f"{path}_code15_ratio", step[15] / step[NOMINAL], 4)


if __name__ == "__main__":
    waveform.run("trim", main)

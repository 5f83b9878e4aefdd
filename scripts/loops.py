#!/usr/bin/env python3
"""Loop gain of the bias generator"""

import os
import re
import subprocess

import numpy as np

import waveform
from waveform import MeasurementError

CELL = "bias"
FEED_DRIFT = 0.003
OPERATING_POINT_MATCH = 0.01
RUN_N_LOW = 0.1
HOLD_NODE = "pgate"
HOLD_INDUCTANCE = 1e9
HOLD_CURRENT = 1e-6
SWEEP = "dec 20 1e5 1e11"

# Break points: loop name, devices whose terminal moves, terminal position, node at the break
# The devices are found by kind and nets (None for any net), because the extracted bias renumbers
# its MOS devices and the HBTs that share all their nets. Only labelled nets are named here.
LOOPS = [
    ("core", ("sg13_hv_nmos", ["pgate", "pd_n", "c4", "vss"]), 3, "c4"),
    ("pmos_diode", ("sg13_hv_pmos", ["pgate", "pgate", "vcc", "vcc"]), 2, "pgate"),
    ("nmos_diode", ("sg13_hv_nmos", ["ngate", "ngate", "vss", "vss"]), 2, "ngate"),
    ("q3_diode", ("npn13g2", ["a", "a", None, "vss"]), 2, "a"),
    ("q2_diode", ("npn13g2", ["b", "b", "e2", "vss"]), 2, "b"),
    ("q7_diode", ("sg13_hv_pmos", ["d7", "d7", "vcc", "vcc"]), 2, "d7"),
    ("supply_diode", ("sg13_hv_pmos", ["vr", "vr", "vcc", "vcc"]), 2, "vr"),
]
MOS = {"sg13_hv_nmos", "sg13_hv_pmos"}

# Kit subcircuits and their number of terminals
TERMINALS = {"sg13_hv_nmos": 4, "sg13_hv_pmos": 4, "npn13g2": 4, "rppd": 3, "rhigh": 3, "cap_cmim": 2}

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# The real loads: the core on VB and the input termination on VTI, codes 8 and 8
LOADS = """.subckt bias_loads vb vti run_n vcc pd
xcore mbp mbn lbp lbn mcp mcn lcp lcn vb pd 0 0 0 vcc 0 0 0 vcc vcc 0 core
xtin mbp mbn lbp lbn vti run_n vcc 0 term_in
rmcp mcp vcc 50
rmcn mcn vcc 50
rlcp lcp vcc 50
rlcn lcn vcc 50
cwvb vb 0 20f
cwvti vti 0 20f
cwrun run_n 0 10f
.ends bias_loads
"""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set; run this as the command of a signoff bench")
    return value


def uncommented(line):
    """Return a netlist line without its inline comment."""
    return re.split(r"\s[$;]", line, maxsplit=1)[0].rstrip()


def subcircuit(text, name=CELL):
    """Return the lines of .subckt NAME up to its .ends, comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = uncommented(raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    starts = [i for i, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{re.escape(name)}(\s|$)", line)]
    if len(starts) != 1:
        raise MeasurementError(f"the netlist holds {len(starts)} definitions of subcircuit {name}, not one")
    for end in range(starts[0] + 1, len(lines)):
        if re.match(r"(?i)\.ends\b", lines[end]):
            return lines[starts[0]:end + 1]
    raise MeasurementError(f"subcircuit {name} has no .ends")


def instance(line):
    """Return the name, the nodes and the remaining words of an instance line."""
    words = line.split()
    name = words[0].lower()
    if name.startswith("x"):
        plain = [word for word in words[1:] if "=" not in word]
        if not plain or plain[-1].lower() not in TERMINALS:
            raise MeasurementError(f"instance {words[0]} calls a subcircuit that this bench does not know")
        count = TERMINALS[plain[-1].lower()]
        if len(plain) != count + 1:
            raise MeasurementError(f"instance {words[0]} has {len(plain) - 1} nodes, not {count}")
        return name, words[1:count + 1], words[count + 1:]
    count = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "g": 4, "e": 4}.get(name[0])
    if count is None or len(words) < count + 2:
        raise MeasurementError(f"instance {words[0]} is of a kind that this bench does not read")
    return name, words[1:count + 1], words[count + 1:]


def ports(lines):
    return [word.lower() for word in lines[0].split()[2:]]


def inner_nodes(lines):
    """Return the nodes of a subcircuit that are not its ports, in order of appearance."""
    outside = set(ports(lines)) | {"0"}
    found = []
    for line in lines[1:-1]:
        for node in instance(line)[1]:
            if node.lower() not in outside and node.lower() not in found:
                found.append(node.lower())
    return found


def describe(devices):
    if isinstance(devices, str):
        return devices
    kind, nets = devices
    return f"{kind} on {' '.join(net or '*' for net in nets)}"


def selected(devices, label, nodes, rest, position):
    """Return the terminal position to move if the instance is one of DEVICES, else None.

    DEVICES is a name pattern, or a kind and its nets in terminal order. A MOS device matches with its
    drain and source either way round, as Magic writes them."""
    if isinstance(devices, str):
        return position if re.fullmatch(rf"(?i){devices}", label) else None
    kind, nets = devices
    plain = [word.lower() for word in rest if "=" not in word]
    if not plain or plain[-1] != kind or len(nodes) != len(nets):
        return None
    orders = [list(range(len(nets)))]
    if kind in MOS:
        orders.append([2, 1, 0, 3])
    for order in orders:
        if all(net is None or nodes[index].lower() == net for index, net in zip(order, nets)):
            return order[position - 1] + 1
    return None


def probed(lines, name, devices, position, node, hold=HOLD_NODE):
    """Return subcircuit NAME: the cell with the break moved to port tian_x, the node and the hold node brought out."""
    if node in ports(lines) or hold in ports(lines):
        raise MeasurementError(f"{node} or {hold} is a port of {CELL}, so it cannot be brought out")
    moved = 0
    extra = "" if node == hold else f" {hold}"
    out = [f".subckt {name} {' '.join(lines[0].split()[2:])} tian_x {node}{extra}"]
    for line in lines[1:-1]:
        label, nodes, rest = instance(line)
        terminal = selected(devices, label, nodes, rest, position)
        if terminal is not None:
            if nodes[terminal - 1].lower() != node:
                raise MeasurementError(f"terminal {terminal} of {label} is {nodes[terminal - 1]}, not {node}")
            nodes = list(nodes)
            nodes[terminal - 1] = "tian_x"
            moved += 1
        out.append(" ".join([label, *nodes, *rest]))
    if not moved:
        raise MeasurementError(f"no instance of {CELL} matches {describe(devices)}, so the loop at {node} "
                               "cannot be broken in this netlist")
    out.append(f".ends {name}")
    return out


def moved_count(copy):
    return sum(1 for line in copy[1:-1] if "tian_x" in line.split())


def tian(v1, i1, v2, i2):
    """Return the loop gain T from the series voltage injection alone (1) and the shunt current injection alone (2).

    v is the voltage at the injection node, on the side of the moved terminal, and i the current through the series
    source from that node to the rest of the loop. T is positive for negative feedback, as in T/(1 + T)."""
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def peaking_db(gain):
    """Return the largest closed-loop response 20 log10 |T/(1 + T)| over frequency."""
    return float(np.max(20 * np.log10(np.abs(gain / (1 + gain)))))


def worst(peaks):
    """Return the name and the value of the largest peaking."""
    name = max(peaks, key=peaks.get)
    return name, peaks[name]


def injection_sources(name):
    """Return the series voltage source and the shunt current source of one break, x on the moved terminal."""
    return f"vi_{name} x_{name} y_{name} dc 0 ac 1\nii_{name} 0 x_{name} dc 0 ac 0"


def injection_runs(names, report=""):
    """Return the control lines of the two AC runs: series voltage alone, then shunt current alone.

    The REPORT lines run after the first AC run."""
    columns = " ".join(f"real(v(x_{name})) imag(v(x_{name})) real(i(vi_{name})) imag(i(vi_{name}))" for name in names)
    swap = "\n".join(f"alter @vi_{name}[acmag] = 0\nalter @ii_{name}[acmag] = 1" for name in names)
    return f"""set wr_singlescale
set wr_vecnames
ac {SWEEP}
{report}
wrdata loops_voltage.dat {columns}
{swap}
ac {SWEEP}
wrdata loops_current.dat {columns}"""


def operating_sources(name):
    """Return sources whose small-signal voltages are the DC currents of vfeed_NAME and vhold_NAME.

    Each current times a node that is 0 V in DC and 1 V in AC has a small-signal value equal to that
    current, so the first AC run reports its own operating point and no separate op solves the same
    point a third time. The product nodes drive nothing."""
    return (f"vop_{name} op_{name} 0 dc 0 ac 1\n"
            f"bfeed_{name} feed_op_{name} 0 v = i(vfeed_{name})*v(op_{name})\n"
            f"bhold_{name} hold_op_{name} 0 v = i(vhold_{name})*v(op_{name})")


def operating_report(names):
    """Return the control lines that echo 'FEED name current' and 'HOLD name current' after an AC run."""
    return "\n".join(f"let op = real(v(feed_op_{name})[0])\necho \"FEED {name} $&op\"\n"
                      f"let op = real(v(hold_op_{name})[0])\necho \"HOLD {name} $&op\""
                      for name in names)


def run_ngspice(folder, deck, text):
    """Write and run a deck in the run folder; return its log, and fail on any ngspice error."""
    path = os.path.join(folder, deck)
    with open(path, "w") as handle:
        handle.write(text)
    log = path[:-3] + ".log"
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=1800)
    except FileNotFoundError:
        raise MeasurementError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"ngspice ran {deck} for more than 30 minutes") from None
    output = done.stdout + done.stderr
    with open(log, "w") as handle:
        handle.write(output)
    bad = [line for line in output.splitlines()
           if re.match(r"\s*(error|fatal)\b", line, re.I) or re.search(r"(?i)timestep too small|aborted", line)]
    if done.returncode != 0 or bad:
        cause = bad[0].strip() if bad else f"exit status {done.returncode}"
        raise MeasurementError(f"ngspice failed on {deck}: {cause}; see {log}")
    return output


def reported(output, key):
    """Return the numbers of the lines 'KEY name value' that a deck echoed."""
    values = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == key:
            try:
                values[words[1].lower()] = float(words[2])
            except ValueError:
                raise MeasurementError(f"ngspice reported {words[1]} as {words[2]}, not a number") from None
    return values


def wake_deck(header, netlist):
    """Return a deck that wakes the cell from power-down and writes its settled state."""
    return f"""* bias wake before the loop runs
.include {header}
.include {netlist}
{LOADS}
vcc vcc 0 {{vdd}}
vpd pd 0 dc 0 pwl(0 {{vdd}} 1n {{vdd}} 1.05n 0)
xb vcc 0 pd feed vti_sink run_n {CELL}
vfeed feed vb 0
vsink vti vti_sink 0
xl vb vti run_n vcc pd bias_loads
.control
* ten times the default truncation error and steps of at most 100 ps for the wake, which the plain
* operating point after it must match
option trtol=70
tran 20p 30n 25n 100p
set filetype=ascii
write loops_wake.raw
meas tran feed_end avg i(vfeed) from=26n to=30n
meas tran feed_a avg i(vfeed) from=26n to=27n
meas tran feed_b avg i(vfeed) from=29n to=30n
let last = length(time) - 1
let level = v(run_n)[last]
echo "LEVEL run_n $&level"
echo "LEVEL feed $&feed_end"
echo "LEVEL feed_a $&feed_a"
echo "LEVEL feed_b $&feed_b"
op
write loops_op.raw
let level = i(vfeed)
echo "LEVEL op_feed $&level"
.endc
.end
"""


def last_state(path):
    """Return the node voltages at the last point of an ASCII raw file."""
    lines = waveform.read_lines(path)
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise MeasurementError(f"{path} is not an ASCII raw file") from None
    variables = [line.split() for line in lines[start:start + count]]
    numbers = [line.split()[-1] for line in lines[values_at:] if line.strip()]
    if points < 1 or len(numbers) != count * points or any(len(words) != 3 for words in variables):
        raise MeasurementError(f"{path} holds {len(numbers)} values, not {count} for each of {points} points")
    state = {}
    for (_, name, kind), value in zip(variables, numbers[-count:]):
        if kind == "voltage" and name.startswith("v(") and name.endswith(")"):
            try:
                state[name[2:-1].lower()] = float(value)
            except ValueError:
                raise MeasurementError(f"{path}: {name} is {value}, not a number") from None
    return state


def ac_deck(header, netlist, subcircuits, settled, loops=LOOPS):
    """Return a deck of one probed copy of the cell for each given loop, each held at the woken point by its gate line."""
    parts = [f"* bias loop gain by double injection\n.include {header}\n.include {netlist}",
             *("\n".join(lines) for lines in subcircuits),
             LOADS, "vcc vcc 0 {vdd}\nvpd pd 0 0"]
    for name, _, _, node in loops:
        # Hold the gate line at its woken level through an inductor, because the cell has more than one
        # operating point. The inductor is open from the first AC point on.
        held = f"y_{name}" if node == HOLD_NODE else f"h_{name}"
        extra = "" if node == HOLD_NODE else f" {held}"
        parts.append(f"""xb_{name} vcc 0 pd feed_{name} vti_sink_{name} run_n_{name} x_{name} y_{name}{extra} bias_{name}
vhold_{name} hold_{name} 0 dc {settled[f"xb.{HOLD_NODE}"]:.9g}
lhold_{name} hold_{name} {held} {HOLD_INDUCTANCE:g}
{injection_sources(name)}
vfeed_{name} feed_{name} vb_{name} 0
vsink_{name} vti_{name} vti_sink_{name} 0
xl_{name} vb_{name} vti_{name} run_n_{name} vcc pd bias_loads
{operating_sources(name)}""")
    report = operating_report([name for name, *_ in loops])
    # Shunt every node by 1 Gohm here, since with 1 Tohm or 10 Gohm the operating point failed every
    # stepping method at fast_hot for some held gate levels. 1 Gohm moves a loop gain by less than 0.05%.
    parts.append(f""".options rshunt=1e9
.control
{injection_runs([name for name, *_ in loops], report)}
quit
.endc
.end
""")
    return "\n".join(parts)


def injections(path, names):
    """Return the frequencies and, for each loop, v(x) and i(vi) of one AC run."""
    titles, table = waveform.read_table(path)
    frequency = waveform.column(path, titles, table, "frequency")
    waveform.check_increasing(path, frequency, "frequency")
    if frequency[0] <= 0:
        raise MeasurementError(f"{path} starts at {frequency[0]:g} Hz")
    found = {}
    for name in names:
        found[name] = [waveform.column(path, titles, table, f"real({vector})")
                       + 1j * waveform.column(path, titles, table, f"imag({vector})")
                       for vector in (f"v(x_{name})", f"i(vi_{name})")]
    return frequency, found


def loop_gains(voltage_path, current_path, names):
    """Return the frequencies and the loop gain of each loop from the two AC runs."""
    frequency, first = injections(voltage_path, names)
    again, second = injections(current_path, names)
    if again.shape != frequency.shape or np.any(again != frequency):
        raise MeasurementError(f"{voltage_path} and {current_path} hold different frequencies")
    return frequency, {name: tian(*first[name], *second[name]) for name in names}


def main():
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER", "this corner")

    # Read the cell and probe one copy of it at each break
    try:
        with open(netlist) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {netlist}: {error.strerror}") from None
    lines = subcircuit(text)
    nodes = inner_nodes(lines)
    copies = [probed(lines, f"{CELL}_{name}", devices, position, node) for name, devices, position, node in LOOPS]
    waveform.progress("loops", f"{len(LOOPS)} breaks in {CELL}, {len(lines) - 2} instances, at {corner}")
    for copy, (name, devices, _, node) in zip(copies, LOOPS):
        waveform.progress("loops", f"break {name} at {node}: {moved_count(copy)} of {describe(devices)}")

    # Wake the cell from power-down, then take the plain operating point
    output = run_ngspice(folder, "loops_wake.sp", wake_deck(header, netlist))
    settled = last_state(os.path.join(folder, "loops_op.raw"))
    levels = reported(output, "LEVEL")
    missing = [node for node in nodes if f"xb.{node}" not in settled]
    if missing or not {"run_n", "feed", "feed_a", "feed_b", "op_feed"} <= set(levels):
        raise MeasurementError(f"the wake run reported no level for {' '.join(missing) or 'run_n or the feed'}")
    feed = levels["feed"]
    if feed <= 0 or abs(levels["feed_b"] - levels["feed_a"]) > FEED_DRIFT * feed:
        raise MeasurementError(f"the feed current has not settled 29 ns after the pd release ({feed * 1e6:.1f} uA)")
    if levels["run_n"] > RUN_N_LOW:
        raise MeasurementError(f"run_n is at {levels['run_n']:.3f} V after the wake, so the core does not run")
    if abs(levels["op_feed"] - feed) > OPERATING_POINT_MATCH * feed:
        raise MeasurementError(f"the plain operating point gives {levels['op_feed'] * 1e6:.1f} uA, "
                               f"not the woken {feed * 1e6:.1f} uA")
    waveform.progress("loops", f"woke to a feed current of {feed * 1e6:.1f} uA, and the operating point agrees")

    # Hold one copy at that point for each break in turn and inject twice
    # One deck a break keeps each matrix to one bias and its real loads.
    gains = {}
    for copy, loop in zip(copies, LOOPS):
        name = loop[0]
        output = run_ngspice(folder, f"loops_ac_{name}.sp", ac_deck(header, netlist, [copy], settled, [loop]))
        operating = reported(output, "FEED")
        holding = reported(output, "HOLD")
        if name not in operating or abs(operating[name] - feed) > OPERATING_POINT_MATCH * feed:
            found = f"{operating[name] * 1e6:.1f} uA" if name in operating else "nothing"
            raise MeasurementError(f"the operating point of copy {name} gives {found}, not the woken {feed * 1e6:.1f} uA")
        if name not in holding or abs(holding[name]) > HOLD_CURRENT:
            found = f"{holding[name] * 1e6:.3f} uA" if name in holding else "nothing"
            raise MeasurementError(f"the gate hold of copy {name} carries {found}, so the copy is not at the woken point")
        frequency, found = loop_gains(os.path.join(folder, "loops_voltage.dat"),
                                      os.path.join(folder, "loops_current.dat"), [name])
        gains.update(found)
        waveform.progress("loops", f"break {name}: {frequency.size} frequencies from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")

    # Report each loop and the worst peaking
    peaks = {name: peaking_db(gain) for name, gain in gains.items()}
    name, value = worst(peaks)
    waveform.progress("loops", f"loop {name} peaks most")
    for loop, gain in gains.items():
        waveform.figure(f"{loop}_t0", gain[0].real)
        waveform.figure(f"{loop}_peaking_db", peaks[loop])
    waveform.figure("peaking_max_db", value)


if __name__ == "__main__":
    waveform.run("loops", main)

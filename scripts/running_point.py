#!/usr/bin/env python3
"""Deck from the running point"""

import argparse
import os
import re
import subprocess

import waveform
from waveform import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
START_STOP = "15n"
STATE = "running_point.ic"
NODESETS = "running_point.ns"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s+at\s*=.*)?\s*$")

# The start-up transient's end state need not have settled, because the nodesets only lead gmin
# stepping to the running point and the operating point is then solved at DC, so the truncation
# error is ten times the default, as in the wake bench.
START_CONTROL = f"""\
.control
save v(vcc)
option trtol=70
tran 10p {START_STOP} 0 100p
let stop_time = time[length(time) - 1]
if stop_time < {START_STOP}*0.999
  echo "the start-up transient stopped at $&stop_time"
  quit 1
end
wrnodev {STATE}
.endc
"""

# The start-up transient replaces the deck's pd source by one without a DC value, so that its
# operating point is the power-down one. An eye deck's own, with pd low, failed at ff_hot_low, and
# ngspice gives the small-signal decks' source its DC value of 0 for a transient's operating point.
PD_SOURCE = re.compile(r"^vpd\s+pd\s+0\s+(?:0|dc\s+0\s+pwl\(0 \{vdd\} 0\.1n \{vdd\} 0\.15n 0\))\s*$", re.I | re.M)
RELEASE_PD = "vpd pd 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0)"

# Skip the plain Newton solve, which failed from these nodesets at tt and at ff_hot_low, so that gmin
# stepping starts at once (20 instead of 34 CPU seconds for the operating point at tt).
NODESET_OPTIONS = ".option noopiter\n"


def deck_parts(path):
    """Return the title, the circuit and the control section of a plain deck."""
    lines = waveform.read_lines(path)
    if not lines or not lines[0].strip() or lines[0].lstrip()[0] in "*.+":
        raise MeasurementError(f"{path} does not begin with a title line")
    lowered = [line.strip().lower() for line in lines]
    if lowered.count(".control") != 1 or lowered.count(".endc") != 1:
        raise MeasurementError(f"{path} does not hold exactly one .control section")
    start, end = lowered.index(".control"), lowered.index(".endc")
    if end < start or ".end" not in lowered[end + 1:]:
        raise MeasurementError(f"{path} has no .end after its .control section")
    circuit = "\n".join(lines[1:start]).replace("$ROOT", ROOT) + "\n"
    control = "\n".join(lines[start:end + 1]) + "\n"
    return lines[0], circuit, control


def compose(title, circuit, control, extra=""):
    """Return a deck of the circuit with the kit, the netlist and the extra lines ahead of it."""
    return (f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
            f"{extra}{circuit}{control}.end\n")


def start_circuit(circuit):
    """Return the circuit with pd asserted at its operating point and released at 0.15 ns."""
    if len(PD_SOURCE.findall(circuit)) != 1:
        raise MeasurementError("the deck holds no pd source that holds pd low or releases it at 0.15 ns")
    return PD_SOURCE.sub(RELEASE_PD, circuit)


def nodesets(state_path):
    """Return .nodeset lines for every node that a wrnodev file lists."""
    lines = []
    for number, line in enumerate(waveform.read_lines(state_path), 1):
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic v\(([^()\s]+)\) = (\S+)", line.strip())
        if not match or not waveform.is_number(match.group(2)):
            raise MeasurementError(f"{state_path} line {number}: not a node voltage")
        value = float(match.group(2))
        if value != value or abs(value) == float("inf"):
            raise MeasurementError(f"{state_path} line {number}: {match.group(1)} is not finite")
        lines.append(f".nodeset v({match.group(1)}) = {match.group(2)}")
    if not lines:
        raise MeasurementError(f"{state_path} lists no node")
    return "\n".join(lines) + "\n"


def run_deck(label, text):
    """Write and run one deck in SIGNOFF_DIR, and return its output."""
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.path.join(folder, f"{label}.sp"), "w") as handle:
        handle.write(text)
    return run_tool(["ngspice", "-b", f"{label}.sp"], label)


def run_tool(command, label):
    """Run a tool in SIGNOFF_DIR with its output in LABEL.log, and fail on an error or a lost nodeset."""
    folder = os.environ["SIGNOFF_DIR"]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise MeasurementError(f"cannot run {command[0]}: {error.strerror}") from None
    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{label}.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0 or re.search(r"^\s*Error|non-existent node", output, re.M | re.I):
        raise MeasurementError(f"{command[0]} failed on {label}, see {label}.log")
    return result.stdout


def figures(output):
    """Return the "name = number" lines that a deck printed, in order."""
    found = []
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            found.append((match.group(1), match.group(2)))
    return found


def main():
    parser = argparse.ArgumentParser(description="Run a deck from nodesets that a start-up"
                                                 " transient at the same corner gives.")
    parser.add_argument("deck", help="plain deck under bench/")
    parser.add_argument("--post", help="command that measures the deck's tables, run from the project root")
    args = parser.parse_args()
    for name in ENVIRONMENT:
        if not os.environ.get(name):
            raise MeasurementError(f"{name} is not set; run this as a signoff command bench")
    title, circuit, control = deck_parts(os.path.join(ROOT, args.deck))
    label = os.path.splitext(os.path.basename(args.deck))[0]

    # Start the bias from power-down and record every node
    run_deck(f"{label}_start", compose(title, start_circuit(circuit), START_CONTROL))
    found = nodesets(waveform.data_path(STATE))
    with open(waveform.data_path(NODESETS), "w") as handle:
        handle.write(found)
    waveform.progress("running_point", f"{found.count(chr(10))} nodesets from the start-up transient")

    # Run the deck's own control from those nodesets
    output = run_deck(label, compose(title, circuit, control, NODESET_OPTIONS + f".include {NODESETS}\n"))
    printed = figures(output)
    if not printed:
        raise MeasurementError(f"{label}.sp printed no figure")
    for name, value in printed:
        print(f"{name} = {value}")

    # Measure the tables
    if args.post:
        result = subprocess.run(args.post, shell=True, cwd=ROOT, capture_output=True, text=True)
        print(result.stdout, end="")
        if result.returncode != 0:
            raise MeasurementError(f"{args.post} failed: {result.stderr.strip()}")


if __name__ == "__main__":
    waveform.run("running_point", main)

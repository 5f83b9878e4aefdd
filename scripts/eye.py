#!/usr/bin/env python3
"""PAM-4 eye of one PRBS-7 period"""

import argparse
import importlib.util

import numpy as np

import prbs
import rlm
import waveform
from waveform import MeasurementError

OVERSAMPLING = 32
PHASES = 100
IREF_WINDOW = 0.2e-9
IREF_TOLERANCE = 0.01
MIN_LEAD = 16


def find_delay(time, vd, hold, unit_interval):
    """Return the delay of the output's edge centres, modulo one period, within half a period."""
    step = unit_interval / OVERSAMPLING
    count = prbs.PERIOD * OVERSAMPLING
    grid = hold + step * np.arange(int((time[-1] - hold) / step) + 1)
    values = np.interp(grid, time, vd)
    values -= values.mean()

    # Correlate the folded output with the ideal symbol waveform
    folded = np.bincount(np.arange(grid.size) % count, weights=values, minlength=count)
    reference = np.repeat(prbs.symbols() - 1.5, OVERSAMPLING)
    correlation = np.fft.irfft(np.fft.rfft(folded) * np.conj(np.fft.rfft(reference)), count)

    # Take the largest magnitude so that an inverted output is still aligned and shows negative
    shift = int(np.argmax(np.abs(correlation)))
    if shift >= count / 2:
        shift -= count
    return shift * step


def last_window(time, hold, unit_interval, delay):
    """Return the start of the last whole period after the hold, aligned to the output."""
    period = prbs.PERIOD * unit_interval
    origin = hold + delay
    first = max(0, int(np.ceil((hold - origin) / period - 1e-9)))
    last = int(np.floor((time[-1] - origin) / period + 1e-9)) - 1
    if last < first:
        raise MeasurementError(
            f"data ends at {time[-1] * 1e9:.3f} ns, short of one whole PRBS period after the hold")
    return origin + last * period, last


def class_samples(samples, symbols):
    groups = [samples[symbols == level] for level in range(4)]
    for level, group in enumerate(groups):
        if group.size == 0:
            raise MeasurementError(f"symbol class {level} has no samples")
    return groups


def eye_heights(groups):
    return [groups[i + 1].min() - groups[i].max() for i in range(3)]


def scan_phases(time, vd, start, unit_interval, symbols, phases):
    """Return the phase with the largest smallest eye, and the samples there."""
    instants = start + (np.arange(prbs.PERIOD)[None, :] + phases[:, None]) * unit_interval
    samples = np.interp(instants, time, vd)
    smallest = [min(eye_heights(class_samples(row, symbols))) for row in samples]
    best = int(np.argmax(smallest))
    return phases[best], samples[best]


def best_phase(time, vd, start, unit_interval, symbols):
    step = 1 / PHASES
    phase, _ = scan_phases(time, vd, start, unit_interval, symbols, np.arange(PHASES) * step)

    # Refine around the best coarse phase, staying inside the UI
    fine = np.clip(phase + np.linspace(-step, step, 41), 0, 1 - step / 20)
    return scan_phases(time, vd, start, unit_interval, symbols, fine)


def reference_current(time, iref, start, stop):
    grid = np.linspace(start, stop, 201)
    return np.abs(np.interp(grid, time, iref)).mean()


def check_reference(time, iref, start, unit_interval):
    """Print the reference current at both ends of the folded period, and refuse it if it moved."""
    period = prbs.PERIOD * unit_interval
    iref_start = reference_current(time, iref, start, start + IREF_WINDOW)
    iref_end = reference_current(time, iref, start + period - IREF_WINDOW, start + period)
    waveform.figure("iref_start_ua", iref_start * 1e6)
    waveform.figure("iref_end_ua", iref_end * 1e6)
    if iref_end == 0:
        raise MeasurementError("DAC reference current is zero at the end of the folded period")
    if abs(iref_start - iref_end) > IREF_TOLERANCE * iref_end:
        raise MeasurementError(
            f"DAC reference current moved from {iref_start * 1e6:.3f} uA to {iref_end * 1e6:.3f} uA"
            " across the folded period, so the bias had not settled")


def plot_eye(path, label, time, vd, start, phase, unit_interval, levels):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Overlay two UI around each sampling instant
    offsets = np.linspace(-1, 1, 81)
    drawing, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    for k in range(prbs.PERIOD):
        centre = start + (k + phase) * unit_interval
        trace = np.interp(centre + offsets * unit_interval, time, vd)
        axes.plot(offsets, trace * 1e3, color="tab:blue", linewidth=0.5, alpha=0.4)
    for level in levels:
        axes.axhline(level * 1e3, color="tab:gray", linewidth=0.5, linestyle=":")
    axes.axvline(0, color="tab:red", linewidth=0.8)
    axes.set_xlabel("time from sampling instant (UI)")
    axes.set_ylabel("vd (mV)")
    axes.set_title(f"PAM-4 eye, {1e-9 / unit_interval:g} GBaud, {label}")
    drawing.tight_layout()
    drawing.savefig(path)
    plt.close(drawing)


def main():
    parser = argparse.ArgumentParser(description="Fold the PAM-4 eye of the last PRBS-7 period.")
    parser.add_argument("--data", required=True, help="wrdata file with vd and iref, in SIGNOFF_DIR")
    parser.add_argument("--no-iref", action="store_true",
                        help="the data is the real-number model's, which has no reference current to check")
    parser.add_argument("--baud", type=float, required=True, help="symbol rate, for example 20e9")
    parser.add_argument("--hold", type=float, default=20e-9, help="time the stimulus holds its first bit (s)")
    parser.add_argument("--lead", type=int, default=0, help="bits played between the hold and the first whole period")
    parser.add_argument("--png", help="also draw the eye into this PNG (needs matplotlib)")
    parser.add_argument("--label", help="source of the data for the PNG title, for example 'schematic, tt'")
    args = parser.parse_args()
    if args.baud <= 0:
        parser.error("--baud must be positive")
    if not 0 <= args.lead < prbs.PERIOD:
        parser.error(f"--lead must be 0 to {prbs.PERIOD - 1} bits")
    if args.png:
        if not args.label:
            parser.error("--png needs --label to say where the data comes from")
        if importlib.util.find_spec("matplotlib") is None:
            raise MeasurementError("--png needs matplotlib, which is not installed")

    # Read the output and the DAC reference current
    path = waveform.data_path(args.data)
    names, table = waveform.read_table(path)
    time = waveform.column(path, names, table, "time")
    vd = waveform.column(path, names, table, "vd")
    iref = None if args.no_iref else waveform.column(path, names, table, "iref")
    waveform.check_increasing(path, time, "time")
    if time[0] > args.hold:
        raise MeasurementError(f"data begins at {time[0] * 1e9:.3f} ns, after the hold")
    waveform.progress("eye", f"{time.size} points up to {time[-1] * 1e9:.3f} ns from {args.data}")

    # Align the symbols and choose the sampling phase
    unit_interval = 1 / args.baud
    symbols = prbs.symbols()
    origin = args.hold + args.lead * unit_interval
    delay = find_delay(time, vd, origin, unit_interval)
    start, index = last_window(time, origin, unit_interval, delay)

    # Fold no period whose first bits follow the long run of the hold
    if index == 0 and args.lead < MIN_LEAD:
        raise MeasurementError(
            f"the folded period is the first after the hold and only {args.lead} bits lead into it")
    waveform.progress("eye", f"edge centres delayed {delay * 1e12:.2f} ps,"
                             f" folding period {index + 1} from {start * 1e9:.3f} ns")
    phase, samples = best_phase(time, vd, start, unit_interval, symbols)
    groups = class_samples(samples, symbols)
    heights = eye_heights(groups)
    levels = [group.mean() for group in groups]
    try:
        mismatch = rlm.rlm(levels)
    except ValueError as error:
        raise MeasurementError(str(error)) from None

    # Check that the bias had settled across the window
    if iref is not None:
        check_reference(time, iref, start, unit_interval)

    waveform.figure("eye_min_mv", min(heights) * 1e3)
    waveform.figure("eye_lower_mv", heights[0] * 1e3)
    waveform.figure("eye_middle_mv", heights[1] * 1e3)
    waveform.figure("eye_upper_mv", heights[2] * 1e3)
    waveform.figure("outer_mvppd", (levels[3] - levels[0]) * 1e3)
    for level, value in enumerate(levels):
        waveform.figure(f"level{level}_mv", value * 1e3)
    waveform.figure("rlm", mismatch, 5)
    waveform.figure("phase_ui", delay / unit_interval + phase)

    if args.png:
        plot_eye(args.png, args.label, time, vd, start, phase, unit_interval, levels)
        waveform.progress("eye", f"drew {args.png}")


if __name__ == "__main__":
    waveform.run("eye", main)

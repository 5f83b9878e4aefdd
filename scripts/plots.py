#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import os

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import groupdelay
import trim
import wake
import waveform
from waveform import MeasurementError

LARGEST_PNG = 200e3
DPI = 100
RETURN_LOSS_LIMIT = 10.0
WAKE_LIMIT = 20e-9
STATE_COLORS = ("tab:blue", "tab:orange", "tab:green", "tab:red")


def run_title(what, source, command):
    return f"{what}, {source}\n{command}"


def save(drawing, png, tight=True):
    if tight:
        drawing.tight_layout()
    drawing.savefig(png, dpi=DPI)
    plt.close(drawing)

    # Refuse an image too large for the datasheet
    size = os.path.getsize(png)
    if size >= LARGEST_PNG:
        raise MeasurementError(f"{png} is {size / 1e3:.0f} kB, over the 200 kB of a datasheet image")
    waveform.progress("plots", f"drew {png} ({size / 1e3:.0f} kB)")


def plot_response(folder, png, source, command):
    """|H| of both paths, and their group delay over the band."""
    # Read both paths and take their delay on the band's points
    curves = {}
    for path in ("msb", "lsb"):
        frequency, response = groupdelay.read_response(os.path.join(folder, f"ac_{path}.dat"))
        delay = groupdelay.group_delay(f"ac_{path}.dat", frequency, response)
        band = np.concatenate([groupdelay.BAND, frequency])
        band = np.unique(band[(band >= groupdelay.BAND[0]) & (band <= groupdelay.BAND[1])])
        with np.errstate(divide="ignore"):
            gain = 20 * np.log10(np.abs(response))
        curves[path] = {"frequency": frequency, "gain_db": gain, "band": band,
                        "delay_ps": groupdelay.in_log_frequency(frequency, delay, band) * 1e12,
                        "bandwidth": groupdelay.bandwidth(frequency, response)}

    # Draw gain above, delay below
    drawing, (upper, lower) = plt.subplots(2, 1, figsize=(6, 6))
    for path, color in (("msb", "tab:blue"), ("lsb", "tab:orange")):
        curve = curves[path]
        upper.semilogx(curve["frequency"] / 1e9, curve["gain_db"], color=color, label=path.upper())
        if curve["bandwidth"] is not None:
            corner = curve["bandwidth"]
            level = np.interp(np.log10(corner), np.log10(curve["frequency"]), curve["gain_db"])
            upper.plot(corner / 1e9, level, "o", color=color, markersize=4,
                       label=f"{path.upper()} -3 dB at {corner / 1e9:.1f} GHz")
        lower.plot(curve["band"] / 1e9, curve["delay_ps"], color=color, label=path.upper())
    upper.axvline(groupdelay.BAND[1] / 1e9, color="tab:gray", linewidth=0.8, linestyle="--", label="16 GHz")
    upper.set_xlabel("frequency (GHz)")
    upper.set_ylabel("|H| (dB)")
    upper.grid(True, which="both", linewidth=0.3)
    upper.legend(fontsize=8)
    lower.set_xlabel("frequency (GHz)")
    lower.set_ylabel("group delay (ps)")
    lower.set_xlim(groupdelay.BAND[0] / 1e9, groupdelay.BAND[1] / 1e9)
    lower.grid(True, linewidth=0.3)
    # Name the largest delay difference in the legend
    difference = curves["msb"]["delay_ps"] - np.interp(curves["msb"]["band"], curves["lsb"]["band"],
                                                       curves["lsb"]["delay_ps"])
    curves["largest_difference_ps"] = float(np.max(np.abs(difference)))
    lower.legend(fontsize=8, title=f"largest difference {curves['largest_difference_ps']:.2f} ps",
                 title_fontsize=8)
    upper.set_title(run_title("MSB and LSB paths, out_p - out_n per volt of source", source, command), fontsize=9)
    save(drawing, png)
    return curves


def plot_levels(folder, png, source, command):
    """Four static levels against each code, the other code at 8."""
    # Rebuild the level table as the trim search does
    results = trim.read_points(os.path.join(folder, "trim_sweep.dat"))
    table = trim.level_table(results)
    codes = np.arange(16)
    nominal = trim.NOMINAL
    sweeps = {
        "msb": {"levels": np.array([table[(code, nominal)] for code in codes]),
                "measured": {state: [results[(code, nominal, state >> 1, state & 1)][0] for code in codes]
                             for state in (1, 3)}},
        "lsb": {"levels": np.array([table[(nominal, code)] for code in codes]),
                "measured": {state: [results[(nominal, code, state >> 1, state & 1)][0] for code in codes]
                             for state in (2, 3)}},
    }

    # Draw one panel for each swept code
    drawing, panels = plt.subplots(1, 2, figsize=(9, 4.6), sharey=True)
    for axes, (path, sweep) in zip(panels, sweeps.items()):
        other = "lsb" if path == "msb" else "msb"
        for state in range(4):
            axes.plot(codes, sweep["levels"][:, state] * 1e3, color=STATE_COLORS[state], label=f"level {state}")
        for state, values in sweep["measured"].items():
            axes.plot(codes, np.array(values) * 1e3, "o", color=STATE_COLORS[state], markersize=3,
                      fillstyle="none")
        axes.axvline(nominal, color="tab:gray", linewidth=0.8, linestyle="--")
        axes.set_xlabel(f"{path}_code ({other}_code = {nominal})")
        axes.set_xticks(codes[::3])
        axes.grid(True, linewidth=0.3)
    panels[0].set_ylabel("out_p - out_n (mV)")
    handles, labels = panels[0].get_legend_handles_labels()
    drawing.legend(handles, labels, loc="lower center", ncol=4, fontsize=8,
                   title="lines by superposition, circles are operating points", title_fontsize=8)
    drawing.suptitle(run_title("static levels against trim code", source, command), fontsize=9)
    drawing.tight_layout(rect=(0, 0.14, 1, 1))
    save(drawing, png, tight=False)
    return {path: sweep["levels"] for path, sweep in sweeps.items()}


def plot_wake(folder, png, source, command):
    """The four held outputs after the pd release, each with its 5% band."""
    # Read the outputs and find the release
    path = os.path.join(folder, "wake.dat")
    names, table = waveform.read_table(path)
    time = waveform.column(path, names, table, "time")
    waveform.check_increasing(path, time, "time")
    pd_name = "v(pd)" if "v(pd)" in names else "pd"
    pd = waveform.column(path, names, table, pd_name)
    outputs = [name for name in names if name not in ("time", pd_name)]
    if len(outputs) != 4:
        raise MeasurementError(f"{path} holds {len(outputs)} outputs besides time and pd, not four")
    release = wake.release_time(path, time, pd)
    if time[-1] - wake.FINAL_WINDOW <= release:
        raise MeasurementError(f"{path} ends less than 2 ns after the pd release")

    # Show the wake window only, and never past the data
    stop = min(time[-1], WAKE_LIMIT + release)
    shown = time <= stop
    drawing, axes = plt.subplots(figsize=(7, 4.2))
    finals = []
    bands = []
    settled = []
    for state, name in enumerate(outputs):
        values = waveform.column(path, names, table, name)
        final = wake.final_value(time, values)
        band = wake.BAND * abs(final)
        moment = wake.settling_time(time, values, final)
        finals.append(final)
        bands.append(band)
        settled.append(moment)
        color = STATE_COLORS[state]
        axes.plot(time[shown] * 1e9, values[shown] * 1e3, color=color, linewidth=1, label=f"level {state}")
        axes.axhspan((final - band) * 1e3, (final + band) * 1e3, color=color, alpha=0.2, linewidth=0)
        if moment is not None:
            axes.plot(moment * 1e9, np.interp(moment, time, values) * 1e3, "o", color=color, markersize=4)
    axes.axvline(release * 1e9, color="tab:gray", linewidth=0.8, linestyle="--")
    axes.text(release * 1e9, 1.01, "pd released", fontsize=8, color="tab:gray", ha="center",
              transform=axes.get_xaxis_transform())
    axes.set_xlim(0, stop * 1e9)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("out_p - out_n (mV)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 1),
                title="bands are 5%\nof final, dots\nenter them", title_fontsize=7)
    axes.set_title(run_title("wake-up from power-down", source, command), fontsize=9, pad=14)
    save(drawing, png)
    return {"release": release, "finals": finals, "bands": bands, "settled": settled}


def plot_return_loss(folder, png, source, command):
    """Output return loss up to the band's upper edge."""
    # Read and check the sweep
    path = os.path.join(folder, "s22.dat")
    names, table = waveform.read_table(path)
    frequency = waveform.column(path, names, table, "frequency")
    loss = waveform.column(path, names, table, "rl")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequency must be positive and rising")
    if frequency[-1] < groupdelay.BAND[1] * 0.999:
        raise MeasurementError(f"{path} stops at {frequency[-1] / 1e9:g} GHz, short of 16 GHz")

    # Draw the loss and its least point
    drawing, axes = plt.subplots(figsize=(6.4, 4))
    axes.semilogx(frequency / 1e9, loss, color="tab:blue", label="return loss")
    axes.axhline(RETURN_LOSS_LIMIT, color="tab:red", linewidth=0.8, linestyle="--", label="10 dB")
    worst = int(np.argmin(loss))
    axes.plot(frequency[worst] / 1e9, loss[worst], "o", color="tab:blue", markersize=4,
              label=f"least {loss[worst]:.1f} dB at {frequency[worst] / 1e9:.1f} GHz")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("return loss (dB)")
    axes.set_ylim(0, max(30.0, float(np.max(loss)) + 2))
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    axes.set_title(run_title("output return loss, 100 ohm differential", source, command), fontsize=9)
    save(drawing, png)
    return {"least_db": float(loss[worst]), "at": float(frequency[worst])}


PLOTS = (("response", "ac", plot_response), ("levels", "trim", plot_levels),
         ("wake", "wake", plot_wake), ("s22", "s22", plot_return_loss))


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from the run folders of signoff sim.")
    parser.add_argument("--runs", default="build/plots/spec", help="spec folder that signoff sim --out left")
    parser.add_argument("--config", default="signoff/cocpam.toml", help="configuration that the runs used")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--source", required=True, help="what was simulated, for example \"extracted core\"")
    parser.add_argument("--out", default="doc", help="folder of the PNGs")
    args = parser.parse_args()

    # Draw each plot from its own bench's run folder
    for name, bench, plot in PLOTS:
        folder = os.path.abspath(os.path.join(args.runs, bench, args.corner))
        command = f"signoff sim {args.config} {bench} --corner {args.corner}"
        png = os.path.join(args.out, f"{name}_{args.corner}.png")
        waveform.progress("plots", f"reading {folder}")
        plot(folder, png, f"{args.source}, {args.corner}", command)


if __name__ == "__main__":
    waveform.run("plots", main)

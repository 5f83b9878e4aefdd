"""Datasheet plot tests"""

import numpy as np
import pytest

import plots
import trim
from conftest import write_table
from waveform import MeasurementError

SOURCE = "test tables, tt"
COMMAND = "made by the test"
PNG_MAGIC = b"\x89PNG\r\n\x1a\n"


def check_png(path):
    data = path.read_bytes()
    assert data.startswith(PNG_MAGIC)
    assert 1000 < len(data) < 200e3


def one_pole(frequency, pole, delay, gain):
    return gain / (1 + 1j * frequency / pole) * np.exp(-2j * np.pi * frequency * delay)


def write_response(folder, msb_delay=16e-12, lsb_delay=15e-12, stop=100e9):
    frequency = np.geomspace(1e8, stop, 161)
    for path, pole, delay, gain in (("msb", 30e9, msb_delay, 0.8), ("lsb", 12e9, lsb_delay, 0.4)):
        response = one_pole(frequency, pole, delay, gain)
        write_table(folder / f"ac_{path}.dat", ["frequency", "h", "h"], [frequency, response.real, response.imag])


def msb_amplitude(code):
    return 0.14 * (24 + code) / 32


def lsb_amplitude(code):
    return 0.07 * (24 + code) / 32


def write_sweep(folder, requests=None):
    """A DC sweep of exact superposition, with half-step rows between the whole ones as the bench writes."""
    requests = trim.sweep_requests() if requests is None else requests
    rows = []
    for index, (msb_code, lsb_code, msb_bit, lsb_bit) in enumerate(requests):
        vd = msb_amplitude(msb_code) * (2 * msb_bit - 1) + lsb_amplitude(lsb_code) * (2 * lsb_bit - 1)
        rows.append([msb_code, lsb_code, msb_bit, lsb_bit, vd, 7e-4])
        if index + 1 < len(requests):
            rows.append([msb_code + 0.5, lsb_code + 0.25, 0.5, 0.5, 0.0, 7e-4])
    write_table(folder / "trim_sweep.dat", ["v(mcode)", "v(lcode)", "v(msel)", "v(lsel)", "vd", "iref"],
                np.array(rows).T)


FINALS = [-0.21, -0.07, 0.07, 0.21]
RELEASE = 1e-9


def write_wake(folder, constants, names=("time", "s0", "s1", "s2", "s3", "v(pd)")):
    time = np.linspace(0, 60e-9, 6001)
    pd = np.interp(time, [0, RELEASE, RELEASE + 50e-12, 60e-9], [1.8, 1.8, 0, 0])
    running = np.clip(time - RELEASE - 25e-12, 0, None)
    outputs = [final * (1 - np.exp(-running / constant)) for final, constant in zip(FINALS, constants)]
    outputs = outputs[:len(names) - 2]
    write_table(folder / "wake.dat", list(names), [time, *outputs, pd])


def write_return_loss(folder, stop=16e9):
    frequency = np.geomspace(1e8, stop, 101)
    loss = 25 - 12 * np.exp(-((np.log10(frequency) - 10) / 0.2) ** 2)
    write_table(folder / "s22.dat", ["frequency", "rl"], [frequency, loss])


@pytest.mark.parametrize("msb_delay, lsb_delay", [(16e-12, 15e-12), (15e-12, 16e-12)])
def test_response(tmp_path, msb_delay, lsb_delay):
    write_response(tmp_path, msb_delay, lsb_delay)
    curves = plots.plot_response(tmp_path, tmp_path / "response.png", SOURCE, COMMAND)
    check_png(tmp_path / "response.png")

    # One pole's group delay adds 1/(2 pi fp) at low frequency
    for path, pole, delay in (("msb", 30e9, msb_delay), ("lsb", 12e9, lsb_delay)):
        band = curves[path]["band"]
        expected = (delay + 1 / (2 * np.pi * pole) / (1 + (band / pole) ** 2)) * 1e12
        assert band[0] >= 1e9 and band[-1] <= 16e9
        assert curves[path]["delay_ps"] == pytest.approx(expected, abs=0.05)
        assert curves[path]["bandwidth"] == pytest.approx(pole * np.sqrt(10 ** 0.3 - 1), rel=0.01)
    band = curves["msb"]["band"]
    difference = ((msb_delay + 1 / (2 * np.pi * 30e9) / (1 + (band / 30e9) ** 2))
                  - (lsb_delay + 1 / (2 * np.pi * 12e9) / (1 + (band / 12e9) ** 2)))
    assert curves["largest_difference_ps"] == pytest.approx(np.abs(difference).max() * 1e12, abs=0.05)
    assert curves["msb"]["gain_db"][0] == pytest.approx(20 * np.log10(0.8), abs=0.01)
    assert curves["lsb"]["gain_db"][0] == pytest.approx(20 * np.log10(0.4), abs=0.01)


def test_levels(tmp_path):
    write_sweep(tmp_path)
    levels = plots.plot_levels(tmp_path, tmp_path / "levels.png", SOURCE, COMMAND)
    check_png(tmp_path / "levels.png")

    # Level k is 2 msb + lsb, so the MSB code moves levels 0 and 1 apart from 2 and 3
    for code in (0, 15):
        msb, lsb = msb_amplitude(code), lsb_amplitude(8)
        assert levels["msb"][code] == pytest.approx([-msb - lsb, -msb + lsb, msb - lsb, msb + lsb], abs=1e-9)
        msb, lsb = msb_amplitude(8), lsb_amplitude(code)
        assert levels["lsb"][code] == pytest.approx([-msb - lsb, -msb + lsb, msb - lsb, msb + lsb], abs=1e-9)


@pytest.mark.parametrize("constants", [[3e-9, 1e-9, 1.5e-9, 2e-9], [1e-9, 1.5e-9, 2e-9, 2.5e-9]])
def test_wake(tmp_path, constants):
    write_wake(tmp_path, constants)
    result = plots.plot_wake(tmp_path, tmp_path / "wake.png", SOURCE, COMMAND)
    check_png(tmp_path / "wake.png")
    assert result["release"] == pytest.approx(RELEASE + 25e-12, abs=1e-12)
    assert result["finals"] == pytest.approx(FINALS, abs=1e-4)
    assert result["bands"] == pytest.approx([0.05 * abs(final) for final in FINALS], abs=1e-5)

    # An exponential enters its 5% band after ln(20) time constants
    expected = [RELEASE + 25e-12 + constant * np.log(20) for constant in constants]
    assert result["settled"] == pytest.approx(expected, abs=10e-12)


def test_return_loss(tmp_path):
    write_return_loss(tmp_path)
    result = plots.plot_return_loss(tmp_path, tmp_path / "s22.png", SOURCE, COMMAND)
    check_png(tmp_path / "s22.png")
    assert result["least_db"] == pytest.approx(13.0, abs=0.05)
    assert result["at"] == pytest.approx(10e9, rel=0.05)


@pytest.mark.parametrize("plot, name", [(plots.plot_response, "ac_msb.dat"), (plots.plot_levels, "trim_sweep.dat"),
                                        (plots.plot_wake, "wake.dat"), (plots.plot_return_loss, "s22.dat")])
def test_missing_table(tmp_path, plot, name):
    write_response(tmp_path)
    write_sweep(tmp_path)
    write_wake(tmp_path, [1e-9] * 4)
    write_return_loss(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasurementError, match=name):
        plot(tmp_path, tmp_path / "out.png", SOURCE, COMMAND)
    assert not (tmp_path / "out.png").exists()


@pytest.mark.parametrize("plot, name", [(plots.plot_response, "ac_lsb.dat"), (plots.plot_levels, "trim_sweep.dat"),
                                        (plots.plot_wake, "wake.dat"), (plots.plot_return_loss, "s22.dat")])
def test_garbled_table(tmp_path, plot, name):
    write_response(tmp_path)
    write_sweep(tmp_path)
    write_wake(tmp_path, [1e-9] * 4)
    write_return_loss(tmp_path)
    lines = (tmp_path / name).read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    (tmp_path / name).write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="not a number"):
        plot(tmp_path, tmp_path / "out.png", SOURCE, COMMAND)
    assert not (tmp_path / "out.png").exists()


def test_incomplete_tables(tmp_path):
    write_response(tmp_path, stop=10e9)
    with pytest.raises(MeasurementError, match="does not cover"):
        plots.plot_response(tmp_path, tmp_path / "out.png", SOURCE, COMMAND)

    write_sweep(tmp_path, trim.sweep_requests()[:-3])
    with pytest.raises(MeasurementError, match="lacks 3 operating points"):
        plots.plot_levels(tmp_path, tmp_path / "out.png", SOURCE, COMMAND)

    write_wake(tmp_path, [1e-9] * 4, names=("time", "s0", "s1", "s2", "v(pd)"))
    with pytest.raises(MeasurementError, match="not four"):
        plots.plot_wake(tmp_path, tmp_path / "out.png", SOURCE, COMMAND)

    write_return_loss(tmp_path, stop=8e9)
    with pytest.raises(MeasurementError, match="short of 16 GHz"):
        plots.plot_return_loss(tmp_path, tmp_path / "out.png", SOURCE, COMMAND)

    write_table(tmp_path / "s22.dat", ["frequency", "s22"], [np.geomspace(1e8, 16e9, 11), np.ones(11)])
    with pytest.raises(MeasurementError, match="no column rl"):
        plots.plot_return_loss(tmp_path, tmp_path / "out.png", SOURCE, COMMAND)
    assert not (tmp_path / "out.png").exists()

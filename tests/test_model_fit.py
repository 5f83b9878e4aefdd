"""Model parameter fit tests"""

import math
import subprocess

import numpy as np
import pytest

import model_fit
from conftest import ROOT

RELEASE = 1e-9
ASSERTION = 16e-9
STOP = 20e-9


def dac_amplitude(fixed, segments, code):
    return fixed + sum(segment for bit, segment in enumerate(segments) if code >> bit & 1)


def known_levels(msb=(0.107, (0.0046, 0.0088, 0.0181, 0.0352)), lsb=(0.0525, (0.0021, 0.0045, 0.0086, 0.0178)),
                 offset=-0.0012, even=0.03, cubic=0.4):
    """Levels of a driver with known DAC amplitudes and compression, at every requested point."""
    def level(msb_code, lsb_code, msb_bit, lsb_bit):
        linear = ((2 * msb_bit - 1) * dac_amplitude(*msb, msb_code)
                  + (2 * lsb_bit - 1) * dac_amplitude(*lsb, lsb_code))
        return offset + linear + even * linear ** 2 - cubic * linear ** 3
    return {request: level(*request) for request in model_fit.level_requests()}


def second_order(frequency, gain, natural, damping, delay):
    s = 2j * np.pi * frequency
    omega = 2 * np.pi * natural
    return gain * omega ** 2 / (s ** 2 + 2 * damping * omega * s + omega ** 2) * np.exp(-s * delay)


def ac_sweep(gain=0.66, natural=36e9, damping=0.48, delay=11e-12):
    frequency = np.logspace(8, 11, 121)
    return frequency, second_order(frequency, gain, natural, damping, delay)


def wake_run(final=0.21, pd_level=1e-4, delay=1.0e-9, tau=0.6e-9, fall_delay=0.1e-9, fall_tau=0.3e-9,
             overshoot=0.0):
    """A wake that settles with a delay and one time constant, and falls after the assertion."""
    time = np.linspace(0, STOP, 8001)
    origin = RELEASE + model_fit.PD_EDGE / 2
    running = np.clip(time - origin - delay, 0, None)
    share = (1 - np.exp(-running / tau)) * (1 + overshoot * np.exp(-running / tau))
    falling = np.clip(time - ASSERTION - model_fit.PD_EDGE / 2 - fall_delay, 0, None)
    share = np.where(time > ASSERTION, share * np.exp(-falling / fall_tau), share)
    return time, pd_level + (final - pd_level) * share, RELEASE, ASSERTION


def supply(levels_fit, base=6.1e-3, slope=0.021, pd=3e-6):
    active = {}
    for pair in model_fit.SUPPLY_PAIRS:
        total = sum(model_fit.path_amplitude(levels_fit, path, code) for path, code in zip(("msb", "lsb"), pair))
        active[pair] = base + slope * total
    return {"active": active, "pd": pd}


def measurements(**changes):
    levels = known_levels()
    fitted, _, _ = model_fit.fit_levels(levels)
    result = {"levels": levels, "ac_msb": ac_sweep(), "ac_lsb": ac_sweep(0.33, 43e9, 0.44, 12.5e-12),
              "wake": wake_run(), "supply": supply(fitted), "corner": "tt", "vdd": 1.8, "temp": 27.0}
    result.update(changes)
    return result


# Static levels

def test_level_requests_fit_one_sweep():
    requests = model_fit.level_requests()
    print(f"{len(requests)} level requests")
    assert len(requests) <= 130
    assert len(set(requests)) == len(requests)
    for msb_code, lsb_code, msb_bit, lsb_bit in requests:
        assert 0 <= msb_code <= 15 and 0 <= lsb_code <= 15 and msb_bit in (0, 1) and lsb_bit in (0, 1)
    for state in range(4):
        assert (8, 8, state >> 1, state & 1) in requests


@pytest.mark.parametrize("msb, lsb", [
    ((0.107, (0.0046, 0.0088, 0.0181, 0.0352)), (0.0525, (0.0021, 0.0045, 0.0086, 0.0178))),
    ((0.0525, (0.0021, 0.0045, 0.0086, 0.0178)), (0.107, (0.0046, 0.0088, 0.0181, 0.0352))),
])
def test_known_levels_come_back(msb, lsb):
    fitted, rms, _ = model_fit.fit_levels(known_levels(msb, lsb))
    assert rms < 1e-9
    assert fitted["level_offset"] == pytest.approx(-0.0012, rel=1e-6)
    assert fitted["level_even"] == pytest.approx(0.03, rel=1e-6)
    assert fitted["level_cubic"] == pytest.approx(0.4, rel=1e-6)
    for path, (fixed, segments) in (("msb", msb), ("lsb", lsb)):
        assert fitted[f"{path}_fixed"] == pytest.approx(fixed, rel=1e-6)
        for bit, segment in enumerate(segments):
            assert fitted[f"{path}_segment[{bit}]"] == pytest.approx(segment, rel=1e-6)


def test_static_level_matches_the_driver():
    levels = known_levels()
    fitted, _, _ = model_fit.fit_levels(levels)
    for request, value in levels.items():
        assert model_fit.static_level(fitted, *request) == pytest.approx(value, abs=1e-9)

    # Level 3 is the most positive
    assert model_fit.static_level(fitted, 8, 8, 1, 1) > model_fit.static_level(fitted, 8, 8, 1, 0) > 0


def test_inverted_levels_fail():
    levels = {request: -value for request, value in known_levels().items()}
    with pytest.raises(ValueError, match="inverted"):
        model_fit.fit_levels(levels)


def test_swapped_paths_fail():
    levels = {(lsb_code, msb_code, lsb_bit, msb_bit): value
              for (msb_code, lsb_code, msb_bit, lsb_bit), value in known_levels().items()}
    fitted, _, _ = model_fit.fit_levels(levels)
    assert fitted["msb_fixed"] == pytest.approx(0.0525, rel=1e-6)


@pytest.mark.parametrize("change", ["missing", "text", "nan"])
def test_bad_levels_fail(change):
    levels = known_levels()
    request = (8, 8, 1, 1)
    if change == "missing":
        del levels[request]
    else:
        levels[request] = "0.2 V" if change == "text" else float("nan")
    with pytest.raises(ValueError):
        model_fit.fit_levels(levels)


def test_flat_levels_fail():
    with pytest.raises(ValueError):
        model_fit.fit_levels({request: 0.0 for request in model_fit.level_requests()})


# Path responses

@pytest.mark.parametrize("gain, natural, damping, delay", [
    (0.66, 36e9, 0.48, 11e-12),
    (0.33, 43e9, 0.44, 12.5e-12),
    (0.5, 20e9, 0.9, 4e-12),
    (0.8, 30e9, 1.3, 20e-12),
])
def test_known_second_order_comes_back(gain, natural, damping, delay):
    result = model_fit.fit_path("ac_msb", ac_sweep(gain, natural, damping, delay))
    assert result["msb_gain"] == pytest.approx(gain, rel=1e-3)
    assert result["msb_natural_hz"] == pytest.approx(natural, rel=0.02)
    assert result["msb_damping"] == pytest.approx(damping, rel=0.02)
    assert result["msb_delay_s"] == pytest.approx(delay, rel=0.02)


def test_lsb_names():
    assert set(model_fit.fit_path("ac_lsb", ac_sweep())) == {"lsb_gain", "lsb_natural_hz", "lsb_damping",
                                                             "lsb_delay_s"}


def test_inverted_path_fails():
    frequency, response = ac_sweep()
    with pytest.raises(ValueError, match="inverted"):
        model_fit.fit_path("ac_msb", (frequency, -response))


@pytest.mark.parametrize("change", ["short", "nan", "text", "backwards", "narrow", "flat"])
def test_bad_sweep_fails(change):
    frequency, response = ac_sweep()
    if change == "short":
        response = response[:-1]
    elif change == "nan":
        response = response.copy()
        response[40] = np.nan
    elif change == "text":
        frequency = ["f"] * frequency.size
    elif change == "backwards":
        frequency = frequency[::-1]
    elif change == "narrow":
        frequency, response = frequency[41:], response[41:]
    else:
        response = np.full(frequency.size, 0.66 + 0j)
    with pytest.raises(ValueError):
        model_fit.fit_path("ac_msb", (frequency, response))


# Power-down and wake-up

@pytest.mark.parametrize("tau, overshoot", [(0.6e-9, 0.0), (0.4e-9, 1.0), (1.2e-9, 0.0)])
def test_known_wake_comes_back(tau, overshoot):
    result = model_fit.fit_wake(wake_run(tau=tau, overshoot=overshoot))
    if overshoot == 0:
        expected = 1.0e-9 + tau * math.log(1 / model_fit.WAKE_BAND)
    else:
        # (1 - e)(1 + e) = 1 - e^2 leaves the band below once e^2 falls to 5%
        expected = 1.0e-9 + tau * math.log(1 / model_fit.WAKE_BAND) / 2
    assert result["wake_time_s"] == pytest.approx(expected, rel=0.005)
    assert result["pd_level"] == pytest.approx(1e-4, rel=1e-6)
    assert result["fall_delay_s"] == pytest.approx(0.1e-9, rel=0.02)
    assert result["fall_tau_s"] == pytest.approx(0.3e-9, rel=0.02)

    # The form is zero before the settling starts and one at its end
    form = [result[f"wake_form[{index}]"] for index in range(model_fit.ARRAY_SIZES["wake_form"])]
    assert form[0] == pytest.approx(0, abs=1e-9)
    assert form[-1] == pytest.approx(1, abs=1e-4)
    step = result["wake_step_s"]
    assert step == pytest.approx((ASSERTION - model_fit.FINAL_WINDOW - RELEASE - model_fit.PD_EDGE / 2) / 255)
    point = int(round(2e-9 / step))
    running = point * step - 1.0e-9
    assert form[point] == pytest.approx((1 - math.exp(-running / tau)) * (1 + overshoot * math.exp(-running / tau)),
                                        abs=1e-3)


def test_negative_swing_wakes_alike():
    result = model_fit.fit_wake(wake_run(final=-0.21))
    assert result["wake_time_s"] == pytest.approx(1.0e-9 + 0.6e-9 * math.log(20), rel=0.005)


def test_unsettled_wake_fails():
    with pytest.raises(ValueError, match="still outside"):
        model_fit.fit_wake(wake_run(tau=8e-9))


def test_wake_without_fall_fails():
    time, vd, release, assertion = wake_run(fall_delay=10e-9)
    with pytest.raises(ValueError, match="does not fall"):
        model_fit.fit_wake((time, vd, release, assertion))


@pytest.mark.parametrize("change", ["dead", "order", "short", "nan"])
def test_bad_wake_fails(change):
    time, vd, release, assertion = wake_run()
    if change == "dead":
        vd = np.full(time.size, 1e-4)
    elif change == "order":
        release, assertion = assertion, release
    elif change == "short":
        vd = vd[:-5]
    else:
        vd = vd.copy()
        vd[100] = np.nan
    with pytest.raises(ValueError):
        model_fit.fit_wake((time, vd, release, assertion))


# Supply current

def test_known_supply_comes_back():
    fitted, _, _ = model_fit.fit_levels(known_levels())
    result = model_fit.fit_supply(supply(fitted), fitted)
    assert result["supply_base"] == pytest.approx(6.1e-3, rel=1e-6)
    assert result["supply_slope"] == pytest.approx(0.021, rel=1e-6)
    assert result["supply_pd"] == pytest.approx(3e-6)


@pytest.mark.parametrize("change", ["missing", "pd_high", "falling", "negative"])
def test_bad_supply_fails(change):
    fitted, _, _ = model_fit.fit_levels(known_levels())
    currents = supply(fitted)
    if change == "missing":
        del currents["active"][(15, 15)]
    elif change == "pd_high":
        currents["pd"] = 0.02
    elif change == "falling":
        currents["active"][(0, 0)], currents["active"][(15, 15)] = currents["active"][(15, 15)], currents["active"][(0, 0)]
    else:
        currents["pd"] = -1e-6
    with pytest.raises(ValueError):
        model_fit.fit_supply(currents, fitted)


# Whole fit and the parameter file

def test_fit_gives_every_name_in_order(tmp_path):
    params = model_fit.fit(measurements())
    assert list(params) == model_fit.names()
    assert len(params) == 29 + 256
    path = tmp_path / "model.params"
    model_fit.write_params(params, path)
    text = path.read_text()
    assert "# corner tt, vdd 1.8 V, 27 C" in text
    back = model_fit.read_params(path)
    assert back.keys() == params.keys()
    for name, value in params.items():
        assert back[name] == pytest.approx(value, rel=1e-11, abs=1e-300)


@pytest.mark.parametrize("key", ["levels", "ac_msb", "ac_lsb", "wake", "supply", "corner", "vdd", "temp"])
def test_missing_measurement_fails(key):
    data = measurements()
    del data[key]
    with pytest.raises(ValueError, match=key):
        model_fit.fit(data)


def test_garbled_corner_fails():
    with pytest.raises(ValueError):
        model_fit.fit(measurements(corner="slow cold"))
    with pytest.raises(ValueError):
        model_fit.fit(measurements(vdd="high"))


@pytest.fixture
def params_file(tmp_path):
    path = tmp_path / "model.params"
    model_fit.write_params(model_fit.fit(measurements()), path)
    return path


@pytest.mark.parametrize("edit, words", [
    (lambda lines: [line for line in lines if not line.startswith("msb_damping ")], "lacks msb_damping"),
    (lambda lines: lines + ["msb_damping 0.5"], "twice"),
    (lambda lines: lines + ["msb_peaking 0.5"], "unknown"),
    (lambda lines: [line.replace("msb_damping ", "msb_damping x") for line in lines], "not a number"),
    (lambda lines: [line + " 1" if line.startswith("wake_form[3] ") else line for line in lines], "name and a value"),
    (lambda lines: [line for line in lines if not line.startswith("wake_form[255] ")], "lacks wake_form[255]"),
    (lambda lines: ["wake_form[7] inf" if line.startswith("wake_form[7] ") else line for line in lines], "not finite"),
])
def test_garbled_file_fails(params_file, edit, words):
    lines = params_file.read_text().splitlines()
    params_file.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(ValueError, match=words.replace("[", r"\[").replace("]", r"\]")):
        model_fit.read_params(params_file)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        model_fit.read_params(tmp_path / "none.params")


def test_write_refuses_missing_name(tmp_path):
    params = dict(model_fit.fit(measurements()))
    del params["supply_pd"]
    with pytest.raises(ValueError, match="supply_pd"):
        model_fit.write_params(params, tmp_path / "model.params")


# Model on a written file

def test_model_settles_on_written_levels(tmp_path):
    """The model reads what write_params writes and settles on the levels that the fit implies."""
    params = model_fit.fit(measurements())
    model_fit.write_params(params, tmp_path / "model.params")
    states = [(1, 1)] * 12 + [(0, 1)] * 12 + [(1, 0)] * 12
    (tmp_path / "bits.txt").write_text("".join(f"{msb} {lsb}\n" for msb, lsb in states))
    subprocess.run(["iverilog", "-g2012", "-o", "stream.vvp", str(ROOT / "model" / "cocpam.sv"),
                    str(ROOT / "model" / "cocpam_stream.sv")], cwd=tmp_path, check=True, timeout=60)
    result = subprocess.run(["vvp", "-n", "stream.vvp", "+params=model.params", "+bits=bits.txt", "+ui=50e-12",
                             "+msb_code=3", "+lsb_code=12", "+out=stream.dat"],
                            cwd=tmp_path, capture_output=True, text=True, timeout=60)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = (tmp_path / "stream.dat").read_text().splitlines()
    assert lines[0] == "time vd"
    table = np.array([[float(field) for field in line.split()] for line in lines[1:]])

    # Compare the end of each held state, 600 ps after its edge
    for index, (msb, lsb) in enumerate(((1, 1), (0, 1), (1, 0))):
        moment = (12 * (index + 1) - 0.5) * 50e-12
        value = np.interp(moment, table[:, 0], table[:, 1])
        assert value == pytest.approx(model_fit.static_level(params, 3, 12, msb, lsb), abs=1e-6)

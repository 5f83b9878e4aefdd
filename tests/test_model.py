"""Model bench tests"""

import pathlib
import re
import types

import numpy as np
import pytest

import model
import prbs
import trim
from conftest import ROOT, figures, write_table
from waveform import MeasurementError

UNIT_INTERVAL = 50e-12
TRANSISTOR_LEVELS = np.array([-0.21, -0.07, 0.07, 0.21])
IREF = 7.02e-4
REPLICA = 4e-5
SUPPLY = {(0, 0): 8.1e-3, (8, 8): 10.2e-3, (15, 15): 12.6e-3}
PD_CURRENT = 6.5e-6
PARAMS = {"msb_gain": 0.659, "msb_natural_hz": 41e9, "msb_damping": 0.62, "msb_delay_s": 16.5e-12,
          "lsb_gain": 0.327, "lsb_natural_hz": 44e9, "lsb_damping": 0.58, "lsb_delay_s": 16.1e-12,
          "wake_time_s": 4.3e-9, "fall_tau_s": 0.8e-9, "supply_pd": 3.9e-6, "level_cubic": 0.21}
REQUESTS = [(8, 8, 0, 0), (8, 8, 0, 1), (8, 8, 1, 0), (8, 8, 1, 1), (3, 8, 1, 1), (15, 8, 0, 1), (8, 12, 1, 0),
            (15, 15, 0, 0)]


def level(msb_code, lsb_code, msb_bit, lsb_bit):
    """Static level of a driver with 2.1 mV an MSB unit and 1 mV an LSB unit."""
    return 2.1e-3 * (24 + msb_code) * (2 * msb_bit - 1) + 1e-3 * (24 + lsb_code) * (2 * lsb_bit - 1)


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    """A run folder with the environment of a command bench at tt."""
    environment = {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": tmp_path / "header.spice",
                   "SIGNOFF_NETLIST": tmp_path / "cells.spice", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
                   "SIGNOFF_CORNER": "tt"}
    for name, value in environment.items():
        monkeypatch.setenv(name, str(value))
    return tmp_path


# Synthetic tables as the decks write them

def write_sweep(folder, points, iref=IREF, name="model_sweep.dat"):
    """Write a DC sweep with a half step between requests, whose midpoints interpolate linearly."""
    steps = np.arange(2 * len(points) - 1) / 2
    states = np.array([point for point in points], float)
    supply = np.array([SUPPLY.get(point[:2], 9e-3) for point in points])
    levels = np.array([level(*point) for point in points])
    columns = [steps, steps] + [np.interp(steps, np.arange(len(points)), values)
                                for values in (*states.T, levels, np.full(len(points), -iref), supply)]
    names = ["v-sweep", "v(step)", "v(mcode)", "v(lcode)", "v(msel)", "v(lsel)", "vd", "iref", "isupply"]
    write_table(folder / name, names, columns)


def write_operating_point(folder, name, iref=IREF):
    probes = "  ".join(trim.IREF_PROBES)
    (folder / name).write_text(f" {probes}\n {iref + 3 * REPLICA:.6e}  {REPLICA:e}  {REPLICA:e}  {REPLICA:e}\n")


def second_order(frequency, gain, natural, damping, delay):
    s = 2j * np.pi * frequency
    omega = 2 * np.pi * natural
    return gain * omega ** 2 / (s ** 2 + 2 * damping * omega * s + omega ** 2) * np.exp(-s * delay)


def ac_frequency(stop=100e9):
    return 10 ** np.arange(np.log10(0.1e9), np.log10(stop) + 1e-9, 1 / 40)


def write_ac(folder, name, response, frequency):
    write_table(folder / name, ["frequency", "h", "h"], [frequency, response.real, response.imag])


def wake_table(stop=20e-9, pd_drift=0.0, pd_iref=0.0):
    """Return columns of a wake run that settles with a 1 ns time constant after the release at 1 ns."""
    time = np.unique(np.concatenate([np.linspace(0, stop, 4001), [1e-9, 1.05e-9, 16e-9, 16.05e-9]]))
    pd = np.interp(time, [0, 1e-9, 1.05e-9, 16e-9, 16.05e-9, 20e-9], [1.8, 1.8, 0, 0, 1.8, 1.8])
    running = (time > 1.05e-9) & (time < 16e-9)
    settled = 1 - np.exp(-np.clip(time - 1.05e-9, 0, None) / 1e-9)
    vd = np.where(running, 0.42 * settled, 0.0)
    iref = np.where(running, -IREF * settled, -pd_iref)
    isupply = np.where(running, SUPPLY[(8, 8)] * settled, PD_CURRENT * (1 + pd_drift * time / 1e-9))
    return time, vd, iref, isupply, pd


def write_wake(folder, columns, name="model_wake.dat", names=("time", "vd", "iref", "isupply", "v(pd)")):
    write_table(folder / name, list(names), list(columns))


def pam4_table(levels, hold, stop, delay=12e-12, edge=0.3):
    """Return time and vd of the lead bits and one PRBS-7 period through ideal levels with linear edges."""
    symbols = np.array([2 * msb + lsb for msb, lsb in model.stream_bits()])
    values = levels[symbols]
    boundaries = hold + delay + np.arange(1, symbols.size) * UNIT_INTERVAL
    corners = np.concatenate([[0.0], np.ravel(np.column_stack([boundaries, boundaries + edge * UNIT_INTERVAL])),
                              [stop]])
    corner_values = np.concatenate([[values[0]], np.ravel(np.column_stack([values[:-1], values[1:]])),
                                    [values[-1]]])
    time = np.unique(np.concatenate([np.arange(0, stop, 1e-12), [stop]]))
    return time, np.interp(time, corners, corner_values)


# Stand-ins for the model's fit and stream top

class StandIn:
    def __init__(self, requests=REQUESTS, params=PARAMS, model_scale=1.03, fail_fit=False, fail_model=False):
        self.requests = requests
        self.params = params
        self.model_scale = model_scale
        self.fail_fit = fail_fit
        self.fail_model = fail_model
        self.measurements = None
        self.decks = {}
        self.bits = None

    def fit_module(self):
        return types.SimpleNamespace(level_requests=lambda: list(self.requests), fit=self.fit,
                                     write_params=self.write_params)

    def fit(self, measurements):
        if self.fail_fit:
            raise ValueError("levels lack (8, 8, 1, 1)")
        self.measurements = measurements
        return dict(self.params)

    @staticmethod
    def write_params(params, path):
        pathlib.Path(path).write_text("".join(f"{name} {value!r}\n" for name, value in params.items()))

    def run_deck(self, label, text):
        folder = pathlib.Path(model.os.environ["SIGNOFF_DIR"])
        self.decks[label] = text
        if label == "model_sweep":
            points = model.sweep_requests(self.requests)
            write_sweep(folder, points)
        elif label == "model_ac":
            write_operating_point(folder, "model_ac_op.dat")
            frequency = ac_frequency()
            write_ac(folder, "model_ac_msb.dat", second_order(frequency, 0.28, 41e9, 0.62, 16.5e-12), frequency)
            write_ac(folder, "model_ac_lsb.dat", second_order(frequency, 0.14, 44e9, 0.58, 16.1e-12), frequency)
        elif label == "model_wake":
            write_wake(folder, wake_table())
        elif label == "model_eye":
            time, vd = pam4_table(TRANSISTOR_LEVELS, model.HOLD, 8.1e-9)
            write_table(folder / "model_eye_transistors.dat", ["time", "vd", "iref"],
                        [time, vd, np.full(time.size, -IREF)])

    def run_model(self, params, bits, out):
        if self.fail_model:
            raise MeasurementError("vvp failed on model_stream, see model_stream.log")
        self.params_text = pathlib.Path(params).read_text()
        self.bits = pathlib.Path(bits).read_text()
        stop = len(self.bits.splitlines()) * UNIT_INTERVAL
        time, vd = pam4_table(TRANSISTOR_LEVELS * self.model_scale, 0.0, stop, delay=30e-12)
        write_table(out, ["time", "vd"], [time, vd])


@pytest.fixture
def stand_in(signoff, monkeypatch):
    double = StandIn()
    monkeypatch.setattr(model, "load_fit", double.fit_module)
    monkeypatch.setattr(model, "run_deck", double.run_deck)
    monkeypatch.setattr(model, "run_model", double.run_model)
    return double


# Outer eye amplitude error

@pytest.mark.parametrize("model_outer, transistor_outer, error", [
    (420.0, 400.0, 5.0), (400.0, 420.0, 100 * 20 / 420), (800.0, 400.0, 100.0), (200.0, 400.0, 50.0),
    (389.2, 389.2, 0.0)])
def test_outer_error_known(model_outer, transistor_outer, error):
    assert model.outer_error(model_outer, transistor_outer) == pytest.approx(error, rel=1e-12)


@pytest.mark.parametrize("transistor_outer", [0.0, -400.0, float("nan")])
def test_outer_error_refuses_closed_transistor_eye(transistor_outer):
    with pytest.raises(MeasurementError):
        model.outer_error(400.0, transistor_outer)


# Bits against the transistors' stream

def stream_bits_of(path, hold, port):
    """Recover the bits that one port of a generated stream include plays after its hold."""
    text = pathlib.Path(path).read_text()
    body = re.search(rf"^v{port} \S+ cm pwl\(\n(.*?)^\+ \)", text, re.M | re.S).group(1)
    numbers = [float(value.rstrip("p")) * (1e-12 if value.endswith("p") else 1)
               for value in body.replace("+", " ").split()]
    time, value = np.array(numbers[0::2]), np.array(numbers[1::2])
    centres = hold + (np.arange(model.LEAD + prbs.PERIOD + 1) + 0.65) * UNIT_INTERVAL
    return (np.interp(centres, time, value) > 0).astype(int).tolist()


@pytest.mark.parametrize("name, hold", [("stream_20g.inc", 0.5e-9), ("stream_model.inc", 0.5e-9)])
def test_bits_are_the_streams(tmp_path, name, hold):
    path = ROOT / "tests" / "cases" / name
    model.write_bits(tmp_path / "bits.txt")
    rows = [tuple(int(field) for field in line.split()) for line in (tmp_path / "bits.txt").read_text().splitlines()]
    assert len(rows) == model.LEAD + prbs.PERIOD + 1
    assert [row[0] for row in rows] == stream_bits_of(path, hold, "msb_p")
    assert [row[1] for row in rows] == stream_bits_of(path, hold, "lsb_p")
    assert [1 - row[0] for row in rows] == stream_bits_of(path, hold, "msb_n")


def test_bits_lead_into_one_period():
    bits = model.stream_bits()
    msb = [row[0] for row in bits]
    lsb = [row[1] for row in bits]
    assert msb[model.LEAD:-1] == prbs.prbs7().tolist()
    assert lsb[model.LEAD:-1] == prbs.lsb_bits().tolist()
    assert msb[:model.LEAD] == prbs.prbs7().tolist()[-model.LEAD:]

    # The last bit is held for one more UI, as the transistors' stream holds it
    assert bits[-1] == bits[-2]


def test_stream_include_is_generated():
    first = (ROOT / "tests" / "cases" / "stream_model.inc").read_text().splitlines()[0]
    assert first.endswith("python3 scripts/prbs.py --baud 20e9 --hold 0.5e-9 --lead 19 --periods 1"
                          " --name stream_model --out tests/cases/stream_model.inc")


# Level requests

def test_requests_pass_and_supply_points_follow():
    requests = model.check_requests([(8, 8, 1, 1), (np.int64(3), 8, 0, 1)])
    assert requests == [(8, 8, 1, 1), (3, 8, 0, 1)]
    points = model.sweep_requests(requests)
    assert points[0] == (8, 8, 1, 1)
    assert {(8, 8, 1, 1), (3, 8, 0, 1), (0, 0, 1, 1), (15, 15, 1, 1)} <= set(points)
    assert all(model.changes(before, after) == 1 for before, after in zip(points, points[1:]))


def test_sweep_takes_the_nearest_request_next():
    points = model.sweep_requests([(8, 8, 1, 1), (0, 0, 0, 0), (9, 8, 1, 1)])
    assert points.index((9, 8, 1, 1)) < points.index((0, 0, 0, 0))
    assert model.changes((8, 8, 1, 1), (0, 0, 0, 0)) == 4 and model.changes((0, 0, 0, 0), (8, 8, 1, 1)) == 4


@pytest.mark.parametrize("requests", [
    [], [(8, 8, 1)], [(8, 8, 1, 2)], [(16, 8, 1, 1)], [(8, -1, 0, 0)], [(8.5, 8, 1, 1)], [("a", 8, 1, 1)],
    [(8, 8, 1, 1)] * 131, None])
def test_garbled_requests_fail(requests):
    with pytest.raises(MeasurementError):
        model.check_requests(requests if requests is not None else [None])


# DC sweep

def test_sweep_reads_known_levels(signoff):
    points = [(6, 8, 1, 1), (8, 8, 1, 1), (7, 8, 1, 1), (0, 0, 1, 1)]
    write_sweep(signoff, points)
    results = model.read_sweep("model_sweep.dat", points)

    # The half step between codes 6 and 8 looks like code 7 and must not stand for it
    assert results[(7, 8, 1, 1)][0] == pytest.approx(level(7, 8, 1, 1), abs=1e-12)
    assert set(results) == set(points)
    for point in points:
        vd, iref, isupply = results[point]
        assert vd == pytest.approx(level(*point), abs=1e-12)
        assert iref == pytest.approx(IREF)
    assert results[(0, 0, 1, 1)][2] == pytest.approx(SUPPLY[(0, 0)])


def test_sweep_fails_when_it_stops_early(signoff):
    points = [(8, 8, 0, 0), (8, 8, 1, 1), (15, 15, 1, 1)]
    write_sweep(signoff, points[:2])
    with pytest.raises(MeasurementError, match="first missing"):
        model.read_sweep("model_sweep.dat", points)


def test_sweep_fails_on_a_wrong_state(signoff):
    write_sweep(signoff, [(8, 8, 0, 0), (8, 8, 1, 1)])
    with pytest.raises(MeasurementError, match="does not hold"):
        model.read_sweep("model_sweep.dat", [(8, 8, 0, 0), (8, 8, 1, 0)])


def test_sweep_fails_on_missing_or_garbled_file(signoff):
    points = [(8, 8, 0, 0), (8, 8, 1, 1)]
    with pytest.raises(MeasurementError):
        model.read_sweep("model_sweep.dat", points)
    write_sweep(signoff, points)
    lines = (signoff / "model_sweep.dat").read_text().splitlines()
    lines[2] = lines[2].replace("e", "x", 1)
    (signoff / "model_sweep.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        model.read_sweep("model_sweep.dat", points)
    write_table(signoff / "model_sweep.dat", ["v(step)", "vd"], [np.array([0.0, 1.0]), np.array([0.1, 0.2])])
    with pytest.raises(MeasurementError, match="no column"):
        model.read_sweep("model_sweep.dat", points)


# AC runs

def test_ac_reads_complex_response(signoff):
    frequency = ac_frequency()
    response = second_order(frequency, 0.28, 41e9, 0.62, 16.5e-12)
    write_ac(signoff, "model_ac_msb.dat", response, frequency)
    read_frequency, read = model.read_response("model_ac_msb.dat")
    assert read_frequency == pytest.approx(frequency)
    assert read == pytest.approx(response, rel=1e-9)


def test_ac_fails_short_missing_or_garbled(signoff):
    with pytest.raises(MeasurementError):
        model.read_response("model_ac_msb.dat")
    frequency = ac_frequency(40e9)
    write_ac(signoff, "model_ac_msb.dat", second_order(frequency, 0.28, 41e9, 0.62, 0), frequency)
    with pytest.raises(MeasurementError, match="short of 100 GHz"):
        model.read_response("model_ac_msb.dat")
    frequency = ac_frequency()
    response = second_order(frequency, 0.28, 41e9, 0.62, 0)
    write_table(signoff / "model_ac_msb.dat", ["frequency", "h"], [frequency, response.real])
    with pytest.raises(MeasurementError):
        model.read_response("model_ac_msb.dat")


# Wake run

def test_wake_reads_known_run(signoff):
    columns = wake_table()
    write_wake(signoff, columns)
    (time, vd, release, assertion), ipd, iref_run = model.read_wake("model_wake.dat")
    assert (release, assertion) == (1e-9, 16e-9)
    assert time == pytest.approx(columns[0])
    assert vd == pytest.approx(columns[1])
    assert ipd == pytest.approx(PD_CURRENT, rel=1e-9)
    assert iref_run == pytest.approx(IREF, rel=1e-5)


@pytest.mark.parametrize("case, words", [
    ("short", "short of 20 ns"), ("drift", "moves"), ("bias_on", "in power-down"), ("late", "falls at"),
    ("no_assert", "rise again"), ("missing", "cannot read"), ("no_pd", "no column")])
def test_wake_fails(signoff, case, words):
    columns = list(wake_table(stop=15e-9 if case == "short" else 20e-9, pd_drift=0.3 if case == "drift" else 0.0,
                              pd_iref=1e-4 if case == "bias_on" else 0.0))
    if case == "late":
        columns[4] = np.interp(columns[0], [0, 1.5e-9, 1.55e-9, 20e-9], [1.8, 1.8, 0, 0])
    if case == "no_assert":
        columns[4] = np.interp(columns[0], [0, 1e-9, 1.05e-9, 20e-9], [1.8, 1.8, 0, 0])
    if case == "no_pd":
        write_wake(signoff, columns[:4], names=("time", "vd", "iref", "isupply"))
    elif case != "missing":
        write_wake(signoff, columns)
    with pytest.raises(MeasurementError, match=words):
        model.read_wake("model_wake.dat")


# Reference currents

def test_references_pass_when_running():
    model.check_references({"a": IREF, "b": IREF * 1.04, "c": IREF * 0.97})


@pytest.mark.parametrize("currents", [
    {"a": IREF, "b": IREF, "c": IREF * 0.9}, {"a": IREF * 1.1, "b": IREF, "c": IREF},
    {"a": 1e-7, "b": 1e-7, "c": 1e-7}])
def test_references_refuse_an_outlier_or_a_starved_bias(currents):
    with pytest.raises(MeasurementError):
        model.check_references(currents)


# Whole bench on the stand-ins

def test_bench_on_stand_ins(stand_in, capsys):
    model.main()
    values = figures(capsys.readouterr().out)
    assert values["outer_err_pct"] == pytest.approx(3.0, abs=0.01)
    assert values["transistor_outer_mvppd"] == pytest.approx(420, abs=0.01)
    assert values["model_outer_mvppd"] == pytest.approx(432.6, abs=0.01)
    assert values["transistor_eye_min_mv"] == pytest.approx(140, abs=0.01)
    assert values["model_eye_min_mv"] == pytest.approx(144.2, abs=0.01)
    assert values["transistor_rlm"] == pytest.approx(1.0, abs=1e-5)
    assert values["model_msb_fn_ghz"] == pytest.approx(41)
    assert values["model_msb_delay_ps"] == pytest.approx(16.5)
    assert values["model_wake_ns"] == pytest.approx(4.3)
    assert values["model_supply_pd_ua"] == pytest.approx(3.9)

    # The fit sees every request and the measured supply, AC and wake runs
    measured = stand_in.measurements
    assert measured["levels"] == pytest.approx({request: level(*request) for request in REQUESTS})
    assert measured["supply"]["active"] == pytest.approx(SUPPLY)
    assert measured["supply"]["pd"] == pytest.approx(PD_CURRENT)
    assert abs(measured["ac_msb"][1][0]) == pytest.approx(0.28, rel=1e-3)
    assert abs(measured["ac_lsb"][1][0]) == pytest.approx(0.14, rel=1e-3)
    assert measured["wake"][2:] == (1e-9, 16e-9)
    assert (measured["corner"], measured["vdd"], measured["temp"]) == ("tt", 1.8, 27.0)

    # The model ran on the written parameters and bits
    assert stand_in.params_text.startswith("msb_gain ")
    assert stand_in.bits.splitlines()[model.LEAD] == f"{prbs.prbs7()[0]} {prbs.lsb_bits()[0]}"
    assert "option method=trap trtol=70\ntran 1p 8.1n 0 2.5p" in stand_in.decks["model_eye"]
    assert f"dc vstep 0 {len(model.sweep_requests(REQUESTS)) - 0.9:g} 0.2" in stand_in.decks["model_sweep"]


def test_bench_catches_a_halved_model(stand_in, capsys):
    stand_in.model_scale = 0.5
    model.main()
    assert figures(capsys.readouterr().out)["outer_err_pct"] == pytest.approx(50, abs=0.01)


@pytest.mark.parametrize("fault", ["fit", "model", "wake", "params", "drift", "environment"])
def test_bench_fails_without_figures(stand_in, capsys, monkeypatch, fault):
    if fault == "fit":
        stand_in.fail_fit = True
    if fault == "model":
        stand_in.fail_model = True
    if fault == "wake":
        run_deck = stand_in.run_deck
        monkeypatch.setattr(model, "run_deck", lambda label, text: None if label == "model_wake"
                            else run_deck(label, text))
    if fault == "params":
        stand_in.params = {name: value for name, value in PARAMS.items() if name != "wake_time_s"}
    if fault == "drift":
        monkeypatch.setattr(model.trim, "read_reference", lambda name: IREF * 1.2)
    if fault == "environment":
        monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(MeasurementError):
        model.main()
    assert not figures(capsys.readouterr().out)


def test_bench_fails_without_the_model(signoff, monkeypatch):
    monkeypatch.setitem(model.sys.modules, "model_fit", None)
    with pytest.raises(MeasurementError, match="model_fit"):
        model.load_fit()


def test_measurements_refuse_a_reversed_supply(signoff):
    points = model.sweep_requests(REQUESTS)
    sweep = {point: (level(*point), IREF, 9e-3) for point in points}
    sweep[(15, 15, 1, 1)] = (level(15, 15, 1, 1), IREF, -9e-3)
    frequency = ac_frequency()
    ac = (frequency, second_order(frequency, 0.28, 41e9, 0.62, 0))
    with pytest.raises(MeasurementError, match="not positive"):
        model.measurements(REQUESTS, sweep, ac, ac, (np.zeros(2), np.zeros(2), 1e-9, 16e-9), PD_CURRENT)
    sweep[(15, 15, 1, 1)] = (level(15, 15, 1, 1), IREF, 9e-3)
    measured = model.measurements(REQUESTS, sweep, ac, ac, (np.zeros(2), np.zeros(2), 1e-9, 16e-9), PD_CURRENT)
    assert set(measured["levels"]) == set(REQUESTS)
    assert measured["supply"] == {"active": {(0, 0): 9e-3, (8, 8): 9e-3, (15, 15): 9e-3}, "pd": PD_CURRENT}


# Simulator runs

@pytest.mark.parametrize("code, failure", [
    ("import sys; sys.exit(3)", None), ("print('Error: no such vector vd')", r"^\s*Error"),
    ("print('FATAL: cocpam.sv:12: no +params given')", r"^\s*(FATAL|ERROR)")])
def test_tool_failure_is_caught(signoff, code, failure):
    with pytest.raises(MeasurementError, match="failed on trial"):
        model.run_tool([model.sys.executable, "-c", code], "trial", failure)
    assert (signoff / "trial.log").exists()


def test_tool_runs_clean_and_missing_tool_fails(signoff):
    model.run_tool([model.sys.executable, "-c", "print('Note: gmin stepping completed')"], "trial", r"^\s*Error")
    with pytest.raises(MeasurementError, match="cannot run"):
        model.run_tool(["no-such-simulator-here"], "trial")


def test_eye_fails_without_data(signoff):
    with pytest.raises(MeasurementError, match="eye of model_eye.dat failed"):
        model.eye_figures("model_eye.dat", 0, model=True)


def test_sweep_starts_at_the_nominal_codes():
    points = model.sweep_requests([(0, 8, 0, 0), (15, 15, 1, 1), (8, 8, 0, 1)])
    assert points[0] == (8, 8, 0, 1) and {(0, 8, 0, 0), (15, 15, 1, 1)} <= set(points)


# Deck files

def stand_in_path(name):
    return pathlib.Path(model.os.environ["SIGNOFF_DIR"]) / name


def test_decks_are_filled_from_bench(stand_in):
    model.main()
    decks = {label: text.splitlines() for label, text in stand_in.decks.items()}
    assert {label: lines[0] for label, lines in decks.items()} == {
        "model_sweep": "model level sweep", "model_ac": "model ac, each path alone at balance",
        "model_wake": "model wake, pd released and asserted again with the outer state held",
        "model_eye": "model eye, transistors on the model's PRBS-7 stream"}
    for label, lines in decks.items():
        assert lines[1:4] == [f".include {stand_in_path('header.spice')}", f".include {stand_in_path('cells.spice')}",
                              f".include {model.ROOT}/design/cocpam.sp"], label
        assert "rop out_p vcc 50" in lines and "vcc vcc 0 {vdd}" in lines, label
        save = next(line for line in lines if line.startswith("save "))
        assert save.endswith(" ".join(trim.IREF_PROBES)), label
        assert set(re.findall(r"\{\w+\}", "\n".join(lines))) == {"{vdd}"}, label
    points = model.sweep_requests(REQUESTS)
    assert f"dc vstep 0 {len(points) - 0.9:g} 0.2" in decks["model_sweep"]
    assert decks["model_sweep"][decks["model_sweep"].index("vstep step 0 0") + 1].startswith("bmcode mcode 0 v = pwl(")
    assert "if abs(iref) < 0.00035" in decks["model_ac"]
    assert f"let iref = {trim.IREF}" in decks["model_wake"]
    assert decks["model_eye"][-3:] == ["wrdata model_eye_transistors.dat vd iref", ".endc", ".end"]


def test_bench_fails_without_its_deck_file(stand_in, tmp_path, monkeypatch):
    monkeypatch.setattr(model.trim, "ROOT", str(tmp_path / "elsewhere"))
    with pytest.raises(MeasurementError, match="cannot read .*model_sweep.sp"):
        model.main()
    assert not stand_in.decks

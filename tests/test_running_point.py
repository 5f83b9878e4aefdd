"""Running point tests"""

import sys

import pytest

import running_point
from waveform import MeasurementError

DECK = """\
small-signal trial
.include $ROOT/design/cocpam.sp
vcc vcc 0 {vdd}
.control
ac dec 10 1g 10g
echo "iref_ua = 690.35"
.endc
.end
"""

STATE = """\
* Intermediate Transient Solution
* Circuit: * run at ff, 1.71 v, 105 c
* Recorded at simulation time: 1.5e-08
.ic v(vcc) = 1.71
.ic v(xdut.xbias.pgate) = 0.803412
.ic v(xdut.xcore.x611.t) = 7.83013
.ic v(xdut.xcore.xdl_es0) = -1.2e-05
"""


def test_deck_splits_into_title_circuit_and_control(tmp_path):
    (tmp_path / "trial.sp").write_text(DECK)
    title, circuit, control = running_point.deck_parts(tmp_path / "trial.sp")
    assert title == "small-signal trial"
    assert circuit == f".include {running_point.ROOT}/design/cocpam.sp\nvcc vcc 0 {{vdd}}\n"
    assert control.splitlines() == [".control", "ac dec 10 1g 10g", 'echo "iref_ua = 690.35"', ".endc"]


@pytest.mark.parametrize("text", [
    None, "", "* no title\nvcc vcc 0 1\n.control\n.endc\n.end\n", "trial\nvcc vcc 0 1\n.end\n",
    "trial\n.control\n.endc\n.control\n.endc\n.end\n", "trial\n.control\n.endc\n"])
def test_missing_or_garbled_deck_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "trial.sp").write_text(text)
    with pytest.raises(MeasurementError):
        running_point.deck_parts(tmp_path / "trial.sp")


def test_composed_deck_puts_kit_and_nodesets_ahead_of_the_circuit(command_bench, tmp_path):
    (tmp_path / "trial.sp").write_text(DECK)
    title, circuit, control = running_point.deck_parts(tmp_path / "trial.sp")
    lines = running_point.compose(title, circuit, control, ".include running_point.ns\n").splitlines()
    assert lines[:4] == ["small-signal trial", ".include /run/header.spice", ".include /run/cells.spice",
                         ".include running_point.ns"]
    assert lines.index("vcc vcc 0 {vdd}") < lines.index(".control") < lines.index(".endc") == len(lines) - 2
    assert lines[-1] == ".end"


def test_start_up_replaces_the_control_and_records_every_node(command_bench, tmp_path):
    (tmp_path / "trial.sp").write_text(DECK)
    title, circuit, _ = running_point.deck_parts(tmp_path / "trial.sp")
    text = running_point.compose(title, circuit, running_point.START_CONTROL)
    assert "ac dec" not in text
    assert "tran 10p 15n 0 100p" in text and f"wrnodev {running_point.STATE}" in text


def test_start_up_begins_in_power_down():
    release = "vpd pd 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0)"
    held = "vcc vcc 0 {vdd}\nvpd pd 0 0\nxdut vcc 0 pd cocpam\n"
    assert running_point.start_circuit(held).splitlines() == ["vcc vcc 0 {vdd}", release, "xdut vcc 0 pd cocpam"]
    small_signal = "vcc vcc 0 {vdd}\nvpd pd 0 dc 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0)\n"
    assert running_point.start_circuit(small_signal).splitlines() == ["vcc vcc 0 {vdd}", release]


@pytest.mark.parametrize("circuit", ["vcc vcc 0 {vdd}\n", "vpd pd 0 {vdd}\n", "vpd pd 0 dc 0 pwl(0 0 1n {vdd})\n",
                                     "vpd pd 0 0\nvpd pd 0 0\n"])
def test_start_up_refuses_an_unknown_pd_source(circuit):
    with pytest.raises(MeasurementError):
        running_point.start_circuit(circuit)


def test_nodesets_from_a_known_state(tmp_path):
    (tmp_path / "state.ic").write_text(STATE)
    assert running_point.nodesets(tmp_path / "state.ic").splitlines() == [
        ".nodeset v(vcc) = 1.71", ".nodeset v(xdut.xbias.pgate) = 0.803412",
        ".nodeset v(xdut.xcore.x611.t) = 7.83013", ".nodeset v(xdut.xcore.xdl_es0) = -1.2e-05"]


@pytest.mark.parametrize("text", [
    None, "* Intermediate Transient Solution\n", STATE + ".ic v(xdut.vb) = nan\n",
    STATE + ".ic v(xdut.vb) = 0.9 0.8\n", STATE + ".ic v(xdut.vb) = -inf\n", STATE.replace(".ic v(", ".ic (")])
def test_missing_or_garbled_state_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "state.ic").write_text(text)
    with pytest.raises(MeasurementError):
        running_point.nodesets(tmp_path / "state.ic")


def test_figures_are_read_from_echo_and_meas_lines():
    output = ("No. of Data Rows : 121\niref_ua = 749.761\nTrying gmin = 1.0e-03\n"
              "rl_min_db           =  1.559074e+01 at=  1.600000e+10\nnote = ready\n")
    assert running_point.figures(output) == [("iref_ua", "749.761"), ("rl_min_db", "1.559074e+01")]
    assert running_point.figures("the bias is not running at the operating point, so no figure is given\n") == []


@pytest.mark.parametrize("code", [
    "import sys; sys.exit(1)", "print('Error: no such vector h')",
    "import sys; print('Warning: Nodeset on non-existent node xdut.start', file=sys.stderr)"])
def test_tool_failure_or_lost_nodeset_is_caught(command_bench, code):
    with pytest.raises(MeasurementError, match="failed on trial"):
        running_point.run_tool([sys.executable, "-c", code], "trial")
    assert (command_bench / "trial.log").exists()


def test_tool_runs_clean_and_missing_tool_fails(command_bench):
    code = "print('iref_ua = 690.35')"
    assert running_point.run_tool([sys.executable, "-c", code], "trial") == "iref_ua = 690.35\n"
    with pytest.raises(MeasurementError, match="cannot run"):
        running_point.run_tool(["no-such-simulator-here"], "trial")


def test_needs_signoff_environment(monkeypatch):
    for name in running_point.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr(sys, "argv", ["running_point.py", "bench/ac.sp"])
    with pytest.raises(MeasurementError, match="SIGNOFF_DIR"):
        running_point.main()

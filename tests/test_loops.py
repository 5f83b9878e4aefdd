"""Loop gain tests"""

import re
import shutil
import subprocess

import numpy as np
import pytest

import loops
from waveform import MeasurementError

from conftest import assert_failed, write_table

CELL = """* test cell
.subckt bias vcc vss pd feed vti_sink run_n
xm1 pgate pgate vcc vcc sg13_hv_pmos w=10u l=0.5u ng=2 $ diode
xm2 c4 pd_n a
+ vss sg13_hv_nmos w=4u l=0.45u ng=1
xq1 c4 a vss vss npn13G2 Nx=1 ; sensing unit
xr1 a vss vss rppd w=1u l=10u b=0
.ends bias
"""


def toy_gain(frequency, gx=1e-4, g1=1e-3, g2=1e-4, c1=1e-12, c2=2e-12, cg=0.2e-12, gm1=2e-3, gm2=1e-3):
    """Return the node answers of both injections and the loop gain, for a loop with a bilateral capacitor.

    Node x drives gm1, which pulls node 2 down; node 2 drives gm2, which pushes node y up; y feeds x through the
    series source. Cg couples x to node 2 in both directions."""
    s = 2j * np.pi * frequency
    answers = []
    for vi, ii in ((1, 0), (0, 1)):
        runs = []
        for point in s:
            # Unknowns: vx, v2, vy, i (through the source from x to y)
            matrix = np.array([
                [gx + point * cg, -point * cg, 0, 1],
                [gm1 - point * cg, g2 + point * (c2 + cg), 0, 0],
                [0, -gm2, g1 + point * c1, -1],
                [1, 0, -1, 0]], dtype=complex)
            vx, _, _, current = np.linalg.solve(matrix, np.array([ii, 0, 0, vi], dtype=complex))
            runs.append((vx, current))
        answers.append(np.array(runs).T)
    # Closed at x = y, and closed with gm2 removed
    merged = (gx + s * cg + g1 + s * c1) * (g2 + s * (c2 + cg))
    closed = merged + (gm1 - s * cg) * (gm2 + s * cg)
    killed = merged + (gm1 - s * cg) * (s * cg)
    return answers, closed / killed - 1


def test_tian_matches_the_determinant_ratio():
    frequency = np.logspace(4, 11, 71)
    (first, second), expected = toy_gain(frequency)
    gain = loops.tian(first[0], first[1], second[0], second[1])
    assert np.allclose(gain, expected, rtol=1e-9, atol=1e-12)

    # Negative feedback reads positive: gm1 gm2 / (g2 (gx + g1)) at low frequency
    assert gain[0].real == pytest.approx(2e-3 * 1e-3 / (1e-4 * 1.1e-3), rel=1e-3)


def test_tian_sign_of_positive_feedback():
    frequency = np.array([1e4])
    (first, second), expected = toy_gain(frequency, gm2=-1e-3)
    gain = loops.tian(first[0], first[1], second[0], second[1])
    assert gain[0].real == pytest.approx(-2e-3 * 1e-3 / (1e-4 * 1.1e-3), rel=1e-3)
    assert np.allclose(gain, expected)


@pytest.mark.parametrize("damping, peak_db", [(0.3, 4.847), (0.5, 1.249), (0.2, 8.136)])
def test_peaking_of_second_order_loop(damping, peak_db):
    # T = w0^2 / (s (s + 2 zeta w0)) closes into the standard second-order low-pass
    omega = 2 * np.pi * np.logspace(6, 10, 40001)
    s = 1j * omega
    w0 = 2 * np.pi * 1e8
    gain = w0 ** 2 / (s * (s + 2 * damping * w0))
    assert loops.peaking_db(gain) == pytest.approx(peak_db, abs=0.005)


def test_peaking_of_a_small_positive_loop():
    # A flat positive loop gain of 0.5 gives |T/(1+T)| = 1
    assert loops.peaking_db(np.full(5, -0.5 + 0j)) == pytest.approx(0, abs=1e-9)
    assert loops.peaking_db(np.full(5, -0.6 + 0j)) == pytest.approx(20 * np.log10(1.5), abs=1e-9)


@pytest.mark.parametrize("peaks", [{"core": -7.0, "q2_diode": 1.2}, {"q2_diode": 1.2, "core": -7.0}])
def test_worst_loop_in_both_orders(peaks):
    assert loops.worst(peaks) == ("q2_diode", 1.2)


def test_probe_moves_the_terminal():
    lines = loops.subcircuit(CELL)
    copy = loops.probed(lines, "bias_core", r"xm2", 3, "a")
    assert copy[0] == ".subckt bias_core vcc vss pd feed vti_sink run_n tian_x a pgate"
    assert copy[2] == "xm2 c4 pd_n tian_x vss sg13_hv_nmos w=4u l=0.45u ng=1"
    assert copy[3] == "xq1 c4 a vss vss npn13G2 Nx=1"
    assert copy[-1] == ".ends bias_core"
    assert loops.inner_nodes(lines) == ["pgate", "c4", "pd_n", "a"]


def test_probe_at_the_hold_node_brings_it_out_once():
    copy = loops.probed(loops.subcircuit(CELL), "bias_gate", r"xm1", 2, "pgate")
    assert copy[0].split()[-2:] == ["tian_x", "pgate"]
    assert copy[1].startswith("xm1 pgate tian_x vcc vcc")


@pytest.mark.parametrize("name, devices, position, node", loops.LOOPS)
def test_every_break_fits_the_bias_cell(name, devices, position, node):
    with open(f"{loops.ROOT}/design/bias.sp") as handle:
        lines = loops.subcircuit(handle.read())
    copy = loops.probed(lines, f"bias_{name}", devices, position, node)
    moved = [line for line in copy[1:-1] if "tian_x" in line.split()]
    assert moved and all(line.split()[position] == "tian_x" for line in moved)
    assert len(copy) == len(lines)


EXTRACTED = """* extracted cell, devices renumbered, drain and source as Magic writes them
.subckt bias vcc vss pd feed vti_sink run_n
X0 c4 pd_n pgate vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.45u
X1 pgate pd_n c4 vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.45u
X2 vcc pgate pgate vcc sg13_hv_pmos w=1.9u l=0.5u
X3 b b e2 vss npn13g2 nx=1
Xq1 a b e1 vss npn13g2 nx=1
Cw0 a b 1e-15
.ends bias
"""


def test_break_finds_renumbered_devices_by_their_nets():
    lines = loops.subcircuit(EXTRACTED)
    core = loops.probed(lines, "bias_core", loops.LOOPS[0][1], 3, "c4")
    assert core[1].split()[:4] == ["x0", "tian_x", "pd_n", "pgate"]
    assert core[2].split()[:4] == ["x1", "pgate", "pd_n", "tian_x"]
    diode = loops.probed(lines, "bias_pmos_diode", loops.LOOPS[1][1], 2, "pgate")
    assert diode[3].split()[:4] == ["x2", "vcc", "tian_x", "pgate"]
    q2 = loops.probed(lines, "bias_q2_diode", loops.LOOPS[4][1], 2, "b")
    assert q2[4].split()[:3] == ["x3", "b", "tian_x"]
    assert q2[5].split()[:3] == ["xq1", "a", "b"]
    assert [loops.moved_count(copy) for copy in (core, diode, q2)] == [2, 1, 1]


def test_break_missing_from_the_extracted_cell_fails():
    with pytest.raises(MeasurementError, match="cannot be broken"):
        loops.probed(loops.subcircuit(EXTRACTED), "bias_q7_diode", loops.LOOPS[5][1], 2, "d7")


def test_loads_are_the_real_blocks():
    words = [line.split() for line in loops.LOADS.splitlines() if line.startswith("x")]
    assert sorted(line[-1] for line in words) == ["core", "term_in"]
    assert "npn13G2" not in loops.LOADS


@pytest.mark.parametrize("devices, position, node, words", [
    (r"xm2", 3, "c4", "terminal 3 of xm2 is a"),
    (r"xq9", 2, "a", "no instance"),
    (r"xm1", 2, "vcc", "port"),
])
def test_probe_refuses_a_wrong_break(devices, position, node, words):
    with pytest.raises(MeasurementError, match=words):
        loops.probed(loops.subcircuit(CELL), "bias_x", devices, position, node)


@pytest.mark.parametrize("text, words", [
    ("* nothing\n", "0 definitions"),
    (CELL + CELL, "2 definitions"),
    (CELL.replace(".ends bias\n", ""), "no .ends"),
    (CELL.replace("rppd", "rzzz"), "does not know"),
])
def test_subcircuit_refuses_a_bad_netlist(text, words):
    with pytest.raises(MeasurementError, match=words):
        loops.inner_nodes(loops.subcircuit(text))


def write_injections(folder, name, frequency, pairs):
    names = ["frequency"]
    columns = [frequency]
    for loop, (voltage, current) in pairs.items():
        names += [f"real(v(x_{loop}))", f"imag(v(x_{loop}))", f"real(i(vi_{loop}))", f"imag(i(vi_{loop}))"]
        columns += [voltage.real, voltage.imag, current.real, current.imag]
    write_table(folder / name, names, columns)


def test_loop_gains_from_tables(tmp_path):
    frequency = np.logspace(4, 11, 36)
    (first, second), expected = toy_gain(frequency)
    write_injections(tmp_path, "v.dat", frequency, {"core": first})
    write_injections(tmp_path, "i.dat", frequency, {"core": second})
    found, gains = loops.loop_gains(tmp_path / "v.dat", tmp_path / "i.dat", ["core"])
    assert np.allclose(found, frequency)
    assert np.allclose(gains["core"], expected, rtol=1e-8)


def test_swapped_runs_give_another_gain(tmp_path):
    frequency = np.logspace(4, 11, 36)
    (first, second), expected = toy_gain(frequency)
    write_injections(tmp_path, "v.dat", frequency, {"core": second})
    write_injections(tmp_path, "i.dat", frequency, {"core": first})
    _, gains = loops.loop_gains(tmp_path / "v.dat", tmp_path / "i.dat", ["core"])
    assert not np.allclose(gains["core"], expected, rtol=0.1)


@pytest.mark.parametrize("damage, words", [
    ("column", "no column real(i(vi_core))"),
    ("number", "not a number"),
    ("frequencies", "different frequencies"),
])
def test_loop_gains_refuse_a_garbled_table(tmp_path, damage, words):
    frequency = np.logspace(4, 11, 36)
    (first, second), _ = toy_gain(frequency)
    write_injections(tmp_path, "v.dat", frequency, {"core": first})
    write_injections(tmp_path, "i.dat", frequency * (1.1 if damage == "frequencies" else 1), {"core": second})
    path = tmp_path / "i.dat"
    text = path.read_text()
    if damage == "column":
        text = text.replace("real(i(vi_core))", "real(i(vi_other))")
    elif damage == "number":
        lines = text.splitlines()
        lines[3] = lines[3].replace("e", "x", 1)
        text = "\n".join(lines) + "\n"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=re.escape(words)):
        loops.loop_gains(tmp_path / "v.dat", path, ["core"])


RAW = """Title: * wake
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(xb.a)\tvoltage
\t2\ti(vfeed)\tcurrent
Values:
 0\t0.0e+00
\t0.1
\t1e-6
 1\t1.0e-09
\t0.78
\t7e-4
"""


def test_last_state_of_a_raw_file(tmp_path):
    path = tmp_path / "wake.raw"
    path.write_text(RAW)
    assert loops.last_state(path) == {"xb.a": 0.78}


@pytest.mark.parametrize("text, words", [
    (RAW.replace("No. Points: 2", "No. Points: 3"), "holds 6 values"),
    (RAW.replace("\t0.78", "\tnan?"), "not a number"),
    ("garbage\n", "not an ASCII raw file"),
])
def test_last_state_refuses_a_garbled_raw_file(tmp_path, text, words):
    path = tmp_path / "wake.raw"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=words):
        loops.last_state(path)


def test_simulated_toy_loop(tmp_path):
    # Two transconductors and a bilateral capacitor; the answer comes from the same matrix as above
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    toy = """.subckt bias vcc vss pd feed vti_sink run_n
g1 n2 vss m vss 2m
r2 n2 vss 10k
c2 n2 vss 2p
cg m n2 0.2p
rx m vss 10k
g2 vss m n2 vss 1m
r1 m vss 1k
c1 m vss 1p
rh pgate vss 1k
.ends bias
"""
    lines = loops.subcircuit(toy)
    copy = loops.probed(lines, "bias_core", r"g2", 2, "m")
    deck = "\n".join([
        "* toy loop", *copy,
        "xb_core 0 0 0 0 0 0 x_core y_core h_core bias_core",
        loops.injection_sources("core"),
        ".control", loops.injection_runs(["core"]), "quit", ".endc", ".end", ""])
    (tmp_path / "toy.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "toy.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    frequency, gains = loops.loop_gains(tmp_path / "loops_voltage.dat", tmp_path / "loops_current.dat", ["core"])

    # The break sits at the output of g2 here, and the loop gain is the same as at the break of the matrix
    _, expected = toy_gain(frequency, gx=1e-4, g1=1e-3, g2=1e-4, c1=1e-12, c2=2e-12, cg=0.2e-12, gm1=2e-3, gm2=1e-3)
    assert gains["core"][0].real == pytest.approx(expected[0].real, rel=1e-3)
    assert np.allclose(gains["core"], expected, rtol=1e-3, atol=1e-6)


def test_first_ac_run_reports_its_operating_currents(tmp_path):
    # A feed of 1 V on 2 kohm and a hold of 0.3 V on 1 kohm: unequal and of opposite sign, so that a
    # swap, a sign or a factor shows; the loop around g2 gives the AC runs something to solve
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = "\n".join([
        "* operating currents from the first AC run",
        "vs s 0 1", "vfeed_core s f 0", "rf f 0 2k",
        "vhold_core h 0 dc 0.3", "rh h 0 1k",
        "g2 0 x_core m 0 0.5m", "vi_core x_core m dc 0 ac 1", "ii_core 0 x_core dc 0 ac 0", "rx m 0 1k",
        loops.operating_sources("core"),
        ".control", loops.injection_runs(["core"], loops.operating_report(["core"])), "quit", ".endc", ".end", ""])
    (tmp_path / "op.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    assert loops.reported(done.stdout, "FEED") == {"core": pytest.approx(5e-4, rel=1e-6)}
    assert loops.reported(done.stdout, "HOLD") == {"core": pytest.approx(-3e-4, rel=1e-6)}


def test_outside_signoff_fails(script):
    result = script("loops")
    assert_failed(result, "SIGNOFF_HEADER")

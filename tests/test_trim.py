import re

import numpy as np
import pytest

import trim
from conftest import figures, write_table
from waveform import MeasurementError


def unit_step(code):
    return 0.001 * (24 + code)


def linear_results(msb_unit=2.0, lsb_unit=1.0, offset=0.003, iref=0.7e-3):
    """Operating points of a driver whose levels add exactly, as the trim sweep asks for them."""
    def level(msb_code, lsb_code, msb_bit, lsb_bit):
        return (msb_unit * unit_step(msb_code) * (2 * msb_bit - 1)
                + lsb_unit * unit_step(lsb_code) * (2 * lsb_bit - 1) + offset)
    results = {}
    for state in range(4):
        request = (8, 8, state >> 1, state & 1)
        results[request] = (level(*request), iref)
    for code in range(16):
        for request in ((code, 8, 0, 1), (code, 8, 1, 1), (8, code, 1, 0), (8, code, 1, 1)):
            results[request] = (level(*request), iref)
    return results, level


@pytest.mark.parametrize("pair", [(3, 12), (12, 3), (0, 15), (15, 0)])
def test_superposition_matches_linear_driver(pair):
    results, level = linear_results()
    table = trim.level_table(results)
    expected = [level(*pair, state >> 1, state & 1) for state in range(4)]
    assert table[pair] == pytest.approx(expected, abs=1e-12)


def test_superposition_keeps_measured_centre():
    results, _ = linear_results()

    # Compress the code 8 outer levels, which every pair then inherits
    results[(8, 8, 1, 1)] = (results[(8, 8, 1, 1)][0] - 0.01, 0.7e-3)
    table = trim.level_table(results)
    assert table[(8, 8)][3] == pytest.approx(results[(8, 8, 1, 1)][0])


def test_bias_check_passes_running_bias():
    results, _ = linear_results()
    trim.check_bias(results)


@pytest.mark.parametrize("position", [0, -1])
def test_bias_check_refuses_one_point_off(position):
    results, _ = linear_results()
    key = sorted(results)[position]
    results[key] = (results[key][0], 1e-9)
    with pytest.raises(MeasurementError):
        trim.check_bias(results)


def test_bias_check_refuses_zero_state():
    results, _ = linear_results(iref=1e-8)
    with pytest.raises(MeasurementError):
        trim.check_bias(results)


def test_needs_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasurementError):
        trim.main()


def pwl_value(line, index):
    """Value of a generated table source at sweep point index."""
    numbers = [float(value) for value in re.search(r"pwl\(v\(step\), (.*)\)", line).group(1).split(",")]
    return dict(zip(numbers[0::2], numbers[1::2]))[index]


def test_table_sources_hold_each_request():
    lines = trim.table_sources([(3, 8, 0, 1), (8, 12, 1, 0)], 1.8).splitlines()
    source = {line.split()[1]: line for line in lines if line.startswith("b")}

    # Code 3 sets bits 0 and 1 only, code 12 bits 2 and 3 only
    assert [pwl_value(source[f"m{bit}"], 0) for bit in range(4)] == [1.8, 1.8, 0, 0]
    assert [pwl_value(source[f"l{bit}"], 1) for bit in range(4)] == [0, 0, 1.8, 1.8]
    assert [pwl_value(source[f"l{bit}"], 0) for bit in range(4)] == [0, 0, 0, 1.8]
    assert (pwl_value(source["msel"], 0), pwl_value(source["msel"], 1)) == (0, 1)
    assert (pwl_value(source["lsel"], 0), pwl_value(source["lsel"], 1)) == (1, 0)
    assert pwl_value(source["lcode"], 1) == 12


def test_state_sources_set_codes_and_first_bits():
    lines = trim.state_sources(9, 6, (1, 0), ("pwl(0 1)", ""), 1.71).splitlines()
    values = {line.split()[0]: line.split()[3:] for line in lines}
    assert [values[f"vm{bit}"][0] for bit in range(4)] == ["1.71", "0", "0", "1.71"]
    assert [values[f"vl{bit}"][0] for bit in range(4)] == ["0", "1.71", "1.71", "0"]
    assert values["vmsel"] == ["dc", "1", "pwl(0", "1)"]
    assert values["vlsel"] == ["dc", "0"]


def write_points(folder, rows, name="points.dat"):
    names = ["v-sweep", "v(mcode)", "v(lcode)", "v(msel)", "v(lsel)", "vd", "iref"]
    write_table(folder / name, names, [np.array(column, float) for column in zip(*rows)])


def test_read_points_keeps_whole_states(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_points(tmp_path, [(0, 8, 8, 0, 0, -0.2, -7e-4), (0.5, 8, 8, 0.5, 0, 0.0, -7e-4),
                            (1, 3, 8, 1, 1, 0.19, 6.9e-4)])
    points = trim.read_points("points.dat")
    assert points == {(8, 8, 0, 0): (-0.2, 7e-4), (3, 8, 1, 1): (0.19, 6.9e-4)}


def test_read_points_skips_midpoints_that_look_whole(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_points(tmp_path, [(19, 4, 8, 0, 1, -0.05, 7e-4), (19.5, 8, 8, 0, 1, -0.08, 7e-4),
                            (20, 12, 8, 0, 1, -0.09, 7e-4), (21, 8, 8, 0, 1, -0.065, 7e-4)])
    points = trim.read_points("points.dat")
    assert points[(8, 8, 0, 1)] == (-0.065, 7e-4) and len(points) == 3


def test_read_points_fails_without_whole_state(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_points(tmp_path, [(0.5, 8, 8, 0.5, 0, 0.0, 7e-4), (1.5, 8, 8, 1, 0.5, 0.1, 7e-4)])
    with pytest.raises(MeasurementError):
        trim.read_points("points.dat")


def test_read_points_fails_on_missing_column(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_table(tmp_path / "points.dat", ["v-sweep", "vd"], [np.array([0.0, 1.0]), np.array([0.1, 0.2])])
    with pytest.raises(MeasurementError):
        trim.read_points("points.dat")


def test_reference_from_operating_point(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    probes = "  ".join(trim.IREF_PROBES)
    (tmp_path / "nodes.dat").write_text(
        f" v-sweep  xdut.vb  v(xdut.xbias.pgate)  xdut.xcore.xqr1.qnpn13g2#c  cm  vcc#branch  {probes}\n"
        " 0  0.85  0.63  0.84  1.55  -0.01  8.2e-4  4e-5  4e-5  4e-5\n")
    assert trim.read_reference("nodes.dat") == pytest.approx(7e-4)

    # a replica current larger than the feed must not pass as the same magnitude
    (tmp_path / "nodes.dat").write_text(f" xdut.vb  {probes}\n 0.85  1e-4  4e-5  4e-5  4e-5\n")
    assert trim.read_reference("nodes.dat") == pytest.approx(2e-5)


@pytest.mark.parametrize("text", [
    " xdut.vb {probes}\n 0.85 8e-4 0 0 0\n 0.86 8e-4 0 0 0\n",
    " xdut.vb xdut.a {probes}\n 0.85 8e-4 0 0 0\n",
    " xdut.vb {probes}\n nan_value 8e-4 0 0 0\n",
    " xdut.vb\n 0.85\n"])
def test_reference_refuses_garbled_point(tmp_path, monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "nodes.dat").write_text(text.format(probes=" ".join(trim.IREF_PROBES)))
    with pytest.raises(MeasurementError):
        trim.read_reference("nodes.dat")


def test_reference_refuses_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        trim.read_reference("nodes.dat")


def test_level_table_refuses_missing_point():
    results, _ = linear_results()
    del results[(5, 8, 1, 1)]
    with pytest.raises(MeasurementError):
        trim.level_table(results)


def test_bias_check_prints_range_only_when_running(capsys):
    results, _ = linear_results()
    results[(8, 8, 0, 0)] = (results[(8, 8, 0, 0)][0], 0.69e-3)
    trim.check_bias(results, report=True)
    values = figures(capsys.readouterr().out)
    assert values["iref_min_ua"] == pytest.approx(690)
    assert values["iref_max_ua"] == pytest.approx(700)

    results[(8, 8, 0, 0)] = (results[(8, 8, 0, 0)][0], 0.1e-3)
    with pytest.raises(MeasurementError):
        trim.check_bias(results, report=True)
    assert not figures(capsys.readouterr().out)


def test_eye_figures_fail_without_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    results, _ = linear_results()
    with pytest.raises(MeasurementError, match="eye of trim_prbs failed"):
        trim.eye_figures("trim_prbs", results)


def test_sweep_steps_one_gate_or_one_state_at_a_time():
    needed = {(8, 8, state >> 1, state & 1) for state in range(4)}
    for code in range(16):
        needed |= {(code, 8, 0, 1), (code, 8, 1, 1), (8, code, 1, 0), (8, code, 1, 1)}
    for start in ((8, 8, 0, 0), (8, 8, 1, 0), (8, 8, 0, 1)):
        requests = trim.single_steps([start] + trim.sweep_requests())
        assert requests[0] == start and needed <= set(requests)
        assert len(requests) < len(needed) + 8
        for before, after in zip(requests, requests[1:]):
            gate_bits = bin(before[0] ^ after[0]).count("1") + bin(before[1] ^ after[1]).count("1")
            states = abs(before[2] - after[2]) + abs(before[3] - after[3])
            assert gate_bits + states == 1, (before, after)


def test_single_steps_bridge_a_jump():
    path = trim.single_steps([(8, 8, 1, 1), (7, 8, 0, 1)])
    assert path == [(8, 8, 1, 1), (9, 8, 1, 1), (11, 8, 1, 1), (15, 8, 1, 1), (7, 8, 1, 1), (7, 8, 0, 1)]


def test_sweep_line_reaches_the_last_request_without_a_midpoint():
    assert trim.sweep_line(68) == "dc vstep 0 67.1 0.2"

    # Sum the steps as a sweep does, and keep every point off the logic threshold
    points, value = [], 0.0
    while value <= 67.1:
        points.append(value)
        value += 0.2
    assert len(points) == 67 * trim.SUBSTEPS + 1
    assert abs(points[-1] - 67) < 1e-9
    assert all(abs(point % 1 - 0.5) > 0.05 for point in points)


def test_gray_codes_start_at_nominal_and_cover_every_code():
    codes = trim.gray_codes()
    assert codes[0] == trim.NOMINAL and sorted(codes) == list(range(16))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(codes, codes[1:]))


# Deck file


def test_sweep_deck_is_filled_from_bench(command_bench):
    states = trim.table_sources([(8, 8, 1, 1), (9, 8, 1, 1)], 1.8)
    trim.write_deck("trim_sweep", states, "dc vstep 0 1 0.25", "trim_sweep.dat")
    text = (command_bench / "trim_sweep.sp").read_text()
    lines = text.splitlines()
    assert lines[0] == "trim trim_sweep"
    assert lines[1:4] == [".include /run/header.spice", ".include /run/cells.spice",
                          f".include {trim.ROOT}/design/cocpam.sp"]
    assert "vcc vcc 0 {vdd}" in lines and "bmp smp cm v = 0.2*(2*v(msel) - 1)" in lines
    assert "bm0 m0 0 v = pwl(v(step), 0,0, 1,1.8)" in lines
    assert lines[-3:] == ["", ".endc", ".end"]
    assert lines.index("dc vstep 0 1 0.25") + 2 == lines.index(f"let iref = {trim.IREF}")
    assert "wrdata trim_sweep.dat v(mcode) v(lcode) v(msel) v(lsel) vd iref" in lines
    assert lines[lines.index(".control") + 1].endswith(" ".join(trim.IREF_PROBES))
    assert re.findall(r"\{\w+\}", text) == ["{vdd}"]


def test_confirm_deck_runs_the_transient_after_its_table(command_bench):
    transient = trim.TRANSIENT.format(stop="7.000", iref=trim.IREF, name="trim_confirm1_prbs.dat")
    trim.write_deck("trim_confirm1", "vmcode mcode 0 8", "dc vmsel 1 0 -1", "trim_confirm1.dat", transient)
    lines = (command_bench / "trim_confirm1.sp").read_text().splitlines()
    table = lines.index("wrdata trim_confirm1.dat v(mcode) v(lcode) v(msel) v(lsel) vd iref")
    assert lines[table + 1].startswith("* Integrate by the trapezoidal rule")
    run = lines.index("tran 1p 7.000n 0 2.5p")
    assert run < lines.index("wrdata trim_confirm1_prbs.dat vd iref") < lines.index(".endc")


def write_bench(root, text):
    (root / "bench").mkdir()
    (root / "bench" / "trim.sp").write_text(text)


@pytest.mark.parametrize("text, words", [
    (None, "cannot read"),
    ("\n.include {header}\n.end\n", "title line"),
    ("* trim\n.include {header}\n.end\n", "title line"),
    ("trim {label}\n.include {header}\n{netlist}\n.end\n", "does not give"),
    ("trim {label}\n.end\n", "no place for"),
])
def test_deck_file_missing_or_garbled_fails(tmp_path, monkeypatch, text, words):
    monkeypatch.setattr(trim, "ROOT", str(tmp_path))
    if text is not None:
        write_bench(tmp_path, text)
    with pytest.raises(MeasurementError, match=words):
        trim.deck_text("trim.sp", label="trim_sweep", header="/run/header.spice")

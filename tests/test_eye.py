"""PAM-4 eye folding tests"""

import numpy as np
import pytest

import eye
import prbs
import rlm
from conftest import assert_failed, figures, write_table
from waveform import MeasurementError

HOLD = 20e-9
EDGE_UI = 0.35
LEVELS = np.array([-0.18, -0.07, 0.05, 0.18])
IREF = -250e-6


def spread_signs(count):
    """Return +1 or -1 for each UI, from the PRBS shifted by 30 bits."""
    return np.where(np.roll(np.tile(prbs.prbs7(), count // 127 + 1), -30)[:count] == 1, 1.0, -1.0)


def pam4(baud, delay, spreads, periods=2, first_spreads=None, margin=100e-12, seed=1, edge=EDGE_UI):
    """Return non-uniform (time, vd) of a delayed PAM-4 PRBS-7 with linear edges.

    Over the flat part of UI k the output is LEVELS[symbol] + spreads[symbol] * sign[k], so
    class c spans LEVELS[c] +- spreads[c]. first_spreads replaces spreads in the first period.
    """
    unit_interval = 1 / baud
    count = periods * 127
    symbols = np.tile(prbs.symbols(), periods)
    table = np.tile(np.asarray(spreads, float), (count, 1))
    if first_spreads is not None:
        table[:127] = first_spreads
    values = LEVELS[symbols] + table[np.arange(count), symbols] * spread_signs(count)

    # Corner points of the piecewise-linear output
    boundaries = HOLD + delay + np.arange(1, count) * unit_interval
    corners_time = np.concatenate([[0.0], np.ravel(np.column_stack(
        [boundaries, boundaries + edge * unit_interval]))])
    corners_value = np.concatenate([[values[0]], np.ravel(np.column_stack([values[:-1], values[1:]]))])

    # Add random points, as a simulator's variable time step would
    end = HOLD + delay + count * unit_interval + margin
    generator = np.random.default_rng(seed)
    extra = np.concatenate([np.linspace(0, HOLD, 201), generator.uniform(HOLD, end, int((end - HOLD) / 2e-12))])
    time = np.unique(np.concatenate([corners_time, extra, [end]]))
    return time, np.interp(time, corners_time, corners_value)


def expected(spreads, signs_count=254):
    """Return the eye heights and class means of the second period of pam4()."""
    symbols = prbs.symbols()
    signs = spread_signs(signs_count)[127:254]
    spreads = np.asarray(spreads)
    heights = [(LEVELS[i + 1] - spreads[i + 1]) - (LEVELS[i] + spreads[i]) for i in range(3)]
    means = [LEVELS[c] + spreads[c] * signs[symbols == c].mean() for c in range(4)]
    for c in range(4):
        assert set(signs[symbols == c]) == {-1.0, 1.0}
    return np.array(heights), np.array(means)


def write_eye(folder, time, vd, iref=None, name="eye.dat"):
    iref = np.full(time.size, IREF) if iref is None else iref
    write_table(folder / name, ["time", "vd", "iref"], [time, vd, iref])


SPREADS_UPPER_WORST = [0.005, 0.01, 0.02, 0.03]
SPREADS_LOWER_WORST = [0.03, 0.02, 0.01, 0.005]


@pytest.mark.parametrize("baud, delay, spreads, worst", [
    (20e9, 37e-12, SPREADS_UPPER_WORST, "eye_upper_mv"),
    (20e9, 37e-12, SPREADS_LOWER_WORST, "eye_lower_mv"),
    (20e9, 12e-12, SPREADS_LOWER_WORST, "eye_lower_mv"),
    (20e9, 95e-12, SPREADS_UPPER_WORST, "eye_upper_mv"),
    (25e9, 61e-12, SPREADS_UPPER_WORST, "eye_upper_mv"),
])
def test_known_eye(script, baud, delay, spreads, worst):
    time, vd = pam4(baud, delay, spreads)
    write_eye(script.folder, time, vd)
    result = script("eye", "--data", "eye.dat", "--baud", baud, "--hold", HOLD)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)

    heights, means = expected(spreads)
    assert values["eye_lower_mv"] == pytest.approx(heights[0] * 1e3, abs=0.01)
    assert values["eye_middle_mv"] == pytest.approx(heights[1] * 1e3, abs=0.01)
    assert values["eye_upper_mv"] == pytest.approx(heights[2] * 1e3, abs=0.01)
    assert values["eye_min_mv"] == pytest.approx(values[worst])
    assert values["eye_min_mv"] == pytest.approx(min(heights) * 1e3, abs=0.01)
    for level in range(4):
        assert values[f"level{level}_mv"] == pytest.approx(means[level] * 1e3, abs=0.01)
    assert values["outer_mvppd"] == pytest.approx((means[3] - means[0]) * 1e3, abs=0.01)
    assert values["rlm"] == pytest.approx(rlm.rlm(means), abs=1e-4)
    assert values["iref_start_ua"] == pytest.approx(250.0)
    assert values["iref_end_ua"] == pytest.approx(250.0)

    # The chosen instant must lie in the flat part of the delayed UI
    start = delay * baud + EDGE_UI
    assert start - 0.01 <= values["phase_ui"] <= start + (1 - EDGE_UI)


def test_sharp_eye_is_sampled_at_its_peak(script):
    # Edges lasting a whole UI open the eye only at the end of each edge
    delay = 23e-12
    time, vd = pam4(20e9, delay, SPREADS_LOWER_WORST, edge=1.0)
    write_eye(script.folder, time, vd)
    values = figures(script("eye", "--data", "eye.dat", "--baud", 20e9).stdout)
    heights, _ = expected(SPREADS_LOWER_WORST)
    assert values["phase_ui"] == pytest.approx(delay * 20e9 + 1, abs=0.001)
    assert values["eye_min_mv"] == pytest.approx(min(heights) * 1e3, abs=0.5)
    assert values["eye_min_mv"] <= min(heights) * 1e3 + 1e-3


def test_folds_the_last_whole_period(script):
    wide = [0.04, 0.04, 0.04, 0.04]
    time, vd = pam4(20e9, 37e-12, SPREADS_UPPER_WORST, first_spreads=wide)
    write_eye(script.folder, time, vd)
    values = figures(script("eye", "--data", "eye.dat", "--baud", 20e9).stdout)
    heights, _ = expected(SPREADS_UPPER_WORST)
    assert values["eye_min_mv"] == pytest.approx(min(heights) * 1e3, abs=0.01)

    # Cut the data inside the second period, which leaves only the first one after the hold
    keep = time < HOLD + 37e-12 + 1.5 * 127 * 50e-12
    write_eye(script.folder, time[keep], vd[keep])
    assert_failed(script("eye", "--data", "eye.dat", "--baud", 20e9), "first after the hold")


@pytest.mark.parametrize("lead, folds", [(19, True), (5, False)])
def test_lead_into_the_first_period(script, lead, folds):
    # Call the end of the first period a lead into the second, which is then the first whole one
    wide = [0.04, 0.04, 0.04, 0.04]
    time, vd = pam4(20e9, 37e-12, SPREADS_UPPER_WORST, first_spreads=wide)
    write_eye(script.folder, time, vd)
    hold = HOLD + (127 - lead) * 50e-12
    result = script("eye", "--data", "eye.dat", "--baud", 20e9, "--hold", hold, "--lead", lead)
    if folds:
        heights, _ = expected(SPREADS_UPPER_WORST)
        assert figures(result.stdout)["eye_min_mv"] == pytest.approx(min(heights) * 1e3, abs=0.01)
    else:
        assert_failed(result, "first after the hold")


def test_inverted_output_reads_negative(script):
    time, vd = pam4(20e9, 37e-12, SPREADS_UPPER_WORST)
    write_eye(script.folder, time, -vd)
    result = script("eye", "--data", "eye.dat", "--baud", 20e9)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    for name in ("eye_lower_mv", "eye_middle_mv", "eye_upper_mv"):
        assert values[name] < -100
    assert values["outer_mvppd"] == pytest.approx(-360, abs=5)
    assert values["rlm"] < 0


def test_reference_current_drift_fails(script):
    time, vd = pam4(20e9, 37e-12, SPREADS_UPPER_WORST)

    # Ramp |iref| by about 0.5 %, then by about 2 %, across the folded period
    ramp = np.clip((time - HOLD) / (time[-1] - HOLD), 0, 1)
    write_eye(script.folder, time, vd, IREF * (1 + 0.01 * ramp))
    result = script("eye", "--data", "eye.dat", "--baud", 20e9)
    assert result.returncode == 0, result.stderr
    write_eye(script.folder, time, vd, IREF * (1 + 0.04 * ramp))
    result = script("eye", "--data", "eye.dat", "--baud", 20e9)
    assert result.returncode != 0
    values = figures(result.stdout)
    assert set(values) == {"iref_start_ua", "iref_end_ua"}
    assert values["iref_end_ua"] / values["iref_start_ua"] == pytest.approx(1.02, abs=0.002)
    assert "reference current" in result.stderr and "Traceback" not in result.stderr


def test_bad_inputs(script):
    assert_failed(script("eye", "--data", "absent.dat", "--baud", 20e9), "absent.dat")

    time, vd = pam4(20e9, 37e-12, SPREADS_UPPER_WORST)
    write_table(script.folder / "no_iref.dat", ["time", "vd"], [time, vd])
    assert_failed(script("eye", "--data", "no_iref.dat", "--baud", 20e9), "iref")

    write_eye(script.folder, time, vd)
    lines = (script.folder / "eye.dat").read_text().splitlines()
    lines[5000] = lines[5000][:20] + "x" + lines[5000][21:]
    (script.folder / "garbled.dat").write_text("\n".join(lines) + "\n")
    assert_failed(script("eye", "--data", "garbled.dat", "--baud", 20e9), "line 5001")

    lines = (script.folder / "eye.dat").read_text().splitlines()
    lines[3000] = lines[3000].rsplit(maxsplit=1)[0]
    (script.folder / "short_row.dat").write_text("\n".join(lines) + "\n")
    assert_failed(script("eye", "--data", "short_row.dat", "--baud", 20e9), "line 3001")

    keep = time < HOLD + 0.9 * 127 * 50e-12
    write_eye(script.folder, time[keep], vd[keep], name="short.dat")
    assert_failed(script("eye", "--data", "short.dat", "--baud", 20e9), "period")


def test_empty_class_fails():
    symbols = prbs.symbols().copy()
    symbols[symbols == 2] = 1
    with pytest.raises(MeasurementError, match="class 2"):
        eye.class_samples(np.zeros(127), symbols)


def test_model_table_without_reference_current(script):
    time, vd = pam4(20e9, 37e-12, SPREADS_LOWER_WORST)
    write_table(script.folder / "model.dat", ["time", "vd"], [time, vd])
    result = script("eye", "--data", "model.dat", "--baud", 20e9, "--no-iref")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    heights, means = expected(SPREADS_LOWER_WORST)
    assert values["eye_min_mv"] == pytest.approx(min(heights) * 1e3, abs=0.01)
    assert values["outer_mvppd"] == pytest.approx((means[3] - means[0]) * 1e3, abs=0.01)
    assert "iref_start_ua" not in values and "iref_end_ua" not in values

    # Without the flag the same table must still be refused for its missing current
    assert_failed(script("eye", "--data", "model.dat", "--baud", 20e9), "iref")


def test_model_flag_ignores_a_drifting_current(script):
    time, vd = pam4(20e9, 37e-12, SPREADS_UPPER_WORST)
    ramp = np.clip((time - HOLD) / (time[-1] - HOLD), 0, 1)
    write_eye(script.folder, time, vd, IREF * (1 + 0.04 * ramp))
    result = script("eye", "--data", "eye.dat", "--baud", 20e9, "--no-iref")
    assert result.returncode == 0, result.stderr
    heights, _ = expected(SPREADS_UPPER_WORST)
    assert figures(result.stdout)["eye_min_mv"] == pytest.approx(min(heights) * 1e3, abs=0.01)
    assert script("eye", "--data", "eye.dat", "--baud", 20e9).returncode != 0

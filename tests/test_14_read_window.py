# ------------------------------------------------------------------------------
# test_14_read_window.py    read window study on synthetic bit line falls
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "studies" / "read_window.py"
SPEC = importlib.util.spec_from_file_location("read_window", SCRIPT)
read_window = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(read_window)

Point       = read_window.Point
WindowError = read_window.WindowError
TIMES_NS    = read_window.TIMES_PS / 1000

FIRST  = Point("sf", -40, 1.32)
SECOND = Point("fs", -40, 1.08)
THIRD  = Point("tt", 85, 1.08)

CHATTER = """Circuit: read window bench
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
zero_hold_v = 0.41
rwl_half            =  1.025000e-09
"""


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def ramp(volts_per_ns, cap=None, start=0.0):
    """A straight-line fall from start, held at cap once it gets there."""
    fall = start + volts_per_ns * TIMES_NS
    return fall if cap is None else np.minimum(fall, cap)


def flat(volts):
    return np.full(len(TIMES_NS), volts)


def log_text(zero, one, chatter=CHATTER):
    """A run log with the bench's lines formatted as ngspice prints them."""
    lines = [chatter]
    for level, falls in (("zero", zero), ("one", one)):
        for time, value in zip(read_window.TIMES_PS, falls):
            lines.append(f"rbl_fall_{level}_{time}ps = {value:.6e}")
    return "\n".join(lines) + "\n"


def point_curves(index):
    """Distinct falls for the point at index, every '1' reaching 0.4 V early in the record."""
    return ramp(0.02 + 0.005 * index, cap=0.3), ramp(0.3 + 0.01 * index, cap=1.0)


def write_runs(folder, points):
    for index, point in enumerate(points):
        run = folder / point.folder
        run.mkdir(parents=True)
        (run / "run.log").write_text(log_text(*point_curves(index)))
    return folder


# ------------------------------------------------------------------------------
# Widest window
# ------------------------------------------------------------------------------

# fast early '0' that stops at 0.15 V, slow steady '0'
EARLY_ZERO  = ramp(0.2, cap=0.15)
STEADY_ZERO = ramp(0.1)
SLOW_ONE    = ramp(0.3)


@pytest.mark.parametrize("carriers", ["first_steady", "second_steady"])
@pytest.mark.parametrize("cap, time, width, delta", [
    (0.67, 2250, 445.0, 447.5),
    (0.52, 1750, 345.0, 347.5),
])
def test_widest_window_follows_the_capped_one(carriers, cap, time, width, delta):
    steady, early = (FIRST, SECOND) if carriers == "first_steady" else (SECOND, FIRST)
    table = {FIRST: None, SECOND: None}
    table[steady] = (STEADY_ZERO, SLOW_ONE)
    table[early]  = (EARLY_ZERO, ramp(0.5, cap=cap))

    # The steady '0' leads from 1.5 ns on, and the capped '1' trails once it stops.
    window = read_window.widest_window(table)
    assert window.time_ps == time
    assert window.width_mv == pytest.approx(width)
    assert window.delta_mv == pytest.approx(delta)
    assert window.zero_point == steady
    assert window.one_point == early


@pytest.mark.parametrize("order", ["as_drawn", "swapped"])
def test_widest_window_moves_with_two_swapped_time_points(order):
    # One '1' sample stands higher at 500 ps than at 1500 ps, or the other way round.
    one = flat(0.5)
    early, late = 500 // read_window.STEP_PS, 1500 // read_window.STEP_PS
    one[early], one[late] = (0.62, 0.56) if order == "as_drawn" else (0.56, 0.62)
    table = {FIRST: (flat(0.1), one), SECOND: (flat(0.05), flat(0.7))}
    window = read_window.widest_window(table)
    assert window.time_ps == (500 if order == "as_drawn" else 1500)
    assert window.width_mv == pytest.approx(520.0)
    assert (window.zero_point, window.one_point) == (FIRST, FIRST)


# ------------------------------------------------------------------------------
# Picks in both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_each_step_picks_the_largest_zero_and_smallest_one(order):
    table = {FIRST: (ramp(0.10), ramp(0.40)), SECOND: (ramp(0.12), ramp(0.45))}
    if order == "reverse":
        table = dict(reversed(table.items()))
    for step in read_window.envelope(table)[1:]:
        assert step.zero_point == SECOND
        assert step.one_point == FIRST
        assert step.zero_mv == pytest.approx(120 * step.time_ps / 1000)
        assert step.one_mv == pytest.approx(400 * step.time_ps / 1000)


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_worst_point_has_the_largest_zero_at_its_one_crossing(order):
    # The later '1' lets the smaller '0' slope build the larger fall.
    table = {FIRST: (ramp(0.10), ramp(0.50)), SECOND: (ramp(0.08), ramp(0.30))}
    if order == "reverse":
        table = dict(reversed(table.items()))
    found = read_window.crossings(table)
    for level in read_window.LEVELS:
        crossing = read_window.worst(found, level)
        assert crossing.point == SECOND
        assert crossing.zero_mv == pytest.approx(80 * level / 0.3)


def test_ties_go_to_the_earlier_listed_point():
    table = {FIRST: (ramp(0.1), ramp(0.5)), SECOND: (ramp(0.1), ramp(0.5))}
    window = read_window.widest_window(table)
    assert (window.time_ps, window.zero_point, window.one_point) == (5000, FIRST, FIRST)
    assert read_window.worst(read_window.crossings(table), 0.3).point == FIRST


# ------------------------------------------------------------------------------
# Window edges
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("zero, one, width, verdict", [
    (0.25, 0.25,   0.0,   "fixed window: none"),
    (0.25, 0.2499, -0.1,  "fixed window: none"),
    (0.25, 0.2501, 0.1,   "fixed window: 0.1 mV, short of the 192 mV that offset and mismatch need"),
    (0.1,  0.2919, 191.9, "fixed window: 191.9 mV, short of the 192 mV that offset and mismatch need"),
    (0.1,  0.292,  192.0, "fixed window: 192.0 mV, enough for 30 mV offset and 66 mV mismatch on each side"),
])
def test_window_edges(zero, one, width, verdict):
    table = {FIRST: (flat(zero), flat(one)), SECOND: (flat(zero - 0.05), flat(one + 0.05))}
    window = read_window.widest_window(table)
    assert window.width_mv == width
    assert window.time_ps == 0
    assert read_window.verdict(window) == verdict
    assert read_window.widest_line(window).startswith(f"widest window = {width:.1f} mV at 0 ps after RWL rises")


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def test_good_log_parses():
    zero, one = ramp(0.1), ramp(0.5, cap=1.0)
    text = log_text(zero, one)
    text = text.replace("rbl_fall_zero_50ps = 5.000000e-03", "rbl_fall_zero_50ps=0.005")
    text = text.replace("rbl_fall_one_100ps = 5.000000e-02", "rbl_fall_one_100ps   =  5e-2")
    assert "rbl_fall_zero_50ps=0.005\n" in text and "rbl_fall_one_100ps   =  5e-2\n" in text
    parsed_zero, parsed_one = read_window.parse_log(text)
    assert len(parsed_zero) == len(parsed_one) == 101
    assert parsed_zero == pytest.approx(zero)
    assert parsed_one == pytest.approx(one)


def test_negative_fall_parses():
    zero = flat(-2.5e-5)
    parsed_zero, _ = read_window.parse_log(log_text(zero, ramp(0.5)))
    assert parsed_zero[0] == -2.5e-5


def test_missing_step_is_named():
    lines = log_text(ramp(0.1), ramp(0.5)).splitlines()
    lines = [line for line in lines if not line.startswith("rbl_fall_one_150ps")]
    with pytest.raises(WindowError, match="rbl_fall_one_150ps"):
        read_window.parse_log("\n".join(lines))


@pytest.mark.parametrize("garbled", [
    "rbl_fall_zero_100ps = nan",
    "rbl_fall_one_150ps = 1.2.3",
    "rbl_fall_zero_x = 1",
    "rbl_fall_one_200ps = inf",
    "rbl_fall_one_250ps = 1_000",
])
def test_garbled_line_fails(garbled):
    text = log_text(ramp(0.1), ramp(0.5))
    name = garbled.split(" = ")[0]
    lines = [line for line in text.splitlines() if not line.startswith(name + " ")] + [garbled]
    with pytest.raises(WindowError):
        read_window.parse_log("\n".join(lines))


def test_duplicated_step_fails():
    text = log_text(ramp(0.1), ramp(0.5)) + "rbl_fall_zero_300ps = 3.000000e-02\n"
    with pytest.raises(WindowError, match="rbl_fall_zero_300ps is given twice"):
        read_window.parse_log(text)


def test_step_off_the_grid_fails():
    text = log_text(ramp(0.1), ramp(0.5)) + "rbl_fall_one_5050ps = 1.0\n"
    with pytest.raises(WindowError, match="rbl_fall_one_5050ps"):
        read_window.parse_log(text)


@pytest.mark.parametrize("text", ["", CHATTER])
def test_log_without_falls_fails(text):
    with pytest.raises(WindowError, match="no rbl_fall_ lines"):
        read_window.parse_log(text)


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def test_all_twenty_points_read(tmp_path):
    table = read_window.read_runs(write_runs(tmp_path, read_window.POINTS))
    assert list(table) == list(read_window.POINTS)
    assert table[read_window.POINTS[3]][1] == pytest.approx(point_curves(3)[1], abs=1e-6)


def test_missing_point_is_named(tmp_path):
    missing = Point("sf", 85, 1.08)
    write_runs(tmp_path, [point for point in read_window.POINTS if point != missing])
    with pytest.raises(WindowError, match="no run of sf 85 C 1.08 V"):
        read_window.read_runs(tmp_path)


def test_missing_log_fails(tmp_path):
    write_runs(tmp_path, read_window.POINTS)
    (tmp_path / "ff_temp_-40.0_vdd_1.32" / "run.log").unlink()
    with pytest.raises(WindowError, match="ff_temp_-40.0_vdd_1.32/run.log"):
        read_window.read_runs(tmp_path)


def test_unknown_point_folder_fails(tmp_path):
    write_runs(tmp_path, read_window.POINTS)
    (tmp_path / "tt_temp_27.0_vdd_1.2").mkdir()
    with pytest.raises(WindowError, match="tt_temp_27.0_vdd_1.2 is not one of the 20 points"):
        read_window.read_runs(tmp_path)


def test_bad_log_names_its_file(tmp_path):
    write_runs(tmp_path, read_window.POINTS)
    log = tmp_path / "ss_temp_85.0_vdd_1.08" / "run.log"
    log.write_text(log.read_text() + "rbl_fall_zero_0ps = 0.0\n")
    with pytest.raises(WindowError, match="ss_temp_85.0_vdd_1.08/run.log: rbl_fall_zero_0ps is given twice"):
        read_window.read_runs(tmp_path)


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("one_rate, times, zero_falls", [
    (0.5,  (400.0, 600.0, 800.0),   (40.0, 60.0, 80.0)),
    (0.48, (416.667, 625.0, 833.333), (41.667, 62.5, 83.333)),
])
def test_crossings_by_hand(one_rate, times, zero_falls):
    found = read_window.crossings({FIRST: (ramp(0.1), ramp(one_rate))})
    assert [crossing.level for crossing in found] == list(read_window.LEVELS)
    for crossing, time, zero_fall in zip(found, times, zero_falls):
        assert crossing.point == FIRST
        assert crossing.time_ps == pytest.approx(time, abs=0.1)
        assert crossing.zero_mv == pytest.approx(zero_fall, abs=0.01)


def test_crossing_between_uneven_steps():
    # The '1' jumps from 0.25 V to 0.35 V between 1000 and 1050 ps.
    corners = [0, 1000, 1050, 5000]
    one  = np.interp(read_window.TIMES_PS, corners, [0, 0.25, 0.35, 0.6])
    zero = np.interp(read_window.TIMES_PS, corners, [0, 0.02, 0.04, 0.05])
    [_, at_03, _] = read_window.crossings({FIRST: (zero, one)})
    assert at_03.time_ps == pytest.approx(1025.0, abs=0.1)
    assert at_03.zero_mv == pytest.approx(30.0, abs=0.01)


def test_one_that_never_reaches_a_level_fails():
    table = {FIRST: (ramp(0.1), ramp(0.5)), SECOND: (ramp(0.1), ramp(0.5, cap=0.35))}
    with pytest.raises(WindowError, match="fs -40 C 1.08 V never reaches 0.4 V"):
        read_window.crossings(table)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_main_writes_table_and_csv(tmp_path, capsys):
    runs = write_runs(tmp_path / "runs", read_window.POINTS)
    table, csv = tmp_path / "read_window.inc", tmp_path / "falls.csv"
    assert read_window.main(["--runs", str(runs), "--table", str(table), "--csv", str(csv)]) == 0

    out = capsys.readouterr().out
    assert out.startswith(f"read window of 20 points from {runs}\n")
    assert "\nwidest window = " in out
    assert "\nfixed window: " in out
    for level in read_window.LEVELS:
        assert f"\nworst point at a '1' fall of {level} V: " in out

    text = table.read_text()
    assert text.startswith(f".. Generated by studies/read_window.py from {runs}; do not edit.\n")
    assert text.count(".. list-table::") == 2
    assert text.count(":header-rows: 1") == 2
    assert read_window.CROSSING_TITLE in text
    assert read_window.ENVELOPE_TITLE in text
    assert text.count("   * - ") == 1 + 20 + 1 + 21

    lines = csv.read_text().splitlines()
    assert lines[0] == f"# generated by studies/read_window.py from {runs}"
    assert lines[1].startswith("time_ps,tt_m40_1v08_zero_v,tt_m40_1v08_one_v,tt_m40_1v32_zero_v,")
    assert lines[1].endswith(",fs_85_1v32_zero_v,fs_85_1v32_one_v")
    assert len(lines) == 2 + 101
    assert lines[3].startswith("50,0.0010,0.0150,")
    assert sorted(path.name for path in tmp_path.iterdir()) == ["falls.csv", "read_window.inc", "runs"]


@pytest.mark.parametrize("damage", ["missing_log", "one_too_short"])
def test_main_on_a_bad_folder_writes_nothing(tmp_path, capsys, damage):
    runs = write_runs(tmp_path / "runs", read_window.POINTS)
    run = runs / read_window.POINTS[5].folder
    if damage == "missing_log":
        (run / "run.log").unlink()
    else:
        (run / "run.log").write_text(log_text(ramp(0.02), ramp(0.3, cap=0.35)))
    table, csv = tmp_path / "read_window.inc", tmp_path / "falls.csv"
    table.write_text("old table\n")
    csv.write_text("old csv\n")

    assert read_window.main(["--runs", str(runs), "--table", str(table), "--csv", str(csv)]) == 2
    err = capsys.readouterr().err
    assert err.startswith("read_window: ")
    assert err.count("\n") == 1
    assert table.read_text() == "old table\n"
    assert csv.read_text() == "old csv\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["falls.csv", "read_window.inc", "runs"]


def test_main_stops_when_signoff_fails(tmp_path, capsys, monkeypatch):
    ran = []

    def failing(command, cwd):
        ran.append((command, cwd))
        return type("Done", (), {"returncode": 1})()

    monkeypatch.setattr(read_window.subprocess, "run", failing)
    csv = tmp_path / "falls.csv"
    assert read_window.main(["--csv", str(csv)]) == 2
    assert ran == [(read_window.SIGNOFF, read_window.ROOT)]
    assert capsys.readouterr().err == "read_window: signoff sim exited with status 1\n"
    assert not csv.exists()

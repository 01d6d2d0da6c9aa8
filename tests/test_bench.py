# Deck benchmark

import pytest

from iface_audit import bench
from iface_audit.bench import FULL, QUARTER, BenchError, Run

TIME_REPORT = """\tCommand being timed: "klayout -b -r ihp-sg13g2.drc"
\tUser time (seconds): 101.20
\tElapsed (wall clock) time (h:mm:ss or m:ss): {wall}
\tMaximum resident set size (kbytes): 891740
\tExit status: 0
"""


@pytest.mark.parametrize("wall, seconds", [("1:42.90", 102.90), ("0:08.50", 8.50), ("1:02:03", 3723.0)])
def test_wall_time_and_peak_memory_are_read(wall, seconds):
    run = bench.parse_time(TIME_REPORT.format(wall=wall))
    assert run.seconds == pytest.approx(seconds)
    assert run.megabytes == pytest.approx(891740 / 1024)


@pytest.mark.parametrize("text", ["", TIME_REPORT.replace("Maximum resident", "Minimum resident").format(wall="1:00"),
                                  TIME_REPORT.format(wall="soon")])
def test_garbled_time_report_fails(text):
    with pytest.raises(BenchError):
        bench.parse_time(text)


@pytest.mark.parametrize("values, middle", [([3.0, 1.0, 2.0], 2.0), ([2.0, 1.0, 3.0], 2.0), ([4.0, 1.0], 2.5),
                                            ([1.0, 4.0], 2.5)])
def test_median_in_either_order(values, middle):
    assert bench.median(values) == middle


def test_median_of_no_runs_fails():
    with pytest.raises(BenchError):
        bench.median([])


def results(deck_full, kit_full, deck_quarter):
    return {FULL: ([deck_full, kit_full], [500.0, 900.0]), QUARTER: ([deck_quarter, 30.0], [200.0, 400.0])}


def test_figures_just_within_their_limits_are_met():
    lines = bench.table(results(7.0, 100.0, 7.0 / 4.5))
    assert lines[-2].endswith(": met") and lines[-1].endswith(": met")


def test_figures_just_past_their_limits_are_not_met():
    lines = bench.table(results(7.01, 100.0, 7.01 / 4.51))
    print("\n".join(lines))
    assert lines[-2].endswith("at most 0.07: not met")
    assert lines[-1].endswith("at most 4.5: not met")


def test_missing_layout_cannot_be_measured(tmp_path):
    assert bench.main([str(tmp_path), "--runs", "1"]) == 2


def test_a_command_that_fails_cannot_be_measured(tmp_path):
    with pytest.raises(BenchError):
        bench.timed(["false"], tmp_path / "false.log", allowed=(0,))

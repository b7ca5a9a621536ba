import pathlib

import pytest

from benches.flow import read
from kavnotch.flow_reports import count_violations, metric, route_violations, worst_slacks
from kavnotch.measure import RecordError

CASES = pathlib.Path(__file__).parent / "cases"
CORNERS = ("slow", "fast")


def case(name):
    return (CASES / name).read_text()


# slack

def test_worst_setup_first_and_worst_hold_second():
    setup, hold = worst_slacks(case("flow_timing.txt"), CORNERS)
    assert setup == pytest.approx(13.579, abs=1e-9)
    assert hold == pytest.approx(0.0965, abs=1e-9)


def test_worst_setup_second_and_negative_slack_kept():
    text = case("flow_timing.txt")
    lines = text.splitlines()
    swapped = "\n".join([lines[1], lines[0], lines[2]])
    assert worst_slacks(swapped, CORNERS) == worst_slacks(text, CORNERS)

    setup, hold = worst_slacks(case("flow_timing_negative.txt"), CORNERS)
    assert setup == pytest.approx(-1.25, abs=1e-9)
    assert hold == pytest.approx(-0.041, abs=1e-9)


@pytest.mark.parametrize("name", [
    "flow_timing_truncated.txt",
    "flow_timing_garbled.txt",
    "flow_timing_one_corner.txt",
    "flow_timing_untimed.txt",
])
def test_bad_slack_report_fails(name):
    with pytest.raises(RecordError):
        worst_slacks(case(name), CORNERS)


def test_empty_slack_report_fails():
    with pytest.raises(RecordError):
        worst_slacks("", CORNERS)


def test_repeated_corner_fails():
    lines = case("flow_timing.txt").splitlines()
    with pytest.raises(RecordError):
        worst_slacks("\n".join([lines[0], lines[0], lines[1], "end"]), CORNERS)


# routing violations

def test_violations_counted_and_matched_to_metrics():
    assert count_violations(case("flow_drc_two.rpt")) == 2
    assert route_violations(case("flow_drc_two.rpt"), case("flow_route_two.json")) == 2
    assert route_violations("", case("flow_route_clean.json")) == 0


def test_report_and_metrics_that_disagree_fail():
    with pytest.raises(RecordError):
        route_violations(case("flow_drc_two.rpt"), case("flow_route_clean.json"))
    with pytest.raises(RecordError):
        route_violations("", case("flow_route_two.json"))


@pytest.mark.parametrize("name", ["flow_drc_truncated.rpt", "flow_drc_garbled.rpt"])
def test_bad_drc_report_fails(name):
    with pytest.raises(RecordError):
        count_violations(case(name))


@pytest.mark.parametrize("name", ["flow_route_missing.json", "flow_route_truncated.json"])
def test_bad_metrics_fail(name):
    with pytest.raises(RecordError):
        route_violations("", case(name))


def test_metric_must_be_a_number():
    with pytest.raises(RecordError):
        metric('{"finish__design__die__area": "N/A"}', "finish__design__die__area")
    assert metric('{"finish__design__die__area": 10272.8}',
                  "finish__design__die__area") == pytest.approx(10272.8)


def test_missing_report_file_fails(tmp_path):
    with pytest.raises(RecordError):
        read(tmp_path / "timing.txt")

"""Tests of the comparator trip-point search."""

import re

import pytest

from squall import statics
from squall.statics import (Bisection, OutputError, SearchError, check_bracket, decide, evaluate, ideal_threshold_mv,
                            parse_levels, search)

VDD = 1.8
COMMON_MODE = 1.10


class FakeSession:
    """Comparators with known trip points in mV, answering the commands that the search sends."""

    def __init__(self, trip_points, text_for=None):
        self.trip_points = trip_points
        self.text_for = text_for
        self.trials = 0

    def run(self, commands):
        self.trials += 1
        inputs = {}
        for command in commands:
            found = re.match(r"alter vin([pn])(\d+) dc = (\S+)", command)
            if found:
                inputs.setdefault(int(found[2]), {})[found[1]] = float(found[3])
        assert any(command.startswith("tran ") for command in commands)
        lines = []
        for channel, sides in sorted(inputs.items()):
            assert (sides["p"] + sides["n"]) / 2 == pytest.approx(COMMON_MODE)
            difference_mv = (sides["p"] - sides["n"]) * 1000
            level = VDD if difference_mv > self.trip_points[channel] else 0.0
            lines.append(f"@level {channel} {level}")
        text = "\n".join(lines) + "\n"
        return self.text_for(text) if self.text_for else text


# bisection

@pytest.mark.parametrize("trip", [3.217, -12.5, 0.0, 39.9])
def test_bisection_finds_a_known_trip_point(trip):
    bisection = Bisection([-40.0], [40.0])
    while bisection.width() > statics.RESOLUTION_MV:
        bisection.record([middle > trip for middle in bisection.midpoints()])
    assert bisection.trip_points()[0] == pytest.approx(trip, abs=statics.RESOLUTION_MV)


def test_bisection_keeps_channels_apart():
    trips = [-7.0, 21.0]
    bisection = Bisection([-40.0, -40.0], [40.0, 40.0])
    while bisection.width() > statics.RESOLUTION_MV:
        bisection.record([middle > trip for middle, trip in zip(bisection.midpoints(), trips)])
    assert bisection.trip_points() == pytest.approx(trips, abs=statics.RESOLUTION_MV)


def test_bisection_refuses_an_upside_down_bracket():
    with pytest.raises(SearchError):
        Bisection([1.0], [-1.0])


def test_bisection_refuses_a_short_decision_list():
    with pytest.raises(SearchError):
        Bisection([0.0, 0.0], [1.0, 1.0]).record([True])


# the whole search on fake comparators

def test_search_finds_every_trip_point_with_its_sign():
    offsets = [4.2, -3.1, 0.0, 17.5, -25.0, 9.9, 1.3, -6.4, 0.7, 30.0, -0.3, 2.2, -11.0, 5.5, -38.0]
    trips = {k: ideal_threshold_mv(k) + offset for k, offset in zip(statics.CHANNELS, offsets)}
    found = search(FakeSession(trips), COMMON_MODE, VDD)
    assert found == pytest.approx([trips[k] for k in statics.CHANNELS], abs=statics.RESOLUTION_MV)
    assert found[7] - ideal_threshold_mv(8) == pytest.approx(-6.4, abs=statics.RESOLUTION_MV)


def test_search_fails_when_a_trip_point_is_out_of_reach():
    trips = {k: ideal_threshold_mv(k) for k in statics.CHANNELS}
    trips[5] += statics.SEARCH_SPAN_MV + 1
    with pytest.raises(SearchError, match="channel 5"):
        search(FakeSession(trips), COMMON_MODE, VDD)


@pytest.mark.parametrize("low, high", [([True, False], [True, True]), ([False, False], [True, False])])
def test_bracket_fails_at_either_end(low, high):
    with pytest.raises(SearchError):
        check_bracket(low, high, [1, 2])


def test_threshold_ladder_runs_from_minus_to_plus_seven_lsb():
    assert ideal_threshold_mv(1) == -350 and ideal_threshold_mv(8) == 0 and ideal_threshold_mv(15) == 350


# ngspice output

def test_levels_are_read_in_channel_order():
    assert parse_levels("@level 2 0.0\nnoise\n@level 1 1.79\n", [1, 2]) == [1.79, 0.0]


@pytest.mark.parametrize("text", [
    "@level 1 1.8\n",
    "@level 1 1.8\n@level 2 \n",
    "@level 1 1.8\n@level 2 high\n",
    "@level 1 1.8\n@level 1 0.0\n@level 2 0.0\n",
    "",
    "@level 1 1.8\n@level 2 0.0\n meas tran level2 find v(q2) at=4.8n failed!\n",
])
def test_garbled_or_missing_output_raises(text):
    with pytest.raises(OutputError):
        parse_levels(text, [1, 2])


def test_decisions_follow_the_level():
    assert decide([1.79, 0.01], VDD) == [True, False]


@pytest.mark.parametrize("level", [0.9, 2.5, -0.5])
def test_no_logic_level_raises(level):
    with pytest.raises(OutputError):
        decide([level], VDD)


def test_ngspice_error_raises():
    session = FakeSession({1: 0.0}, text_for=lambda text: "Error: no such vector q1\n" + text)
    with pytest.raises(OutputError, match="ngspice"):
        evaluate(session, COMMON_MODE, [1.0], [1], VDD)

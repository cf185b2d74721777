"""Tests of the comparator trip-point search."""

import os
import re

import pytest

from squall import statics
from squall.statics import (Bisection, OutputError, SearchError, decide, evaluate, ideal_threshold_mv, parse_follower,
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
        # the first trial starts the transient, and each later one resumes it for one more cycle
        assert ("tran" in {command.split()[0] for command in commands}) == (self.trials == 1)
        assert ("resume" in commands) == (self.trials > 1)
        assert f"stop when time > {statics.CYCLE_NS * self.trials:g}n" in commands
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


@pytest.mark.parametrize("shift", [statics.SEARCH_SPAN_MV + 1, -statics.SEARCH_SPAN_MV - 1])
def test_search_fails_when_a_trip_point_is_out_of_reach(shift):
    trips = {k: ideal_threshold_mv(k) for k in statics.CHANNELS}
    trips[5] += shift
    with pytest.raises(SearchError, match="channel 5"):
        search(FakeSession(trips), COMMON_MODE, VDD)


def test_search_takes_seven_trials():
    session = FakeSession({k: ideal_threshold_mv(k) + 0.3 * k for k in statics.CHANNELS})
    search(session, COMMON_MODE, VDD)
    assert session.trials == 7


@pytest.mark.parametrize("decisions", [[True] * 7, [False] * 7])
def test_bisection_flags_a_bracket_that_kept_an_end(decisions):
    bisection = Bisection([-40.0, -40.0], [40.0, 40.0])
    for above in decisions:
        bisection.record([above, not above])
    assert bisection.unmoved() == [0, 1]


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


@pytest.mark.parametrize("share", [1 / 3, 2 / 3, 0.31, 0.69, 1.11, -0.11, float("nan")])
def test_a_level_between_the_logic_bands_is_no_decision(share):
    print(f"deciding a q level at {share:.3f} of vdd")
    with pytest.raises(OutputError, match="no logic level"):
        decide([VDD, share * VDD, 0.0], VDD)


@pytest.mark.parametrize("share, decision", [(0.29, False), (0.05, False), (-0.09, False), (0.71, True), (0.95, True),
                                             (1.09, True)])
def test_a_level_inside_a_logic_band_is_a_decision(share, decision):
    print(f"deciding a q level at {share:.2f} of vdd")
    assert decide([share * VDD, VDD, 0.0], VDD) == [decision, True, False]
    assert decide([0.0, share * VDD, VDD], VDD) == [False, decision, True]


@pytest.mark.parametrize("trial", [1, 2, 7])
def test_each_trial_reads_its_own_cycle_after_the_latch_edge(trial):
    commands = statics.trial_commands(COMMON_MODE, [1.0, -2.0], [3, 9], trial, 7)
    start = statics.CYCLE_NS * (trial - 1)
    reads = [float(found[1]) for found in (re.search(r"at=(\S+)n$", command) for command in commands) if found]
    assert len(reads) == 2
    assert all(start + statics.CLOCK_RISE_NS + 1.0 < read < start + statics.CYCLE_NS for read in reads)
    assert commands.index(f"stop when time > {start + statics.CYCLE_NS:g}n") < commands.index("resume" if trial > 1 else
                                                                                              next(c for c in commands if c.startswith("tran")))
    assert "alter vinp3 dc = 1.100500000" in commands and "alter vinn9 dc = 1.101000000" in commands


def test_ngspice_error_raises():
    session = FakeSession({1: 0.0}, text_for=lambda text: "Error: no such vector q1\n" + text)
    with pytest.raises(OutputError, match="ngspice"):
        evaluate(session, COMMON_MODE, [1.0], [1], VDD)


# follower level

def test_follower_deck_holds_the_switches_on_and_loads_the_outputs_with_17_preamps():
    text = statics.follower_deck("h.spice", "n.spice")
    assert re.search(r"^xtha inp inn outp outn trk trk_b vbp vdd vss tha$", text, re.M)
    assert re.search(r"^vtrk trk_source 0 \{vdd\}$", text, re.M) and re.search(r"^vtrk_b trk_b_source 0 0$", text, re.M)
    assert re.search(r"^rinp inp_source inp 50$", text, re.M) and re.search(rf"^vinn inn_source 0 dc {statics.INPUT_COMMON_MODE}$", text, re.M)
    preamps = re.findall(r"^xpre(\d+) outp outn t(\d+) t(\d+) .* preamp$", text, re.M)
    assert [(int(k), int(a), int(b)) for k, a, b in preamps] == [(k, k, 16 - k) for k in range(17)]


@pytest.mark.parametrize("text, level", [("@follower 0.901 0.899\n", 0.9), ("noise\n@follower 1.08 1.07\n", 1.075)])
def test_follower_level_is_the_mean_of_the_outputs(text, level):
    assert parse_follower(text, VDD) == pytest.approx(level)


@pytest.mark.parametrize("text", [
    "",
    "@follower 0.9\n",
    "@follower 0.9 high\n",
    "@follower 0.9 0.9\n@follower 0.9 0.9\n",
    "Error: no such vector outp\n@follower 0.9 0.9\n",
    "op simulation(s) aborted\n@follower 0.9 0.9\n",
])
def test_follower_level_refuses_garbled_or_failed_output(text):
    with pytest.raises(OutputError):
        parse_follower(text, VDD)


@pytest.mark.parametrize("outp, outn", [(0.55, 0.55), (1.65, 1.65), (0.90, 0.86), (0.86, 0.90)])
def test_follower_level_refuses_a_state_outside_the_window(outp, outn):
    with pytest.raises(SearchError):
        parse_follower(f"@follower {outp} {outn}\n", VDD)


# the whole command against a stand-in ngspice

STAND_IN = r'''#!/usr/bin/env python3
import os, re, sys

level = float(os.environ["STAND_IN_FOLLOWER"])
offsets = [float(value) for value in os.environ["STAND_IN_OFFSETS"].split(",")]
if sys.argv[1] == "-b":
    deck = open(sys.argv[2]).read()
    assert "xtha inp inn outp outn trk trk_b vbp vdd vss tha" in deck
    print("Note: stand-in operating point")
    print(f"@follower {level + 0.002} {level - 0.002}")
    sys.exit(int(os.environ.get("STAND_IN_FOLLOWER_EXIT", "0")))

inputs = {}
for line in sys.stdin:
    line = line.strip()
    found = re.match(r"alter vin([pn])(\d+) dc = (\S+)", line)
    if found:
        inputs.setdefault(int(found[2]), {})[found[1]] = float(found[3])
    found = re.match(r'echo "@level (\d+) \$&level\d+"', line)
    if found:
        k = int(found[1])
        common_mode = (inputs[k]["p"] + inputs[k]["n"]) / 2
        if abs(common_mode - level) > 1e-6:
            print(f"Error: channel {k} driven at {common_mode} V")
        difference_mv = 1000 * (inputs[k]["p"] - inputs[k]["n"])
        print(f"@level {k} {1.8 if difference_mv > 50 * (k - 8) + offsets[k - 1] else 0.0}")
    found = re.match(r'echo "@tap (\d+) \$&tap\d+"', line)
    if found:
        k = int(found[1])
        taps = os.environ.get("STAND_IN_TAPS")
        print(f"@tap {k} {float(taps.split(',')[k]) if taps else 0.73 + 0.025 * k}")
    found = re.match(r'echo "(@end \d+)"', line)
    if found:
        print(found[1], flush=True)
    if line == "quit":
        break
sys.exit(int(os.environ.get("STAND_IN_EXIT", "0")))
'''


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """A stand-in ngspice on PATH, whose comparators trip at known offsets, and the settings that signoff gives."""
    program = tmp_path / "bin" / "ngspice"
    program.parent.mkdir()
    program.write_text(STAND_IN)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{program.parent}{os.pathsep}{os.environ['PATH']}")
    run = tmp_path / "run"
    run.mkdir()
    for name, value in {"CORNER": "typical", "PROCESS": "tt", "VDD": "1.8", "TEMP": "27", "SEED": "1",
                        "HEADER": run / "header.spice", "NETLIST": run / "cells.spice", "DIR": run}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.setenv("STAND_IN_FOLLOWER", "0.8734")
    return monkeypatch


def printed_figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


@pytest.mark.parametrize("offset_8", [3.3, -4.4])
def test_main_reports_channel_8_with_the_sign_of_its_trip_point(stand_in, capsys, offset_8):
    offsets = [0.5 * k - 4.0 for k in statics.CHANNELS]
    offsets[7] = offset_8
    stand_in.setenv("STAND_IN_OFFSETS", ",".join(map(str, offsets)))
    assert statics.main() == 0
    figures = printed_figures(capsys.readouterr().out)
    # a trip point above the ideal threshold is a positive offset
    assert figures["offset_mv"] == pytest.approx(offset_8, abs=statics.RESOLUTION_MV / 2)
    assert figures["offset_mv_8"] == figures["offset_mv"]
    for k in statics.CHANNELS:
        assert figures[f"offset_mv_{k}"] == pytest.approx(offsets[k - 1], abs=statics.RESOLUTION_MV / 2)
    assert figures["follower_common_mode_v"] == pytest.approx(0.8734)


def test_main_feeds_the_trip_points_to_the_model(stand_in, capsys):
    # threshold 5 sits 15 mV (0.3 LSB) high, so codes 4 and 5 differ by 0.3 LSB either way
    offsets = ["0.3125"] * 15
    offsets[4] = "15.3125"
    stand_in.setenv("STAND_IN_OFFSETS", ",".join(offsets))
    assert statics.main() == 0
    figures = printed_figures(capsys.readouterr().out)
    print(f"dnl {figures['dnl_lsb']} inl {figures['inl_lsb']}")
    assert figures["dnl_lsb"] == pytest.approx(0.3, abs=0.02)
    assert figures["inl_lsb"] == pytest.approx(0.3, abs=0.02)


def test_main_refers_each_offset_to_its_own_taps(stand_in, capsys):
    # tap 5 is 4 mV high, so comparator 5 trips 4 mV below its taps while its threshold stays ideal
    taps = [0.73 + 0.025 * k for k in range(17)]
    taps[5] += 0.004
    stand_in.setenv("STAND_IN_TAPS", ",".join(map(str, taps)))
    stand_in.setenv("STAND_IN_OFFSETS", ",".join(["0.3125"] * 15))
    assert statics.main() == 0
    figures = printed_figures(capsys.readouterr().out)
    assert figures["offset_mv_5"] == pytest.approx(-4.0, abs=statics.RESOLUTION_MV)
    assert figures["offset_mv_4"] == pytest.approx(0.0, abs=statics.RESOLUTION_MV)
    assert figures["tap_v_5"] == pytest.approx(taps[5])
    assert figures["dnl_lsb"] == pytest.approx(0.0, abs=0.02)


def test_main_fails_on_a_missing_tap(stand_in, capsys):
    stand_in.setenv("STAND_IN_OFFSETS", ",".join(["1.0"] * 15))
    stand_in.setenv("STAND_IN_TAPS", ",".join(["0.9"] * 16 + ["garbled"]))
    assert statics.main() == 1
    assert "dnl_lsb" not in capsys.readouterr().out


def test_main_drives_the_channels_at_the_follower_level(stand_in, capsys):
    # the stand-in prints an error for any channel off the level that its follower run gave
    stand_in.setenv("STAND_IN_OFFSETS", ",".join(["1.0"] * 15))
    stand_in.setenv("STAND_IN_FOLLOWER", "1.0412")
    assert statics.main() == 0
    assert printed_figures(capsys.readouterr().out)["follower_common_mode_v"] == pytest.approx(1.0412)


@pytest.mark.parametrize("variable, value", [("STAND_IN_EXIT", "1"), ("STAND_IN_FOLLOWER_EXIT", "1"),
                                             ("STAND_IN_FOLLOWER", "0.45")])
def test_main_fails_when_a_simulation_fails(stand_in, capsys, variable, value):
    stand_in.setenv("STAND_IN_OFFSETS", ",".join(["1.0"] * 15))
    stand_in.setenv(variable, value)
    assert statics.main() == 1
    captured = capsys.readouterr()
    assert "statics:" in captured.err
    assert "offset_mv" not in captured.out


def test_main_fails_when_a_channel_has_no_trip_point_in_the_span(stand_in, capsys):
    offsets = ["1.0"] * 15
    offsets[2] = "45"
    stand_in.setenv("STAND_IN_OFFSETS", ",".join(offsets))
    assert statics.main() == 1
    assert "channel 3" in capsys.readouterr().err


def test_main_fails_outside_signoff(stand_in, capsys):
    stand_in.delenv("SIGNOFF_HEADER")
    assert statics.main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


@pytest.mark.parametrize("line", ["Internal Error: incomplete CKTunsetup()", "vin: no such vector", "tran simulation(s) aborted",
                                  "Error: unable to open file", "  Error on line 3", "doAnalyses: TRAN:  Timestep too small"])
def test_find_errors_catches_the_messages_that_void_a_run(line):
    print(f"checking {line!r}")
    assert statics.find_errors(f"Circuit: test\n{line}\nNote: done\n") == [line]


def test_find_errors_passes_a_clean_log():
    assert statics.find_errors("Circuit: test\nNote: Starting dynamic gmin stepping\nNo. of Data Rows : 12\n") == []

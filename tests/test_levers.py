"""One-lever edits of the tha runs"""

import re
from pathlib import Path

import numpy as np
import pytest

from squall import levers

ROOT = Path(__file__).resolve().parents[1]


def test_every_lever_applies_to_the_cells_and_deck():
    for name, edits in levers.LEVERS.items():
        for path, edit in edits:
            text = (ROOT / path).read_text()
            assert edit(text).count("\n") == text.count("\n"), name


def test_resistor_at_the_low_corner_matches_its_resistance():
    text = "Xr a b vss sky130_fd_pr__res_high_po w=1.41 l=48.5 $ load\n"
    edited = levers.resistors_low(["Xr"])(text)
    length = levers.value(edited, "Xr", "l")
    assert levers.resistance(1.41, length, "high") == pytest.approx(levers.resistance(1.41, 48.5, "low"), rel=1e-3)
    assert length < 48.5


def test_capacitor_at_the_low_corner_keeps_the_low_corner_area():
    text = "Xc a vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=4\n"
    edited = levers.capacitors_low(["Xc"])(text)
    side = levers.value(edited, "Xc", "w")
    high = levers.MIM_FF_PER_UM2["high"] * (side + levers.MIM_OFFSET_UM["high"]) ** 2
    low = levers.MIM_FF_PER_UM2["low"] * (6 + levers.MIM_OFFSET_UM["low"]) ** 2
    assert high == pytest.approx(low, rel=2e-3)


def test_scaling_doubles_units_or_area():
    text = ("Xc a vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=4\n"
            "Xn a b sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9\n"
            "Xm d g s b sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58\n")
    edited = levers.scaled(["Xc", "Xn", "Xm"], 2)(text)
    assert levers.value(edited, "Xc", "m") == 8 and levers.value(edited, "Xc", "w") == 6
    assert levers.value(edited, "Xn", "w") ** 2 == pytest.approx(2 * 5.9 ** 2, rel=1e-3)
    assert levers.value(edited, "Xm", "w") == 16 and levers.value(edited, "Xm", "l") == 0.5
    assert levers.value(edited, "Xm", "pd") == pytest.approx(33.16)


def test_probe_needs_the_deck_it_knows():
    with pytest.raises(levers.LeverError):
        levers.probe("Track-and-hold\n.end\n")
    probed = levers.probe((ROOT / "benches/tha.sp").read_text())
    assert "vprobep outp loadp 0" in probed and "wrdata probe.txt" in probed


def test_missing_device_is_refused():
    with pytest.raises(levers.LeverError):
        levers.resistors_low(["Xnone"])("Xr a b vss sky130_fd_pr__res_high_po w=1 l=2\n")


def test_removed_device_becomes_a_comment():
    text = "Xnp holdp outn sky130_fd_pr__cap_mim_m3_1 w=7.915 l=7.915\nXnn holdn outp sky130_fd_pr__cap_mim_m3_1 w=7.915 l=7.915\n"
    edited = levers.removed(["Xnp", "Xnn"])(text)
    assert edited.splitlines() == ["* " + line for line in text.splitlines()]
    with pytest.raises(levers.LeverError):
        levers.removed(["Xnp"])(edited)


def test_element_value_replaces_only_the_value():
    text = "rsrcp sigp inp 50\ncwire_outp outp vss 40f $ estimated wire\n"
    edited = levers.element_value(["rsrcp"], "5")(text)
    assert edited.splitlines()[0] == "rsrcp sigp inp 5"
    edited = levers.element_value(["cwire_outp"], "440f")(text)
    assert edited.splitlines()[1] == "cwire_outp outp vss 440f $ estimated wire"
    with pytest.raises(levers.LeverError):
        levers.element_value(["rsrcp"], "5")("rsrcp sigp inp {rsource}\n")
    with pytest.raises(levers.LeverError):
        levers.element_value(["rsrcn"], "5")(text)


def test_trk_boost_feeds_the_driver_from_a_raised_supply():
    text = (ROOT / "cells/clkgen.sp").read_text()
    edited = levers.trk_boost(0.3)(text)
    assert "vtrk_boost vdd_trk vdd 0.3\n" in edited
    assert levers.device_line(edited, "xtrk_drv_p").group(0).startswith("xtrk_drv_p trk trk_nand vdd_trk vdd_trk ")
    assert levers.device_line(edited, "xtrk_drv_n").group(0) == levers.device_line(text, "xtrk_drv_n").group(0)
    with pytest.raises(levers.LeverError):
        levers.trk_boost(0.3)(edited)
    with pytest.raises(levers.LeverError):
        levers.trk_boost(0.3)(text.replace("xtrk_drv_p trk trk_nand vdd vdd", "xtrk_drv_p trk trk_nand vdd vss"))


def test_trk_driver_resizes_the_pull_down():
    text = (ROOT / "cells/clkgen.sp").read_text()
    edited = levers.trk_driver(20)(text)
    assert levers.value(edited, "xtrk_drv_n", "w") == 20 and levers.value(edited, "xtrk_drv_p", "w") == 12
    assert levers.value(edited, "xtrk_drv_n", "ad") == pytest.approx(5.8)
    with pytest.raises(levers.LeverError):
        levers.trk_driver(20)("* no driver here\n")


FIGURES = {"first_sample_ns": 12.5, "period_ns": 5.0, "samples": 64, "tone_hz": 809.375e6}


def tone_waves(step_ps=5):
    time = np.arange(0, 340e-9, step_ps * 1e-12)
    phase = 2 * np.pi * FIGURES["tone_hz"] * time
    return time, np.sin(phase), np.sin(3 * phase)


def test_third_terms_measure_and_add_up():
    time, fundamental, third = tone_waves()
    source = 0.4 * fundamental
    drop = 0.004 * third
    hold = source - drop
    own, source_term, drop_term = levers.third_terms(time, [hold, source, drop], FIGURES, 0.05)
    assert 20 * np.log10(abs(own)) == pytest.approx(-40, abs=0.1)
    assert abs(source_term) < 1e-4
    assert own == pytest.approx(source_term - drop_term, abs=1e-6)
    assert "180 deg" in levers.describe_term(drop_term, own)
    with pytest.raises(levers.MeasurementError):
        levers.third_terms(time, [0 * hold, drop], FIGURES, 0.05)
    with pytest.raises(levers.MeasurementError):
        levers.third_terms(time[:1000], [hold[:1000], drop[:1000]], FIGURES, 0.05)


def trk_wave(time, fall_ps=60, high=1.71):
    first, period = FIGURES["first_sample_ns"] * 1e-9, FIGURES["period_ns"] * 1e-9
    phase = np.mod(time - first, period)
    edge = fall_ps * 1e-12
    points = [0, edge / 2, 3.7e-9 - edge / 2, 3.7e-9 + edge / 2, period - edge / 2, period]
    return np.interp(phase, points, [high / 2, 0, 0, high, high, high / 2])


def test_fall_time_reads_90_to_10_percent():
    time = np.arange(0, 40e-9, 2e-12)
    assert levers.fall_time_ps(time, trk_wave(time, 60), FIGURES) == pytest.approx(48, abs=1)
    assert levers.fall_time_ps(time, trk_wave(time, 120), FIGURES) == pytest.approx(96, abs=1)
    with pytest.raises(levers.MeasurementError):
        levers.fall_time_ps(time, np.full(time.size, 1.71), FIGURES)
    with pytest.raises(levers.MeasurementError):
        levers.fall_time_ps(time, trk_wave(time), {})


def write_run(folder, probes=levers.PROBES):
    """A run folder of the tha bench with known tones: the pins carry -40 dBc of HD3, the hold nodes -36.5 dBc."""
    run = folder / "out/spec/tha/slow"
    run.mkdir(parents=True)
    (run / "run.log").write_text("".join(f"{name} = {number}\n" for name, number in FIGURES.items()))
    time, fundamental, third = tone_waves()
    quadrature = np.cos(2 * np.pi * FIGURES["tone_hz"] * time)
    # 0.4 mA of capacitive current with -20 dBc of HD3 through the 50 ohm source and a 25 ohm switch
    pins = 0.2 * fundamental - 0.002 * third
    source = pins + 0.02 * quadrature + 0.002 * third
    hold = pins - 0.01 * quadrature - 0.001 * third
    output = 0.15 * np.sin(2 * np.pi * FIGURES["tone_hz"] * time - 1.0)
    waves = {"i(vprobep)": 0.8e-12 * np.gradient(output, time), "v(xdut.holdp)": 0.43 + hold,
             "v(xdut.holdn)": 0.43 - hold, "v(trk)": trk_wave(time), "v(inp)": 0.43 + pins, "v(inn)": 0.43 - pins,
             "v(sigp)": 0.43 + source, "v(sign)": 0.43 - source}
    columns = np.column_stack([time] + [waves[name] for name in probes])
    np.savetxt(run / "probe.txt", columns, header=" ".join(["time", *probes]), comments="")
    held = np.column_stack([time, 1.1 + output, 1.1 - output])
    np.savetxt(run / "held.txt", held, header="time v(outp) v(outn)", comments="")
    (folder / "benches").mkdir()
    (folder / "benches/tha.sp").write_text("rsrcp sigp inp 50\nrsrcn sign inn 50\n")
    return folder


def test_report_reads_the_pins_and_hold_nodes(tmp_path):
    text = levers.report("none", write_run(tmp_path), "slow")
    print(text)
    sample = next(line for line in text.splitlines() if line.startswith("  read +0.00 ns"))
    pins, hold = [float(level) for level in re.findall(r"HD3 +(-?[0-9.]+) dBc", sample)]
    assert pins == pytest.approx(-40, abs=0.1) and hold == pytest.approx(-36.5, abs=0.1)
    assert re.search(r"input pins +400\.0 mV", sample)
    terms = next(line for line in text.splitlines() if line.startswith("  hold nodes' HD3 at +0.00 ns"))
    assert re.search(r"less source - pins +-40\.0 dBc at +180 deg", terms)
    assert re.search(r"less pins - hold +-46\.0 dBc at +180 deg", terms)
    assert "trk falls from 90 to 10 % in 48 ps" in text
    assert "Ron 25.0, 25.0 and 25.0 ohm at 0.23, 0.43 and 0.63 V" in text
    current = next(line for line in text.splitlines() if line.startswith("  pins - hold at -0.10 ns"))
    assert "the current's own HD3 -20.0 dBc" in current
    assert re.search(r"r0 times the current +-46\.0 dBc at +180 deg", current)
    assert "comparator array seen from outp while tracking: 800 fF" in text


def test_report_refuses_a_probe_file_without_the_pins(tmp_path):
    probes = [name for name in levers.PROBES if name != "v(inp)"]
    with pytest.raises(levers.MeasurementError):
        levers.report("none", write_run(tmp_path, probes), "slow")


def test_probe_writes_the_pins_and_sources():
    probed = levers.probe((ROOT / "benches/tha.sp").read_text())
    saved = next(line for line in probed.splitlines() if line.startswith(".save i(vprobep)"))
    assert all(name in saved for name in ("v(inp)", "v(inn)", "v(sigp)", "v(sign)"))


def test_group_label_and_rewiring_refuse_what_they_do_not_find():
    text = "* sample onto the hold nodes\nXswp holdp trk inp vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 $ switch\n"
    edited = levers.group_label(text, "sample onto the hold nodes", "Bgate gate vss V = 1")
    assert edited.splitlines()[0] == "Bgate gate vss V = 1"
    with pytest.raises(levers.LeverError):
        levers.group_label(edited, "sample onto the hold nodes", "Bgate gate vss V = 1")
    edited = levers.rewired(text, "Xswp", ["holdp", "trk"], ["holdp", "gate"])
    assert edited.splitlines()[1] == "Xswp holdp gate inp vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 $ switch"
    with pytest.raises(levers.LeverError):
        levers.rewired(text, "Xswp", ["holdp", "trk_b"], ["holdp", "gate"])


def test_switch_gate_follows_its_own_half_of_the_input():
    text = (ROOT / "cells/tha.sp").read_text()
    edited = levers.switch_gate_on_input(text)
    assert "Bbootgatep bootgatep vss V = v(trk) + 0.5*(v(inp) - v(inn))*v(trk)/v(vdd)" in edited
    assert "Bbootgaten bootgaten vss V = v(trk) + 0.5*(v(inn) - v(inp))*v(trk)/v(vdd)" in edited
    assert levers.device_line(edited, "Xswn").group(0).startswith("Xswn holdn bootgaten inn vss sky130_fd_pr__nfet_01v8 w=40 ")
    assert levers.device_line(edited, "Xdmp").group(0) == levers.device_line(text, "Xdmp").group(0)
    with pytest.raises(levers.LeverError):
        levers.switch_gate_on_input(edited)


def held_wave(time, early, late, step_ns=1.0):
    """A held record whose third harmonic is early until step_ns into each hold and late after it."""
    first, period = FIGURES["first_sample_ns"] * 1e-9, FIGURES["period_ns"] * 1e-9
    instant = first + np.floor((time - first) / period) * period
    phase = 2 * np.pi * FIGURES["tone_hz"] * instant
    third = np.where(time - instant < step_ns * 1e-9, early, late)
    return 0.4 * np.sin(phase) + third * np.sin(3 * phase)


def test_hold_change_is_read_against_the_early_tone():
    time = tone_waves()[0]
    early, change = levers.hold_change_terms(time, held_wave(time, 0.004, -0.002), FIGURES, 0.05, 2.3)
    assert 20 * np.log10(abs(early)) == pytest.approx(-40, abs=0.1)
    assert 20 * np.log10(abs(change)) == pytest.approx(-36.5, abs=0.1)
    assert "180 deg" in levers.describe_term(change, early)
    early, change = levers.hold_change_terms(time, held_wave(time, 0.004, 0.002), FIGURES, 0.05, 2.3)
    assert 20 * np.log10(abs(change)) == pytest.approx(-46, abs=0.1) and "180 deg" in levers.describe_term(change, early)
    early, change = levers.hold_change_terms(time, held_wave(time, 0.004, 0.006), FIGURES, 0.05, 2.3)
    assert " 0 deg" in levers.describe_term(change, early)
    with pytest.raises(levers.MeasurementError):
        levers.hold_change_terms(time, 0 * time, FIGURES, 0.05, 2.3)
    with pytest.raises(levers.MeasurementError):
        levers.hold_change_terms(time, held_wave(time, 0.004, 0.002), FIGURES, 0.05, 30)


def test_source_resistance_reads_both_sides():
    assert levers.source_resistance("rsrcp sigp inp 50\nrsrcn sign inn 50\n") == 50
    assert levers.source_resistance("rsrcp sigp inp 5\nrsrcn sign inn 5 $ cut\n") == 5
    for deck in ("rsrcp sigp inp 50\nrsrcn sign inn 5\n", "rsrcp sigp inp 50\nrsrcn sign inn {rs}\n",
                 "rsrcp sigp inp 50\n"):
        with pytest.raises(levers.LeverError):
            levers.source_resistance(deck)


def test_tracking_mask_keeps_the_settled_track():
    time = np.arange(0, 40e-9, 2e-12)
    mask = levers.tracking_mask(time, trk_wave(time), settle_ns=0.3, margin_ns=0.05)
    first = FIGURES["first_sample_ns"] * 1e-9
    # trk rises 3.7 ns after each sample and falls at the next, so 1.3 ns of track less 0.35 ns
    track = mask[(time > first) & (time < first + 5e-9)]
    assert track.sum() * 2e-12 == pytest.approx(0.95e-9, abs=10e-12)
    assert mask[np.searchsorted(time, first + 4.5e-9)] and not mask[np.searchsorted(time, first + 3.8e-9)]
    assert not mask[np.searchsorted(time, first + 1e-9)]
    with pytest.raises(levers.MeasurementError):
        levers.tracking_mask(time, np.full(time.size, 1.71))


def switch_probes(time, coefficients, ohms=50):
    """Probes of two switches with Ron = r0 + r1 x + r2 x^2 and a known current."""
    r0, r1, r2 = coefficients
    tone = 2 * np.pi * FIGURES["tone_hz"] * time
    probes = {"v(trk)": trk_wave(time)}
    for sign, side in ((1, "p"), (-1, "n")):
        level = sign * 0.2 * np.sin(tone)
        current = sign * 0.6e-3 * np.cos(tone)
        probes[f"v(in{side})"] = 0.43 + level
        probes[f"v(sig{side})"] = 0.43 + level + ohms * current
        probes[f"v(xdut.hold{side})"] = 0.43 + level - (r0 + r1 * level + r2 * level ** 2) * current
    return probes


def test_switch_fit_recovers_a_level_dependent_resistance():
    time = np.arange(0, 40e-9, 2e-12)
    (r0, r1, r2), middle, error = levers.switch_fit(time, switch_probes(time, (28, 70, 300)), 50)
    assert (r0, r1, r2) == pytest.approx((28, 70, 300), rel=1e-3)
    assert middle == pytest.approx(0.43, abs=0.01) and error < 1e-3
    (r0, r1, r2), _, _ = levers.switch_fit(time, switch_probes(time, (28, 70, 300), ohms=5), 5)
    assert (r0, r1, r2) == pytest.approx((28, 70, 300), rel=1e-3)
    probes = switch_probes(time, (28, 70, 300))
    probes["v(trk)"] = np.zeros(time.size)
    with pytest.raises(levers.MeasurementError):
        levers.switch_fit(time, probes, 50)

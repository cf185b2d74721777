"""Comparator trip-point search"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .model import ModelError, thresholds_from_taps, worst_linearity

CHANNELS = range(1, 16)
TAPS = range(0, 17)
LSB_MV = 50.0
SEARCH_SPAN_MV = 40.0
# seven halvings of the 80 mV span
RESOLUTION_MV = 0.625
INPUT_COMMON_MODE = 0.43
REFERENCE_LOW = 0.73
REFERENCE_HIGH = 1.13
SOURCE_OHMS = 50
REFERENCE_OHMS = 10
CYCLE_NS = 4.5
CLOCK_RISE_NS = 2.5
READ_AT_NS = 4.4
# The preamp outputs are shorted from where trk would rise to the cycle's end, 2.5 ns before the latch edge.
RESET_FALL_NS = 3.4
# both follower outputs must lie in this window above the input and below the supply, in V
FOLLOWER_HEADROOM = 0.2
FOLLOWER_IMBALANCE = 0.025
ENVIRONMENT = ("CORNER", "PROCESS", "VDD", "TEMP", "SEED", "HEADER", "NETLIST", "DIR")


class SearchError(RuntimeError):
    """A search that cannot give a trip point."""


class OutputError(RuntimeError):
    """ngspice output that cannot be read."""


def ideal_threshold_mv(channel):
    return (channel - 8) * LSB_MV


class Bisection:
    """One bracket a channel, all halved together."""

    def __init__(self, low, high):
        if len(low) != len(high) or any(a >= b for a, b in zip(low, high)):
            raise SearchError("every bracket needs its low end below its high end")
        self.start_low = list(low)
        self.start_high = list(high)
        self.low = list(low)
        self.high = list(high)

    def midpoints(self):
        return [(a + b) / 2 for a, b in zip(self.low, self.high)]

    def record(self, decisions):
        """Narrow each bracket by the decision at its midpoint: True means q was 1, so the trip point lies below."""
        if len(decisions) != len(self.low):
            raise SearchError(f"{len(decisions)} decisions for {len(self.low)} brackets")
        for index, (middle, above) in enumerate(zip(self.midpoints(), decisions)):
            if above:
                self.high[index] = middle
            else:
                self.low[index] = middle

    def width(self):
        return max(b - a for a, b in zip(self.low, self.high))

    def unmoved(self):
        """Indices of brackets that kept one of their starting ends, so every decision went one way."""
        return [index for index in range(len(self.low))
                if self.low[index] == self.start_low[index] or self.high[index] == self.start_high[index]]

    def trip_points(self):
        return self.midpoints()


def parse_marked(text, marker, keys):
    """Values of lines 'MARKER K VALUE', one for each key K, in the order of the keys."""
    failed = re.findall(r"(?im)^\s*meas\S*\s+tran\s+(\S+).*failed", text)
    if failed:
        raise OutputError(f"measure {', '.join(failed)} failed")
    values = {}
    for line in text.splitlines():
        if not line.startswith(marker + " "):
            continue
        words = line.split()
        if len(words) != 3:
            raise OutputError(f"garbled line: {line!r}")
        try:
            key, value = int(words[1]), float(words[2])
        except ValueError:
            raise OutputError(f"garbled line: {line!r}") from None
        if key in values:
            raise OutputError(f"{marker} {key} read twice")
        values[key] = value
    missing = [key for key in keys if key not in values]
    if missing:
        raise OutputError(f"no {marker} line for {', '.join(map(str, missing))}")
    return [values[key] for key in keys]


def parse_levels(text, channels):
    """The q level of each channel from lines '@level K VALUE'."""
    return parse_marked(text, "@level", channels)


def decide(levels, vdd):
    """A latch output as a decision, refusing levels that are no logic level."""
    decisions = []
    for level in levels:
        if not -0.1 * vdd < level < 1.1 * vdd or 0.3 * vdd < level < 0.7 * vdd:
            raise OutputError(f"q level {level:g} V is no logic level at vdd {vdd:g} V")
        decisions.append(level > vdd / 2)
    return decisions


# messages of ngspice that void a run without the word error at the start of the line
FAILURES = re.compile(r"aborted|Timestep too small|no such command|unable to open|undefined parameter|is not a valid|"
                      r"failed!|no such vector|internal error", re.I)


def find_errors(text):
    return [line for line in text.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.I) or FAILURES.search(line)]


def supply_and_ladder(header, netlist, title):
    lines = [title, f'.include "{header}"', f'.include "{netlist}"', ""]
    lines += ["* supplies and bias", "vdd vdd 0 {vdd}", "vss vss 0 0", "ibias vdd ibias 20u", "xbias ibias vbp vdd vss bias", ""]
    lines += ["* ladder", f"vrefn refn_source 0 {REFERENCE_LOW}", f"rrefn refn_source t0 {REFERENCE_OHMS}",
              f"vrefp refp_source 0 {REFERENCE_HIGH}", f"rrefp refp_source t16 {REFERENCE_OHMS}",
              "xladder t0 t16 " + " ".join(f"t{k}" for k in range(1, 16)) + " vss ladder", ""]
    # Plain Newton steps never reach the preamps' operating point, so go straight to gmin stepping.
    # KLU solves these matrices about a third faster than the default solver.
    lines += ["* solver settings", ".option noopiter klu", ""]
    return lines


def follower_deck(header, netlist):
    """The track-and-hold in track at the input common mode, loaded by the 17 preamps on the ladder."""
    lines = supply_and_ladder(header, netlist, "Follower common mode in track")
    lines += ["* hold the switches on", f"vtrk trk_source 0 {{vdd}}", f"rtrk trk_source trk {SOURCE_OHMS}",
              "vtrk_b trk_b_source 0 0", f"rtrk_b trk_b_source trk_b {SOURCE_OHMS}", ""]
    lines += ["* inputs at the common mode", f"vinp inp_source 0 dc {INPUT_COMMON_MODE}", f"rinp inp_source inp {SOURCE_OHMS}",
              f"vinn inn_source 0 dc {INPUT_COMMON_MODE}", f"rinn inn_source inn {SOURCE_OHMS}",
              "xtha inp inn outp outn trk trk_b vbp vdd vss tha", ""]
    lines += ["* preamp outputs shorted, as in track", "vprst prst_b 0 0", ""]
    lines.append("* preamps, pair A on tap k and pair B on tap 16-k")
    lines += [f"xpre{k} outp outn t{k} t{16 - k} pp{k} pn{k} prst_b ibias vdd vss preamp" for k in range(17)]
    lines += ["", ".control", "op", "let follower_p = v(outp)", "let follower_n = v(outn)",
              'echo "@follower $&follower_p $&follower_n"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_follower(text, vdd):
    """Output common mode of the follower from its '@follower P N' line, judged against absolute limits."""
    errors = find_errors(text)
    if errors:
        raise OutputError("ngspice: " + "; ".join(errors[:3]))
    found = [line.split() for line in text.splitlines() if line.startswith("@follower")]
    if len(found) != 1 or len(found[0]) != 3:
        raise OutputError("no single '@follower' line with two levels")
    try:
        outp, outn = float(found[0][1]), float(found[0][2])
    except ValueError:
        raise OutputError(f"garbled follower levels: {' '.join(found[0][1:])}") from None
    for level in (outp, outn):
        if not INPUT_COMMON_MODE + FOLLOWER_HEADROOM <= level <= vdd - FOLLOWER_HEADROOM:
            raise SearchError(f"a follower output of {level:.4f} V lies outside {INPUT_COMMON_MODE + FOLLOWER_HEADROOM:g} "
                              f"to {vdd - FOLLOWER_HEADROOM:g} V")
    if abs(outp - outn) > FOLLOWER_IMBALANCE:
        raise SearchError(f"the follower outputs differ by {1e3 * abs(outp - outn):.1f} mV at zero input")
    return (outp + outn) / 2


def program(*arguments):
    """ngspice with its output line-buffered, so that messages on stderr stay between lines."""
    command = ["ngspice", *map(str, arguments)]
    return ["stdbuf", "-oL", *command] if shutil.which("stdbuf") else command


def follower_common_mode(header, netlist, folder, vdd):
    deck_path = folder / "follower.sp"
    deck_path.write_text(follower_deck(header, netlist))
    done = subprocess.run(program("-b", deck_path), cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "follower.ngspice.log").write_text(done.stdout)
    if done.returncode:
        raise OutputError(f"ngspice exited with {done.returncode} on {deck_path.name}")
    return parse_follower(done.stdout, vdd)


def deck(header, netlist, common_mode, channels):
    lines = supply_and_ladder(header, netlist, "Comparator trip-point search")
    lines += ["* latch clock", f"vclk clk_source 0 pulse(0 {{vdd}} {CLOCK_RISE_NS:g}n 50p 50p "
              f"{CYCLE_NS - CLOCK_RISE_NS - 0.1:g}n {CYCLE_NS:g}n)",
              f"rclk clk_source clk {SOURCE_OHMS}", ""]
    lines += ["* preamp reset", f"vprst prst_source 0 pulse({{vdd}} 0 {RESET_FALL_NS:g}n 50p 50p "
              f"{CYCLE_NS - RESET_FALL_NS - 0.1:g}n {CYCLE_NS:g}n)",
              f"rprst prst_source prst_b {SOURCE_OHMS}", ""]
    lines.append("* channels, each with its own input pair")
    for k in channels:
        lines += [f"vinp{k} inp{k}_source 0 dc {common_mode}", f"rinp{k} inp{k}_source inp{k} {SOURCE_OHMS}",
                  f"vinn{k} inn{k}_source 0 dc {common_mode}", f"rinn{k} inn{k}_source inn{k} {SOURCE_OHMS}",
                  f"xpre{k} inp{k} inn{k} t{k} t{16 - k} pp{k} pn{k} prst_b ibias vdd vss preamp",
                  f"xlat{k} pp{k} pn{k} clk q{k} vdd vss latch"]
    lines += ["", "* dummy preamps on the ladder ends", f"vdummy dummy_source 0 dc {common_mode}", f"rdummy dummy_source dummy {SOURCE_OHMS}",
              "xdummy0 dummy dummy t0 t16 dp0 dn0 prst_b ibias vdd vss preamp", "xdummy16 dummy dummy t16 t0 dp16 dn16 prst_b ibias vdd vss preamp", ""]
    lines += [".save " + " ".join(f"v(q{k})" for k in channels), ".save " + " ".join(f"v(t{k})" for k in TAPS), ".end"]
    return "\n".join(lines) + "\n"


def tap_commands(at_ns):
    """Read every ladder tap at one instant of the paused transient."""
    commands = []
    for k in TAPS:
        commands += [f"unlet tap{k}", f"meas tran tap{k} find v(t{k}) at={at_ns:g}n", f'echo "@tap {k} $&tap{k}"']
    return commands


def read_taps(session, at_ns):
    text = session.run(tap_commands(at_ns))
    errors = find_errors(text)
    if errors:
        raise OutputError("ngspice: " + "; ".join(errors[:3]))
    return parse_marked(text, "@tap", TAPS)


def trial_commands(common_mode, differences_mv, channels, trial, trials):
    """Set every channel's differential input, run one clock cycle and read each q.

    The trials are the cycles of one transient, paused at the end of each.
    The first starts it from the operating point at its own inputs, and each
    later one changes the inputs where the last paused, 2.5 ns ahead of its
    latch edge.
    """
    commands = [] if trial == 1 else ["delete all"]
    for k, difference in zip(channels, differences_mv):
        half = difference / 2000
        commands += [f"alter vinp{k} dc = {common_mode + half:.9f}", f"alter vinn{k} dc = {common_mode - half:.9f}"]
    commands.append(f"stop when time > {CYCLE_NS * trial:g}n")
    commands.append(f"tran 20p {CYCLE_NS * (trials + 1):g}n 0 250p" if trial == 1 else "resume")
    read_at = CYCLE_NS * (trial - 1) + READ_AT_NS
    for k in channels:
        commands += [f"unlet level{k}", f"meas tran level{k} find v(q{k}) at={read_at:g}n", f'echo "@level {k} $&level{k}"']
    return commands


class Ngspice:
    """One ngspice in pipe mode, so the mismatch sample stays drawn between trials."""

    def __init__(self, deck_path, log_path):
        self.log = open(log_path, "w")
        self.process = subprocess.Popen(program("-p", deck_path), cwd=deck_path.parent, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.count = 0

    def run(self, commands):
        self.count += 1
        marker = f"@end {self.count}"
        try:
            self.process.stdin.write("\n".join([*commands, f'echo "{marker}"']) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise OutputError(f"ngspice ended before batch {self.count} (exit {self.process.wait()})") from None
        text = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                return "".join(text)
            text.append(line)
        raise OutputError(f"ngspice ended before batch {self.count} finished (exit {self.process.wait()})")

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        for line in self.process.stdout:
            self.log.write(line)
        code = self.process.wait()
        self.log.close()
        return code


def trip_points_and_taps(header, netlist, folder, vdd):
    """Trip points of the 15 comparators in mV at the follower's common mode, and the ladder taps in V."""

    # read the follower's common mode in track
    common_mode = follower_common_mode(header, netlist, folder, vdd)
    print(f"follower_common_mode_v = {common_mode:.5f}", flush=True)

    # search the trip points at that level
    deck_path = folder / "statics.sp"
    deck_path.write_text(deck(header, netlist, common_mode, CHANNELS))
    print(f"deck {deck_path}", flush=True)
    session = Ngspice(deck_path, folder / "statics.ngspice.log")
    try:
        trip_points = search(session, common_mode, vdd)
        taps = read_taps(session, CYCLE_NS * (trial_count() - 1) + READ_AT_NS)
    finally:
        code = session.close()
    if code:
        raise OutputError(f"ngspice exited with {code}")
    return trip_points, taps


def read_environment():
    settings = {name: os.environ.get(f"SIGNOFF_{name}") for name in ENVIRONMENT}
    for name, value in settings.items():
        print(f"SIGNOFF_{name} is {value}")
    missing = [name for name in ("CORNER", "VDD", "HEADER", "NETLIST", "DIR") if not settings[name]]
    if missing:
        raise SearchError("not run by signoff: missing " + ", ".join(f"SIGNOFF_{name}" for name in missing))
    return settings


def evaluate(session, common_mode, differences_mv, channels, vdd, trial=1, trials=1):
    text = session.run(trial_commands(common_mode, differences_mv, channels, trial, trials))
    errors = find_errors(text)
    if errors:
        raise OutputError("ngspice: " + "; ".join(errors[:3]))
    return decide(parse_levels(text, channels), vdd)


def trial_count():
    return math.ceil(math.log2(2 * SEARCH_SPAN_MV / RESOLUTION_MV))


def search(session, common_mode, vdd, channels=CHANNELS):
    """Every channel's trip point in mV, differential, found together."""
    channels = list(channels)
    ideal = [ideal_threshold_mv(k) for k in channels]
    bisection = Bisection([value - SEARCH_SPAN_MV for value in ideal], [value + SEARCH_SPAN_MV for value in ideal])

    # halve every bracket until it is narrow enough
    trials = trial_count()
    print(f"searching {SEARCH_SPAN_MV:g} mV either side of each ideal threshold in {trials} trials", flush=True)
    for trial in range(1, trials + 1):
        bisection.record(evaluate(session, common_mode, bisection.midpoints(), channels, vdd, trial, trials))
        print(f"trial {trial}: bracket {bisection.width():.4f} mV", flush=True)

    # A bracket that still holds an end of the span saw only one decision, so its trip point may lie outside.
    outside = [channels[index] for index in bisection.unmoved()]
    if outside:
        raise SearchError(f"no trip point within the search span for channel {', '.join(map(str, outside))}")
    return bisection.trip_points()


def main():
    try:
        settings = read_environment()
        vdd = float(settings["VDD"])
        folder = Path(settings["DIR"])

        trip_points, taps = trip_points_and_taps(settings["HEADER"], settings["NETLIST"], folder, vdd)

        # refer each trip point to its own taps, and feed both to the model
        offsets = [trip - 1e3 * (taps[k] - taps[16 - k]) for k, trip in zip(CHANNELS, trip_points)]
        dnl, inl = worst_linearity(thresholds_from_taps(taps, [offset / 1e3 for offset in offsets]))
    except (SearchError, OutputError, ModelError, OSError) as problem:
        print(f"statics: {problem}", file=sys.stderr)
        return 1

    print(f"offset_mv = {offsets[CHANNELS.index(8)]:.4f}")
    for k, offset in zip(CHANNELS, offsets):
        print(f"offset_mv_{k} = {offset:.4f}")
    for k in TAPS:
        print(f"tap_v_{k} = {taps[k]:.6f}")
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"inl_lsb = {inl:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Comparator trip-point search"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

CHANNELS = range(1, 16)
LSB_MV = 50.0
SEARCH_SPAN_MV = 40.0
RESOLUTION_MV = 0.05
# follower output common mode of each corner, from the follower bench
FOLLOWER_COMMON_MODE = {"typical": 0.89, "slow": 1.08, "fast": 0.72}
REFERENCE_LOW = 0.70
REFERENCE_HIGH = 1.10
SOURCE_OHMS = 50
REFERENCE_OHMS = 10
CLOCK_PERIOD_NS = 5.0
READ_AT_NS = 4.8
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

    def trip_points(self):
        return self.midpoints()


def check_bracket(low_decisions, high_decisions, names):
    """Each channel must read 0 at its low end and 1 at its high end."""
    bad = [name for name, low, high in zip(names, low_decisions, high_decisions) if low or not high]
    if bad:
        raise SearchError(f"no trip point within the search span for channel {', '.join(map(str, bad))}")


def parse_levels(text, channels):
    """The q level of each channel from lines '@level K VALUE'."""
    failed = re.findall(r"(?im)^\s*meas\S*\s+tran\s+(\S+).*failed", text)
    if failed:
        raise OutputError(f"measure {', '.join(failed)} failed")
    levels = {}
    for line in text.splitlines():
        if not line.startswith("@level"):
            continue
        words = line.split()
        if len(words) != 3:
            raise OutputError(f"garbled line: {line!r}")
        try:
            channel, value = int(words[1]), float(words[2])
        except ValueError:
            raise OutputError(f"garbled line: {line!r}") from None
        if channel in levels:
            raise OutputError(f"channel {channel} read twice")
        levels[channel] = value
    missing = [channel for channel in channels if channel not in levels]
    if missing:
        raise OutputError(f"no level for channel {', '.join(map(str, missing))}")
    return [levels[channel] for channel in channels]


def decide(levels, vdd):
    """A latch output as a decision, refusing levels that are no logic level."""
    decisions = []
    for level in levels:
        if not -0.1 * vdd < level < 1.1 * vdd or 0.3 * vdd < level < 0.7 * vdd:
            raise OutputError(f"q level {level:g} V is no logic level at vdd {vdd:g} V")
        decisions.append(level > vdd / 2)
    return decisions


def find_errors(text):
    return [line for line in text.splitlines()
            if re.match(r"\s*(error|fatal)\b", line, re.I) or "aborted" in line or "Timestep too small" in line]


def deck(header, netlist, common_mode, channels):
    lines = ["Comparator trip-point search", f'.include "{header}"', f'.include "{netlist}"', ""]
    lines += ["* supplies and bias", "vdd vdd 0 {vdd}", "vss vss 0 0", "ibias vdd ibias 20u", "xbias ibias vbp vdd vss bias", ""]
    lines += ["* ladder", f"vrefn refn_source 0 {REFERENCE_LOW}", f"rrefn refn_source t0 {REFERENCE_OHMS}",
              f"vrefp refp_source 0 {REFERENCE_HIGH}", f"rrefp refp_source t16 {REFERENCE_OHMS}",
              "xladder t0 t16 " + " ".join(f"t{k}" for k in range(1, 16)) + " vss ladder", ""]
    lines += ["* latch clock", f"vclk clk_source 0 pulse(0 {{vdd}} {CLOCK_PERIOD_NS / 2}n 50p 50p {CLOCK_PERIOD_NS / 2 - 0.05}n {CLOCK_PERIOD_NS}n)",
              f"rclk clk_source clk {SOURCE_OHMS}", ""]
    lines.append("* channels, each with its own input pair")
    for k in channels:
        lines += [f"vinp{k} inp{k}_source 0 dc {common_mode}", f"rinp{k} inp{k}_source inp{k} {SOURCE_OHMS}",
                  f"vinn{k} inn{k}_source 0 dc {common_mode}", f"rinn{k} inn{k}_source inn{k} {SOURCE_OHMS}",
                  f"xpre{k} inp{k} inn{k} t{k} t{16 - k} pp{k} pn{k} ibias vdd vss preamp",
                  f"xlat{k} pp{k} pn{k} clk q{k} vdd vss latch"]
    lines += ["", "* dummy preamps on the ladder ends", f"vdummy dummy_source 0 dc {common_mode}", f"rdummy dummy_source dummy {SOURCE_OHMS}",
              "xdummy0 dummy dummy t0 t16 dp0 dn0 ibias vdd vss preamp", "xdummy16 dummy dummy t16 t0 dp16 dn16 ibias vdd vss preamp", ""]
    lines += [".save " + " ".join(f"v(q{k})" for k in channels), ".end"]
    return "\n".join(lines) + "\n"


def trial_commands(common_mode, differences_mv, channels):
    """Set every channel's differential input, run one clock cycle and read each q."""
    commands = []
    for k, difference in zip(channels, differences_mv):
        half = difference / 2000
        commands += [f"alter vinp{k} dc = {common_mode + half:.9f}", f"alter vinn{k} dc = {common_mode - half:.9f}"]
    commands.append(f"tran 20p {CLOCK_PERIOD_NS - 0.1:g}n")
    for k in channels:
        commands += [f"unlet level{k}", f"meas tran level{k} find v(q{k}) at={READ_AT_NS:g}n", f'echo "@level {k} $&level{k}"']
    return commands


class Ngspice:
    """One ngspice in pipe mode, so the mismatch sample stays drawn between trials."""

    def __init__(self, deck_path, log_path):
        program = ["ngspice", "-p", str(deck_path)]
        if shutil.which("stdbuf"):
            program = ["stdbuf", "-oL", *program]
        self.log = open(log_path, "w")
        self.process = subprocess.Popen(program, cwd=deck_path.parent, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.count = 0

    def run(self, commands):
        self.count += 1
        marker = f"@end {self.count}"
        self.process.stdin.write("\n".join([*commands, f'echo "{marker}"']) + "\n")
        self.process.stdin.flush()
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
        code = self.process.wait()
        self.log.close()
        return code


def read_environment():
    settings = {name: os.environ.get(f"SIGNOFF_{name}") for name in ENVIRONMENT}
    for name, value in settings.items():
        print(f"SIGNOFF_{name} is {value}")
    missing = [name for name in ("CORNER", "VDD", "HEADER", "NETLIST", "DIR") if not settings[name]]
    if missing:
        raise SearchError("not run by signoff: missing " + ", ".join(f"SIGNOFF_{name}" for name in missing))
    if settings["CORNER"] not in FOLLOWER_COMMON_MODE:
        raise SearchError(f"no follower common mode for corner {settings['CORNER']}")
    return settings


def evaluate(session, common_mode, differences_mv, channels, vdd):
    text = session.run(trial_commands(common_mode, differences_mv, channels))
    errors = find_errors(text)
    if errors:
        raise OutputError("ngspice: " + "; ".join(errors[:3]))
    return decide(parse_levels(text, channels), vdd)


def search(session, common_mode, vdd, channels=CHANNELS):
    """Every channel's trip point in mV, differential, found together."""
    channels = list(channels)
    ideal = [ideal_threshold_mv(k) for k in channels]
    low = [value - SEARCH_SPAN_MV for value in ideal]
    high = [value + SEARCH_SPAN_MV for value in ideal]

    print(f"checking the brackets, {SEARCH_SPAN_MV:g} mV either side of each ideal threshold", flush=True)
    check_bracket(evaluate(session, common_mode, low, channels, vdd), evaluate(session, common_mode, high, channels, vdd), channels)

    bisection = Bisection(low, high)
    step = 0
    while bisection.width() > RESOLUTION_MV:
        step += 1
        bisection.record(evaluate(session, common_mode, bisection.midpoints(), channels, vdd))
        print(f"step {step}: bracket {bisection.width():.4f} mV", flush=True)
    return bisection.trip_points()


def main():
    try:
        settings = read_environment()
        vdd = float(settings["VDD"])
        common_mode = FOLLOWER_COMMON_MODE[settings["CORNER"]]
        folder = Path(settings["DIR"])
        deck_path = folder / "statics.sp"
        deck_path.write_text(deck(settings["HEADER"], settings["NETLIST"], common_mode, CHANNELS))
        print(f"follower common mode {common_mode:g} V, deck {deck_path}", flush=True)

        session = Ngspice(deck_path, folder / "statics.ngspice.log")
        try:
            trip_points = search(session, common_mode, vdd)
        finally:
            code = session.close()
        if code:
            raise OutputError(f"ngspice exited with {code}")
    except (SearchError, OutputError, OSError) as problem:
        print(f"statics: {problem}", file=sys.stderr)
        return 1

    offsets = {k: trip - ideal_threshold_mv(k) for k, trip in zip(CHANNELS, trip_points)}
    print(f"offset_mv = {offsets[8]:.4f}")
    for k, offset in offsets.items():
        print(f"offset_mv_{k} = {offset:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Wiring capacitance of a Magic extraction, less what it counts twice"""

import re
import sys
from collections import defaultdict
from pathlib import Path

MIM = "sky130_fd_pr__cap_mim_m3_1"
# Magic takes the met4 plate over the met3 plate of every unit as wiring, 4.2 fF for a 6 um unit,
# which the kit's MIM model already holds.
MIM_PLATE_FF_PER_UM2 = 4.2 / 36

# junction of the kit's tt models: area (fF/um2, V, grading) and sidewall (fF/um, V, grading)
JUNCTIONS = {
    "sky130_fd_pr__nfet_01v8": ((1.339749237, 0.729, 0.44), (0.0367354204, 0.2, 0.0009)),
}
# hold nodes sit near the input common mode
REVERSE_BIAS_V = 0.43

LARGEST = 12
SUFFIXES = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9}


class WiringError(Exception):
    pass


def femtofarads(text):
    """A SPICE capacitance in fF."""
    found = re.fullmatch(r"([-+0-9.eE]+)([afpnu]?)f?", text.lower())
    if not found:
        raise WiringError(f"cannot read the capacitance {text!r}")
    scale = SUFFIXES[found[2]] if found[2] else 1e15
    return float(found[1]) * scale


def read_netlist(path):
    """Capacitors as (net, net, fF) and kit devices as (nodes, model, parameters)."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    capacitors, devices = [], []
    for line in lines:
        words = line.split("$")[0].split()
        if not words:
            continue
        kind = words[0][0].lower()
        if kind == "c":
            if len(words) < 4:
                raise WiringError(f"a capacitor line without a value: {line}")
            capacitors.append((words[1], words[2], femtofarads(words[3])))
        elif kind == "x":
            model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
            if model is None:
                continue
            at = words.index(model)
            parameters = {}
            for word in words[at + 1:]:
                key, _, value = word.partition("=")
                parameters[key.lower()] = float(value)
            devices.append((words[1:at], model, parameters))
    if not capacitors:
        raise WiringError(f"{path}: no capacitors")
    return capacitors, devices


def pair(first, second):
    return tuple(sorted((first, second)))


def mim_plates(capacitors, devices):
    """Plate capacitance inside the MIM units, by net pair, never more than the wiring between that pair."""
    wiring = defaultdict(float)
    for first, second, value in capacitors:
        wiring[pair(first, second)] += value
    plates = defaultdict(float)
    for nodes, model, parameters in devices:
        if model == MIM:
            area = parameters["w"] * parameters["l"] * parameters.get("m", 1)
            plates[pair(nodes[0], nodes[1])] += MIM_PLATE_FF_PER_UM2 * area
    return {nets: min(value, wiring[nets]) for nets, value in plates.items()}


def junction_ff(model, area_um2, perimeter_um, reverse_v=REVERSE_BIAS_V):
    """Depletion capacitance of a diffusion at a reverse bias."""
    if model not in JUNCTIONS:
        raise WiringError(f"no junction values for {model}")
    (area_cap, area_built_in, area_grading), (side_cap, side_built_in, side_grading) = JUNCTIONS[model]
    return (area_cap * area_um2 / (1 + reverse_v / area_built_in) ** area_grading
            + side_cap * perimeter_um / (1 + reverse_v / side_built_in) ** side_grading)


def dummy_diffusion(devices):
    """Diffusion given twice on each net that holds a dummy, as (area um2, perimeter um, fF).

    A dummy has its drain and source on one net. ext2spice gives one side of it
    the whole net's diffusion, which every other terminal on the net already
    shares, so the excess is the sum of those other shares. A dummy whose largest
    side is less than that sum was extracted without the excess.
    """
    terminals = defaultdict(list)
    dummies = defaultdict(list)
    for index, (nodes, model, parameters) in enumerate(devices):
        if len(nodes) != 4:
            continue
        drain, _, source, _ = nodes
        terminals[drain].append((index, "d", parameters.get("ad", 0.0), parameters.get("pd", 0.0), model))
        terminals[source].append((index, "s", parameters.get("as", 0.0), parameters.get("ps", 0.0), model))
        if drain == source:
            dummies[drain].append(index)
    excess = {}
    for net, indices in dummies.items():
        whole = max((entry for entry in terminals[net] if entry[0] in indices), key=lambda entry: entry[2])
        others = [entry for entry in terminals[net] if entry is not whole]
        area = sum(entry[2] for entry in others)
        perimeter = sum(entry[3] for entry in others)
        if whole[2] < area:
            continue
        excess[net] = (area, perimeter, junction_ff(whole[4], area, perimeter))
    return excess


def summary(path):
    capacitors, devices = read_netlist(path)
    plates = mim_plates(capacitors, devices)
    pairs = defaultdict(float)
    for first, second, value in capacitors:
        pairs[pair(first, second)] += value
    for nets, value in plates.items():
        pairs[nets] -= value
    return {
        "wiring": sum(value for _, _, value in capacitors),
        "plates": plates,
        "plate_total": sum(plates.values()),
        "pairs": dict(pairs),
        "dummies": dummy_diffusion(devices),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m squall.wiring EXTRACTED_NETLIST", file=sys.stderr)
        return 2
    print(f"reading {argv[0]}")
    try:
        result = summary(argv[0])
    except (WiringError, OSError, KeyError, ValueError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    for (first, second), value in sorted(result["plates"].items()):
        print(f"MIM plates between {first} and {second}: {value:.2f} fF")
    largest = sorted(result["pairs"].items(), key=lambda item: -item[1])
    for (first, second), value in largest[:LARGEST]:
        print(f"wiring between {first} and {second}, plates out: {value:.2f} fF")
    for net, (area, perimeter, value) in sorted(result["dummies"].items()):
        print(f"dummy on {net} given {area:.2f} um2 and {perimeter:.2f} um of diffusion twice: "
              f"{value:.2f} fF at {REVERSE_BIAS_V} V")
    print(f"wiring_ff = {result['wiring']:.2f}")
    print(f"mim_plate_ff = {result['plate_total']:.2f}")
    print(f"wiring_without_plates_ff = {result['wiring'] - result['plate_total']:.2f}")
    for net, (_, _, value) in sorted(result["dummies"].items()):
        print(f"dummy_diffusion_ff_{net} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

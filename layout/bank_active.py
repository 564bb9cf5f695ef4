#!/usr/bin/env python3
"""Writes build/extracted/bank_active.spice from signoff's extraction of the bank.

The dummy ring has every terminal of every device on one rail, so it carries no current and
no charge, and only slows each transient. Such devices are dropped. Devices that are exactly
parallel (the same four nets, model and geometry, such as the two fingers of a cascode that
the extraction splits) are kept as one instance with m set to their count.

A coupling capacitor under 10 aF between two nets is split into halves to vssa at its two
nets, as an extraction deck's coupling threshold does, so every net keeps its total
capacitance. In the bank these are 2231 of 9039 capacitors, 3.8 fF of its 2963 fF of
coupling. In the earlier bank with a dump path they cost the conversion transient a fifth of
its CPU time for a change of 0.011 dB in its HRR3 at typical (doc/failures.rst, CI over its
45 minutes). Every other capacitor and line passes through unchanged.
"""
import sys
from collections import Counter, defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "build" / "extracted" / "bank.spice"
TARGET = ROOT / "build" / "extracted" / "bank_active.spice"
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
COUPLING_FLOOR = 10e-18
GROUND = "vssa"
SIDE_PAIRS = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd", "nrd": "nrs", "nrs": "nrd"}


def parse_device(line):
    """(drain, gate, source, bulk), model and the sorted parameters of one MOS line."""
    words = line.split()
    if len(words) < 6 or "=" in "".join(words[:6]):
        raise ValueError(f"device line too short: {line!r}")
    nets, model = tuple(words[1:5]), words[5].lower()
    if model not in MOS_MODELS:
        return None
    parameters = []
    for word in words[6:]:
        name, equals, value = word.partition("=")
        if not equals or not value:
            raise ValueError(f"parameter {word!r} is not name=value in {line!r}")
        parameters.append((name.lower(), value))
    if any(name == "m" for name, _ in parameters):
        raise ValueError(f"device already has m: {line!r}")
    return nets, model, tuple(sorted(parameters))


def parse_capacitor(line):
    """The two nets and the value in farad of one capacitor line."""
    words = line.split()
    if len(words) != 4:
        raise ValueError(f"capacitor line is not 'name net net value': {line!r}")
    try:
        value = float(words[3])
    except ValueError:
        raise ValueError(f"capacitor value is not a number in farad: {line!r}") from None
    return words[1], words[2], value


def reduce_netlist(text):
    """Netlist text without inert devices, with parallel devices merged and the smallest
    coupling capacitors grounded; and counts."""
    lines = text.splitlines()
    devices, kept = Counter(), []
    grounded = defaultdict(float)
    dropped = coupling = 0
    for line in lines:
        if line.startswith(("C", "c")):
            first, second, value = parse_capacitor(line)
            if value < COUPLING_FLOOR and GROUND not in (first, second) and first != second:
                grounded[first] += value / 2
                grounded[second] += value / 2
                coupling += 1
                continue
        if not line.startswith(("X", "x")):
            kept.append(line)
            continue
        device = parse_device(line)
        if device is None:
            kept.append(line)
            continue
        nets, model, parameters = device
        if len(set(nets)) == 1:
            dropped += 1
            continue

        # drain and source are interchangeable, so the key puts them in order and swaps
        # their geometry with them
        drain, gate, source, bulk = nets
        if drain > source:
            drain, source = source, drain
            parameters = tuple(sorted((SIDE_PAIRS.get(name, name), value)
                                      for name, value in parameters))
        key = (drain, gate, source, bulk, model, parameters)
        devices[key] += 1

    if not devices:
        raise ValueError("the netlist holds no active MOS device")
    if not any(line.lower().startswith(".ends") for line in kept):
        raise ValueError("the netlist has no .ends line")

    merged = []
    for index, (key, count) in enumerate(devices.items()):
        *nets, model, parameters = key
        words = [f"XA{index}", *nets, model]
        words += [f"{name}={value}" for name, value in parameters]
        if count > 1:
            words.append(f"m={count}")
        merged.append(" ".join(words))

    merged += [f"CG{index} {net} {GROUND} {value:.6g}"
               for index, (net, value) in enumerate(sorted(grounded.items()))]

    # devices go in front of the .ends of the one subcircuit
    end = max(i for i, line in enumerate(kept) if line.lower().startswith(".ends"))
    result = kept[:end] + merged + kept[end:]
    counts = {"dropped": dropped, "devices": sum(devices.values()), "instances": len(devices),
              "grounded": coupling}
    return "\n".join(result) + "\n", counts


def main():
    source = Path(sys.argv[1]) if len(sys.argv) > 1 else SOURCE
    target = Path(sys.argv[2]) if len(sys.argv) > 2 else TARGET
    if not source.is_file():
        raise FileNotFoundError(f"{source} is missing: run 'signoff extract signoff/bank.toml bank'")
    text, counts = reduce_netlist(source.read_text())
    target.write_text(text)
    print(f"wrote {target}: {counts['dropped']} inert devices dropped, "
          f"{counts['devices']} devices as {counts['instances']} instances, "
          f"{counts['grounded']} coupling capacitors grounded")


if __name__ == "__main__":
    main()

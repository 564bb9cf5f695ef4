#!/usr/bin/env python3
"""Mismatch bench: DC bit weights of the bank and its worst DNL, one sample per run."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import ngspice_io, weights  # noqa: E402

# Each configuration steers one bit to out_p and another to out_n, the rest to xd.
# Bit 0 is the xd current of the last configuration less the bits measured alone.
CONFIGS = [(6, 5), (4, 3), (2, 1)]

DECK = """* bank DC weights
.include {header}
.include {netlist}
.include {root}/cells/bank.sp
.param vdd={vdd}
VDDA vdda 0 {vdd}
VREF vref 0 {half}
XBIAS gb vcn vcp vdda 0 bias
VOFF g gb DC 0 AC 1
XBANK g out_p out_n xd
+ {nets}
+ vcn vcp vdda 0 bank
VP out_p vref 0
VN out_n vref 0
VD xd vref 0
{sources}
.control
{runs}
.endc
.end
"""

NETS = ["en_p", "en_n", "en_d", "en_p_b", "en_n_b", "en_d_b"]


def gate_levels(to_p, to_n, vdd):
    """Switch-gate voltages of every bit for one configuration."""
    levels = {}
    for k in range(7):
        side = "p" if k == to_p else "n" if k == to_n else "d"
        for dest in "pnd":
            on = dest == side
            levels[f"en_{dest}{k}"] = vdd if on else 0.0
            levels[f"en_{dest}_b{k}"] = 0.0 if on else vdd
    return levels


def write_deck(path, header, netlist, vdd):
    nets = "\n+ ".join(" ".join(f"{n}{k}" for k in range(7)) for n in NETS)
    first = gate_levels(*CONFIGS[0], vdd)
    sources = "\n".join(f"V{name} {name} 0 {value}" for name, value in first.items())
    runs = []
    for index, config in enumerate(CONFIGS):
        for name, value in gate_levels(*config, vdd).items():
            runs.append(f"alter V{name} dc = {value}")
        runs.append("ac lin 1 1k 1k")
        for out in ("vp", "vn", "vd"):
            runs.append(f"let w = real(i({out}))")
            runs.append(f'echo "weight {index} {out} $&w"')
    path.write_text(DECK.format(header=header, netlist=netlist, root=ROOT, vdd=vdd,
                                half=vdd / 2, nets=nets, sources=sources,
                                runs="\n".join(runs)))


def bit_weights(figures):
    """Seven bit weights, bit 0 first, from the per-configuration output currents."""
    result = [0.0] * 7
    for index, (to_p, to_n) in enumerate(CONFIGS):
        result[to_p] = -figures[(index, "vp")]
        result[to_n] = -figures[(index, "vn")]
    last = len(CONFIGS) - 1
    result[0] = -figures[(last, "vd")] - sum(result[3:])
    return np.array(result)


def parse_weights(text):
    figures = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 4 and parts[0] == "weight":
            figures[(int(parts[1]), parts[2])] = float(parts[3])
    missing = [(i, o) for i in range(len(CONFIGS)) for o in ("vp", "vn", "vd")
               if (i, o) not in figures]
    if missing:
        raise ValueError(f"weights missing from the ngspice log: {missing}")
    return figures


def main():
    rundir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = rundir / "weights.sp"
    write_deck(deck, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=rundir, capture_output=True,
                            text=True)
    (rundir / "weights.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "rror" in result.stdout:
        raise RuntimeError(f"ngspice failed on {deck}, see {rundir / 'weights.log'}")

    bits = bit_weights(parse_weights(result.stdout))
    dnl, code = weights.worst_dnl(bits)
    unit = bits.sum() / 127
    print(f"unit_gm_us = {unit * 1e6:.4f}")
    print(f"dnl_lsb = {dnl:.5f}")
    print(f"dnl_code = {code}")
    print(f"dnl_pass = {weights.dnl_pass(dnl)}")


if __name__ == "__main__":
    main()

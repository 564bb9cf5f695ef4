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
from model import driver_mismatch, mixer_model  # noqa: E402

# The first configuration steers every bit to xd. The bleeds beside the switches then put the
# same small current on out_p and out_n in every configuration, and that baseline is taken off.
# Each of the others steers one bit to out_p and another (or none) to out_n.
CONFIGS = [(None, None), (6, 5), (4, 3), (2, 1), (0, None)]

DECK = """* bank DC weights
.include {header}
.include {netlist}
{schematics}.param vdd={vdd}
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
* KLU halves the run time of the extracted bank against the default solver
.options klu{solve}
.control
* one thread: ngspice's second OpenMP thread costs half again the CPU for a tenth off the run
set num_threads=1
{runs}
.endc
.end
"""

# The common-mode loop closed around the bank, all of it steered to out_p
COMMON_MODE_DECK = """* bank outputs at code 127 with the common-mode loop
.include {header}
.include {netlist}
{schematics}.param vdd={vdd} code=127 sign=0
.include {root}/benches/static_bank.inc
* op: gmin and source stepping fail at slow without the shunts (doc/failures.rst)
.options klu rshunt=1e9
.include {root}/benches/static_loop.inc
VRF rf_src 0 0
.control
* one thread: ngspice's second OpenMP thread costs half again the CPU for a tenth off the run
set num_threads=1
op
let cm127_mv = ((v(out_p) + v(out_n))/2 - v(vref))*1e3
let out127_mv = (v(out_p) - v(vref))*1e3
print cm127_mv out127_mv
.endc
.end
"""

NETS = ["en_p", "en_n", "en_d", "en_p_b", "en_n_b", "en_d_b"]

# Model HRR3 that a sample must reach
MODEL_HRR3_MIN_DB = 38.0

# Blocks that the decks need beside the bank. The bank's own configuration lists none of them.
AROUND_BANK = ["bias", "coupling", "load", "cmfb", "bank"]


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


# At the slow process (-20 C) ngspice's direct Newton solve of the bank spends its 100
# iterations and fails at every configuration before dynamic gmin stepping finds the point, so
# the slow runs go straight to gmin stepping ('noopiter'; the weights of slow sample 1 came out
# identical, in a quarter less time). At typical and fast the direct solve converges in 31 to 83
# iterations and is kept.
DIRECT_SOLVE_FAILS = {"ss"}


def write_deck(path, header, netlist, schematics, vdd, extra=None, elements=""):
    """The weights deck; extra maps a configuration's index to more control lines for it."""
    solve = " noopiter" if os.environ.get("SIGNOFF_PROCESS") in DIRECT_SOLVE_FAILS else ""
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
        runs += (extra or {}).get(index, [])
    path.write_text(DECK.format(header=header, netlist=netlist, schematics=schematics, vdd=vdd,
                                half=vdd / 2, nets=nets, sources=sources + elements,
                                runs="\n".join(runs), solve=solve))


def bit_weights(figures):
    """Seven bit weights, bit 0 first, from the per-configuration output currents."""
    result = [0.0] * 7
    for index, (to_p, to_n) in enumerate(CONFIGS):
        if to_p is not None:
            result[to_p] = figures[(0, "vp")] - figures[(index, "vp")]
        if to_n is not None:
            result[to_n] = figures[(0, "vn")] - figures[(index, "vn")]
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


def run_deck(deck, rundir):
    """Run one deck and return ngspice's output, failing on any error."""
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=rundir, capture_output=True,
                            text=True)
    log = deck.with_suffix(".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "rror" in result.stdout:
        raise RuntimeError(f"ngspice failed on {deck}, see {log}")
    return result.stdout


def main():
    rundir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    schematics = ngspice_io.schematic_includes(netlist, AROUND_BANK, ROOT / "cells")
    deck = rundir / "weights.sp"
    write_deck(deck, header, netlist, schematics, vdd)
    bits = bit_weights(parse_weights(run_deck(deck, rundir)))

    # The common-mode deck runs at the nominal corners. Over the 100 samples it would add a
    # third to the bench's CPU time in CI, so 'make common-mode' runs it there on request.
    sample = "_mismatch" in Path(header).read_text()
    common_mode = None
    if not sample or os.environ.get("COMMON_MODE_SAMPLES") == "1":
        deck = rundir / "common_mode.sp"
        deck.write_text(COMMON_MODE_DECK.format(header=header, netlist=netlist, root=ROOT,
                                                schematics=schematics, vdd=vdd))
        common_mode = ngspice_io.parse_figures(run_deck(deck, rundir),
                                               ["cm127_mv", "out127_mv"], source=str(deck))

    # The sample's own weights and a draw of the drivers' delay mismatch. The corner's
    # systematic terms (edges, unit admittance, loads) are not simulated per sample.
    delays = np.zeros((7, 2, 2))
    if sample:
        delays = driver_mismatch.draw(int(os.environ["SIGNOFF_SEED"]))
    bank = mixer_model.Bank(weights=bits, delays=delays)
    model_hrr3 = mixer_model.hrr_db(bank, 128, 3)

    dnl, code = weights.worst_dnl(bits)
    unit = bits.sum() / 127
    print(f"unit_gm_us = {unit * 1e6:.4f}")
    print(f"dnl_lsb = {dnl:.5f}")
    print(f"dnl_code = {code}")
    print(f"dnl_pass = {weights.dnl_pass(dnl)}")
    print(f"model_hrr3_db = {model_hrr3:.3f}")
    print(f"model_hrr3_pass = {int(model_hrr3 >= MODEL_HRR3_MIN_DB)}")
    if common_mode:
        print(f"cm127_mv = {common_mode['cm127_mv']:.3f}")
        print(f"out127_mv = {common_mode['out127_mv']:.3f}")


if __name__ == "__main__":
    main()

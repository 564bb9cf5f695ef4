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

# Groups of the bank in the order of the weights: bits 0 to 6, then the split unit's halves
GROUPS = ["0", "1", "2", "3", "4", "5", "6", "ha", "hb"]

# The first configuration steers every group to out_n, and each of the others moves one group
# to out_p. The bleeds beside the switches put a small current on the other output in every
# configuration, the same whatever is steered, and that baseline is taken off.
CONFIGS = [None] + list(range(len(GROUPS)))

DECK = """* bank DC weights
.include {header}
.include {netlist}
{schematics}.param vdd={vdd}
VDDA vdda 0 {vdd}
VREF vref 0 {half}
XBIAS gb vcn vcp vdda 0 bias
VOFF g gb DC 0 AC 1
XBANK g out_p out_n
+ {nets}
+ vcn vcp vdda 0 bank
VP out_p vref 0
VN out_n vref 0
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

# The common-mode loop closed around the bank at code +127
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

NETS = ["en_p", "en_n", "en_p_b", "en_n_b"]

# Model HRR3 that a sample must reach
MODEL_HRR3_MIN_DB = 38.0

# Blocks that the decks need beside the bank. The bank's own configuration lists none of them.
AROUND_BANK = ["bias", "coupling", "load", "cmfb", "bank"]


def gate_levels(to_p, vdd):
    """Switch-gate voltages of every group, group to_p (an index) on out_p and the rest on out_n."""
    levels = {}
    for index, group in enumerate(GROUPS):
        side = "p" if index == to_p else "n"
        for dest in "pn":
            on = dest == side
            levels[f"en_{dest}{group}"] = vdd if on else 0.0
            levels[f"en_{dest}_b{group}"] = 0.0 if on else vdd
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
    nets = "\n+ ".join(" ".join(f"{n}{group}" for group in GROUPS) for n in NETS)
    first = gate_levels(CONFIGS[0], vdd)
    sources = "\n".join(f"V{name} {name} 0 {value}" for name, value in first.items())
    runs = []
    for index, config in enumerate(CONFIGS):
        for name, value in gate_levels(config, vdd).items():
            runs.append(f"alter V{name} dc = {value}")
        runs.append("ac lin 1 1k 1k")
        for out in ("vp", "vn"):
            runs.append(f"let w = real(i({out}))")
            runs.append(f'echo "weight {index} {out} $&w"')
        runs += (extra or {}).get(index, [])
    path.write_text(DECK.format(header=header, netlist=netlist, schematics=schematics, vdd=vdd,
                                half=vdd / 2, nets=nets, sources=sources + elements,
                                runs="\n".join(runs), solve=solve))


def bit_weights(figures):
    """The nine group weights in GROUPS order, from the per-configuration output currents.

    A group moved from out_n to out_p takes its out_p path's transconductance into out_p and
    its out_n path's out of out_n. The weight is the mean of the two, half the change of the
    differential current, which is what the code steps see.
    """
    result = np.zeros(len(GROUPS))
    for index, to_p in enumerate(CONFIGS):
        if to_p is not None:
            into_p = figures[(0, "vp")] - figures[(index, "vp")]
            out_of_n = figures[(index, "vn")] - figures[(0, "vn")]
            result[to_p] = (into_p + out_of_n) / 2
    return result


def parse_weights(text):
    figures = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 4 and parts[0] == "weight":
            figures[(int(parts[1]), parts[2])] = float(parts[3])
    missing = [(i, o) for i in range(len(CONFIGS)) for o in ("vp", "vn")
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
    groups = bit_weights(parse_weights(run_deck(deck, rundir)))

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
    delays = np.zeros((len(GROUPS), 2, 2))
    if sample:
        delays = driver_mismatch.draw(int(os.environ["SIGNOFF_SEED"]))
    bank = mixer_model.Bank(weights=groups, delays=delays)
    model_hrr3 = mixer_model.hrr_db(bank, 128, 3)

    dnl, step = weights.worst_dnl(groups)
    unit = groups.sum() / 128
    print(f"unit_gm_us = {unit * 1e6:.4f}")
    print(f"dnl_lsb = {dnl:.5f}")
    print(f"dnl_step = {step}")
    print(f"dnl_pass = {weights.dnl_pass(dnl)}")
    print(f"model_hrr3_db = {model_hrr3:.3f}")
    print(f"model_hrr3_pass = {int(model_hrr3 >= MODEL_HRR3_MIN_DB)}")
    if common_mode:
        print(f"cm127_mv = {common_mode['cm127_mv']:.3f}")
        print(f"out127_mv = {common_mode['out127_mv']:.3f}")


if __name__ == "__main__":
    main()

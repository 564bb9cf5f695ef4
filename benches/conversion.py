#!/usr/bin/env python3
"""Conversion bench: one whole-circuit transient per RF tone, gain, HRR and power."""
import concurrent.futures
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model_parameters  # noqa: E402
from meas import conversion, edges, ngspice_io  # noqa: E402
from model import mixer_model  # noqa: E402

# The harmonic tones are three times the wanted one, so that what is left of the LO's start-up
# transient in the window weighs a third as much against their small IF outputs. Each gain is
# taken per volt at the pin, and the slices stay linear at 30 mV.
TONE_AMPLITUDE = {1: 10e-3, 3: 30e-3, 5: 30e-3}

# The nco's clock-to-output from the flow, by process corner (ss and ff libraries for the
# slow and fast corners and the crossings)
TCO_FILE = ROOT / "benches" / "nco_tco.inc"
TCO_CORNER = {"tt": "typical", "ss": "slow", "ff": "fast"}
TCO_ESTIMATE = ".param tco=0.29n"

# Model and transistors agree by definition where both reject the harmonic by this much
AGREEMENT_FLOOR_DB = 50.0
POLYNOMIAL_ORDER = 5

DECK = """* conversion, harmonic {harmonic} tone at {frequency:.6g} Hz
.include {header}
.include {netlist}
{schematics}.include {root}/cells/driver.sp
.include {root}/cells/mixer.sp
{harness}

VRF rf_src 0 DC 0 SIN(0 {amplitude} {frequency})
RRF rf_src rf_in 50

* 1 nS from every node to ground lets the slow corner's operating point converge: at -20 C the
* cascode sources behind off switches leak too little to be solved. Over the 125 ns run the
* shunt moves at most 65 aC on a node, about 1% of what one steering transition moves there.
* ngspice also hangs it on the kit devices' internal nodes, so the gm gates draw about 117 nA
* from g, which the common-mode loop takes up (doc/failures.rst).
.options method=gear klu rshunt=1e9
.control
* one thread: ngspice's second OpenMP thread costs half again the CPU for a tenth off the run
set num_threads=1
set wr_singlescale
set wr_vecnames
* ngspice cuts trtol to 1 for the nco's XSPICE devices, which took 1.5 times the time
* points in a 4 ns trial, so the default is kept
set xtrtol=7
save v(rf_in) v(out_p) v(out_n) i(vdda) i(vddd){edges}
tran 50p 125n
wrdata {data} v(rf_in) v(out_p) v(out_n) i(vdda) i(vddd){edges}
.endc
.end
"""


def clock_to_output(process):
    """The nco's clock-to-output for the process corner, as benches/nco_tco.inc gives it."""
    found = dict(re.findall(r"tco_(\w+)=(\S+)", TCO_FILE.read_text()))
    corner = TCO_CORNER.get(process)
    if corner not in found:
        raise ValueError(f"{TCO_FILE} has no clock-to-output for process {process}")
    return found[corner]


def harness_text(process):
    harness = (ROOT / "benches" / "harness.inc").read_text()
    if TCO_ESTIMATE not in harness:
        raise ValueError(f"benches/harness.inc no longer sets '{TCO_ESTIMATE}'")
    harness = harness.replace(TCO_ESTIMATE, f".param tco={clock_to_output(process)}")
    harness = harness.replace("$ROOT/build/cosim/nco_cosim.vvp", "./nco_cosim.vvp")
    return harness.replace("$ROOT", str(ROOT))


# The wanted tone's run also keeps the clock and the 36 switch-gate nets, whose edges give the
# model its steering delays
STEERING_NETS = " v(clk)" + "".join(f" v(xmix.{name})" for name in edges.NET_NAMES)


def run_tone(harmonic, frequency, workdir, header, netlist):
    workdir.mkdir(parents=True, exist_ok=True)
    data = workdir / "tran.txt"
    deck = workdir / "tran.sp"
    # ngspice lower-cases the deck, so the nco image is copied beside it
    shutil.copy(ROOT / "build" / "cosim" / "nco_cosim.vvp", workdir / "nco_cosim.vvp")
    harness = harness_text(os.environ["SIGNOFF_PROCESS"])
    deck.write_text(DECK.format(harmonic=harmonic, frequency=frequency, header=header,
                                netlist=netlist, root=ROOT, amplitude=TONE_AMPLITUDE[harmonic],
                                schematics=ngspice_io.schematic_includes(
                                    netlist, ["bank"], ROOT / "cells"),
                                data=data.name, harness=harness,
                                edges=STEERING_NETS if harmonic == 1 else ""))
    with open(workdir / "tran.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck}, see {workdir / 'tran.log'}")
    return ngspice_io.read_wrdata(data)


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    rundir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    vvp = ROOT / "build" / "cosim" / "nco_cosim.vvp"
    if not vvp.is_file():
        raise FileNotFoundError(f"{vvp} is missing: run 'make cosim' first")

    # The slice's DC transfer for IIP3 is swept at the typical process alone
    typical = os.environ["SIGNOFF_PROCESS"] == "tt"

    # The three tones and the model's two parameter runs are independent, one ngspice thread each
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    workers = len(conversion.RF_TONES) + 2
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {harmonic: pool.submit(run_tone, harmonic, frequency, rundir / f"h{harmonic}",
                                      header, netlist)
                for harmonic, frequency in conversion.RF_TONES.items()}
        weights_job = pool.submit(model_parameters.weights_and_admittance, rundir / "weights",
                                  header, netlist, vdd, typical)
        impedance_job = pool.submit(model_parameters.impedance_and_transfer,
                                    rundir / "impedance", header, netlist, vdd)
        runs = {harmonic: job.result() for harmonic, job in jobs.items()}
        weights, admittance, transfer_dc = weights_job.result()
        impedance, transfer = impedance_job.result()
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime

    gains = {}
    outputs = []
    power = None
    for harmonic, frequency in sorted(conversion.RF_TONES.items()):
        waves = runs[harmonic]
        time = waves["time"]
        output = waves["v(out_p)"] - waves["v(out_n)"]
        outputs.append((time, output))
        gains[harmonic] = conversion.gain_db(time, waves["v(rf_in)"], output, frequency)
        if harmonic == 1:
            supply = vdd + 0 * time
            power = (conversion.supply_power_mw(time, supply, waves["i(vdda)"])
                     + conversion.supply_power_mw(time, supply, waves["i(vddd)"]))

    hrr3 = conversion.rejection_db(gains[1], gains[3])
    hrr5 = conversion.rejection_db(gains[1], gains[5])
    print(f"gain_db = {gains[1]:.4f}")
    print(f"hrr3_db = {hrr3:.4f}")
    print(f"hrr5_db = {hrr5:.4f}")
    print(f"power_mw = {power:.4f}")
    print(f"lo_ripple_mv = {conversion.worst_lo_ripple_mv(outputs):.3f}")

    # The two voltages that the output admittance would mix to the IF, from the 3rd-harmonic
    # tone's run, and the widest excursion of either output over the three runs
    waves = runs[3]
    common, differential = conversion.admittance_mixing_mv(waves["time"], waves["v(out_p)"],
                                                           waves["v(out_n)"], 3)
    print(f"cm137_mv = {common:.4f}")
    print(f"diff262_mv = {differential:.4f}")
    swing = max(conversion.peak_swing_mv(runs[h]["time"], [runs[h]["v(out_p)"],
                                                           runs[h]["v(out_n)"]], vdd / 2)
                for h in runs)
    print(f"peak_swing_mv = {swing:.3f}")

    # Error model from this corner's parameter runs and the wanted tone's steering edges
    waves = runs[1]
    nets = {name: waves[f"v(xmix.{name})"] for name in edges.NET_NAMES}
    delays = edges.run_steering(waves["time"], waves["v(clk)"], nets, vdd, conversion.WINDOW)
    bank = model_parameters.bank(weights, admittance, impedance, transfer, delays)
    model_gain = mixer_model.conversion_gain(bank, 128, conversion.RF_TONES[1],
                                             conversion.IF_FREQUENCY)
    model_hrr3 = mixer_model.hrr_db(bank, 128, 3)
    model_hrr5 = mixer_model.hrr_db(bank, 128, 5)
    agreed = min(model_hrr3, hrr3) > AGREEMENT_FLOOR_DB
    print(f"model_gain_db = {20 * math.log10(abs(model_gain)):.4f}")
    print(f"model_hrr3_db = {model_hrr3:.4f}")
    print(f"model_hrr5_db = {model_hrr5:.4f}")
    print(f"model_error_db = {0.0 if agreed else abs(model_hrr3 - hrr3):.4f}")
    if typical:
        coefficients = mixer_model.fit_polynomial(*transfer_dc, POLYNOMIAL_ORDER)
        print(f"iip3_dbm = {mixer_model.iip3_dbm(bank, coefficients):.4f}")
    print(f"cpu_min = {cpu / 60:.2f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Conversion bench: one whole-circuit transient per RF tone, gain, HRR and power."""
import concurrent.futures
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import conversion, ngspice_io  # noqa: E402

TONE_AMPLITUDE = 10e-3

DECK = """* conversion, harmonic {harmonic} tone at {frequency:.6g} Hz
.include {header}
.include {netlist}
{schematics}.include {root}/cells/driver.sp
.include {root}/cells/mixer.sp
{harness}

VRF rf_src 0 DC 0 SIN(0 {amplitude} {frequency})
RRF rf_src rf_in 50

* 1 nS from every node to ground lets the slow corner's operating point converge: at -20 C the
* cascode sources behind off switches leak too little to be solved. Over the 100 ns run the
* shunt moves at most 50 aC on a node, 1% of what one steering transition moves there. ngspice
* also hangs it on the kit devices' internal nodes, so the gm gates draw about 117 nA from g,
* which the common-mode loop takes up (doc/failures.rst).
.options method=gear klu rshunt=1e9
.control
set wr_singlescale
set wr_vecnames
* ngspice cuts trtol to 1 for the nco's XSPICE devices, which took 1.5 times the time
* points in a 4 ns trial, so the default is kept
set xtrtol=7
save v(rf_in) v(out_p) v(out_n) i(vdda) i(vddd)
tran 50p 100n
wrdata {data} v(rf_in) v(out_p) v(out_n) i(vdda) i(vddd)
.endc
.end
"""


def run_tone(harmonic, frequency, workdir, header, netlist):
    workdir.mkdir(parents=True, exist_ok=True)
    data = workdir / "tran.txt"
    deck = workdir / "tran.sp"
    # ngspice lower-cases the deck, so the nco image is copied beside it
    shutil.copy(ROOT / "build" / "cosim" / "nco_cosim.vvp", workdir / "nco_cosim.vvp")
    harness = (ROOT / "benches" / "harness.inc").read_text()
    harness = harness.replace("$ROOT/build/cosim/nco_cosim.vvp", "./nco_cosim.vvp")
    harness = harness.replace("$ROOT", str(ROOT))
    deck.write_text(DECK.format(harmonic=harmonic, frequency=frequency, header=header,
                                netlist=netlist, root=ROOT, amplitude=TONE_AMPLITUDE,
                                schematics=ngspice_io.schematic_includes(
                                    netlist, ["bank"], ROOT / "cells"),
                                data=data.name, harness=harness))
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

    # the three tones are independent runs, one ngspice thread each
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(conversion.RF_TONES)) as pool:
        jobs = {harmonic: pool.submit(run_tone, harmonic, frequency, rundir / f"h{harmonic}",
                                      header, netlist)
                for harmonic, frequency in conversion.RF_TONES.items()}
        runs = {harmonic: job.result() for harmonic, job in jobs.items()}
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime) / len(runs)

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

    print(f"gain_db = {gains[1]:.4f}")
    print(f"hrr3_db = {conversion.rejection_db(gains[1], gains[3]):.4f}")
    print(f"hrr5_db = {conversion.rejection_db(gains[1], gains[5]):.4f}")
    print(f"power_mw = {power:.4f}")
    print(f"lo_ripple_mv = {conversion.worst_lo_ripple_mv(outputs):.3f}")
    print(f"tran_cpu_min = {cpu / 60:.2f}")


if __name__ == "__main__":
    main()

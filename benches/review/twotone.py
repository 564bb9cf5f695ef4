#!/usr/bin/env python3
"""Two-tone IIP3 of the whole circuit on transistors, the check of the model's iip3_dbm."""
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import conversion as bench  # noqa: E402
from meas import conversion, ngspice_io, spectrum  # noqa: E402

# The model's tones: f1 = fLO + df/2 + fIF and f2 = fLO + df + fIF with df = 50 MHz, so that
# 2 f1 - f2 lands on the 12.5 MHz IF. 40 mV per tone keeps the outputs within their range and
# the product about 50 dB under tone 1's output, well above the transient's numerical floor.
TONES = (162.5e6, 187.5e6)
AMPLITUDE = 40e-3
SOURCE_RESISTANCE = 50.0


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    rundir = Path(os.environ.get("SIGNOFF_DIR", "."))
    single = "VRF rf_src 0 DC 0 SIN(0 {amplitude} {frequency})"
    if single not in bench.DECK:
        raise ValueError("the conversion deck's tone source has changed")
    deck = bench.DECK.replace(single, f"VRF rf_src mid DC 0 SIN(0 {AMPLITUDE} {TONES[0]})\n"
                                      f"VRF2 mid 0 DC 0 SIN(0 {AMPLITUDE} {TONES[1]})")

    shutil.copy(ROOT / "build" / "cosim" / "nco_cosim.vvp", rundir / "nco_cosim.vvp")
    harness = bench.harness_text(os.environ["SIGNOFF_PROCESS"])
    (rundir / "tran.sp").write_text(deck.format(
        harmonic="two-tone", frequency=TONES[0], header=header, netlist=netlist, root=ROOT,
        amplitude=AMPLITUDE, data="tran.txt", harness=harness, edges="",
        schematics=ngspice_io.schematic_includes(netlist, ["bank"], ROOT / "cells")))
    with open(rundir / "tran.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "tran.sp"], cwd=rundir, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError("ngspice failed on tran.sp, see tran.log")

    waves = ngspice_io.read_wrdata(rundir / "tran.txt")
    time, output = waves["time"], waves["v(out_p)"] - waves["v(out_n)"]
    window = conversion.WINDOW
    pin = abs(spectrum.tone_phasor(time, waves["v(rf_in)"], TONES[0], *window))
    fundamental = abs(spectrum.tone_phasor(time, output, TONES[0] - conversion.LO_FREQUENCY,
                                           *window))
    product = abs(spectrum.tone_phasor(time, output, 2 * TONES[0] - TONES[1]
                                       - conversion.LO_FREQUENCY, *window))
    pin_dbm = 10 * math.log10(pin ** 2 / (2 * SOURCE_RESISTANCE) / 1e-3)
    print(f"pin_dbm = {pin_dbm:.3f}")
    print(f"fundamental_mv = {fundamental * 1e3:.4f}")
    print(f"product_mv = {product * 1e3:.5f}")
    print(f"iip3_dbm = {pin_dbm + 20 * math.log10(fundamental / product) / 2:.3f}")


if __name__ == "__main__":
    main()

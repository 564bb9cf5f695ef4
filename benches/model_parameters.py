"""Parameter runs of the error model at one corner: weights, admittance, impedance, transfer."""
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import mismatch  # noqa: E402,I001
from meas import ngspice_io  # noqa: E402
from model import mixer_model  # noqa: E402

AC_SWEEP = "ac dec 10 1e6 1e10"
DC_SWEEP = "dc VOFF -0.15 0.15 0.005"

# Configuration 0 of the weights deck steers every group to out_n, and this one moves bit 6's
# 64 units to out_p
BIT6_CONFIG = mismatch.CONFIGS.index(6)
UNITS_ON = 64

AROUND_BANK = mismatch.AROUND_BANK

# Units on each output at code 0, where the impedance deck holds the bank
UNITS_AT_CODE_0 = 64

# The output node and the gate node with the bank held at code 0. Current into out_p and out
# from out_n gives the differential impedance; the pin gives the input transfer.
IMPEDANCE_DECK = """* output impedance and input transfer at code 0
.include {header}
.include {netlist}
{schematics}.param vdd={vdd} code=0 sign=0
.include {root}/benches/static_bank.inc
.options klu rshunt=1e9
.include {root}/benches/static_loop.inc
VRF rf_src 0 DC 0 AC 1
IP vref out_p DC 0 AC 0
IN out_n vref DC 0 AC 0
.control
* one thread: ngspice's second OpenMP thread costs half again the CPU for a tenth off the run
set num_threads=1
set wr_singlescale
set wr_vecnames
{sweep}
let transfer = v(g) / v(rf_in)
wrdata transfer.txt transfer
alter @VRF[acmag] = 0
alter @IP[acmag] = 1
alter @IN[acmag] = 1
{sweep}
let impedance = (v(out_p) - v(out_n)) / 2
wrdata impedance.txt impedance
.endc
.end
"""


def admittance_runs(index):
    """Control lines that sweep out_p's admittance with the weights deck's gate levels."""
    return ["alter @VOFF[acmag] = 0", "alter @VP[acmag] = 1", AC_SWEEP,
            f"wrdata admittance{index}.txt i(vp)",
            "alter @VP[acmag] = 0", "alter @VOFF[acmag] = 1"]


def transfer_runs():
    """The DC transfer of bit 6's slices into out_p, for the polynomial of IIP3."""
    return [DC_SWEEP, "wrdata transfer_dc.txt i(vp)"]


def run(deck, rundir, name):
    deck = Path(rundir) / deck
    with open(Path(rundir) / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=rundir, stdout=log,
                                stderr=subprocess.STDOUT)
    text = (Path(rundir) / f"{name}.log").read_text()
    if result.returncode != 0 or "rror" in text:
        raise RuntimeError(f"ngspice failed on {deck}, see {name}.log")
    return text


def weights_and_admittance(rundir, header, netlist, vdd, transfer=True):
    """Bit weights (A/V), the unit admittance step over frequency and, with transfer, the DC
    transfer of bit 6's slices (None without)."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    schematics = ngspice_io.schematic_includes(netlist, AROUND_BANK, ROOT / "cells")
    extra = {0: admittance_runs(0),
             BIT6_CONFIG: admittance_runs(1) + (transfer_runs() if transfer else [])}
    # The admittance sweeps hold g at AC ground, as the pin's 50 ohm through Cc nearly does.
    # Left on the bias alone, g would follow out_p through the gm devices' overlap.
    mismatch.write_deck(rundir / "weights.sp", header, netlist, schematics, vdd, extra=extra,
                        elements="\nCHOLD gb 0 1")
    # the deck sets wr_vecnames through its own lines
    text = (rundir / "weights.sp").read_text()
    text = text.replace(".control\n", ".control\nset wr_singlescale\nset wr_vecnames\n", 1)
    (rundir / "weights.sp").write_text(text)
    run("weights.sp", rundir, "weights")
    return read_weights_and_admittance(rundir, transfer)


def read_weights_and_admittance(rundir, transfer=True):
    rundir = Path(rundir)
    log = (rundir / "weights.log").read_text()
    weights = mismatch.bit_weights(mismatch.parse_weights(log))

    # VP carries the current out of out_p, so the node's admittance is -i(vp)
    frequency, off = ngspice_io.read_ac_wrdata(rundir / "admittance0.txt", ["i(vp)"])
    frequency_on, on = ngspice_io.read_ac_wrdata(rundir / "admittance1.txt", ["i(vp)"])
    if not np.array_equal(frequency, frequency_on):
        raise ValueError("the two admittance sweeps differ in frequency")
    step = -(on["i(vp)"] - off["i(vp)"]) / UNITS_ON

    if not transfer:
        return weights, (frequency, step), None
    sweep = ngspice_io.read_wrdata(rundir / "transfer_dc.txt", scale="v-sweep")
    return weights, (frequency, step), (sweep["v-sweep"], sweep["i(vp)"])


def impedance_and_transfer(rundir, header, netlist, vdd):
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    schematics = ngspice_io.schematic_includes(netlist, AROUND_BANK, ROOT / "cells")
    (rundir / "impedance.sp").write_text(IMPEDANCE_DECK.format(
        header=header, netlist=netlist, schematics=schematics, vdd=vdd,
        root=ROOT, sweep=AC_SWEEP))
    run("impedance.sp", rundir, "impedance")
    return read_impedance_and_transfer(rundir)


def read_impedance_and_transfer(rundir):
    rundir = Path(rundir)
    frequency, transfer = ngspice_io.read_ac_wrdata(rundir / "transfer.txt", ["transfer"])
    frequency_z, impedance = ngspice_io.read_ac_wrdata(rundir / "impedance.txt", ["impedance"])
    if not np.array_equal(frequency, frequency_z):
        raise ValueError("the impedance and transfer sweeps differ in frequency")
    return (frequency, impedance["impedance"]), (frequency, transfer["transfer"])


def interpolated(frequency, values):
    """A callable of frequency that interpolates values on a log axis, conjugate below zero.

    Below the sweep's first point the first value holds, above its last the last.
    """
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    axis = np.log(frequency)

    def value(f):
        f = np.asarray(f, dtype=float)
        at = np.log(np.clip(np.abs(f), frequency[0], frequency[-1]))
        result = np.interp(at, axis, values.real) + 1j * np.interp(at, axis, values.imag)
        return np.where(f < 0, np.conj(result), result)
    return value


def bare_impedance(admittance, impedance, units=UNITS_AT_CODE_0):
    """The output impedance with no unit path on, from one measured with units paths on.

    The impedance deck holds code 0, where every output has 64 units on it, and the model adds
    the units' admittance itself: 1/Z = 1/Z0 + units y.
    """
    frequency, step = admittance
    frequency_z, measured = impedance
    if not np.array_equal(np.asarray(frequency), np.asarray(frequency_z)):
        raise ValueError("the admittance and impedance sweeps differ in frequency")
    measured = np.asarray(measured, dtype=complex)
    return frequency_z, measured / (1 - units * np.asarray(step, dtype=complex) * measured)


def bank(weights, admittance, impedance, transfer, delays):
    return mixer_model.Bank(weights=np.asarray(weights, dtype=float),
                            delays=np.asarray(delays, dtype=float),
                            unit_admittance=interpolated(*admittance),
                            node_impedance=interpolated(*bare_impedance(admittance, impedance)),
                            input_transfer=interpolated(*transfer))

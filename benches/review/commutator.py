#!/usr/bin/env python3
"""Planned commutator behind a shared node x: HRR from the charge that x carries across.

An ideal sine-weighted current feeds x, ideal switches stand for the commutator, and the
loads are the plan's Rl and Cl. Only the capacitance at x changes between runs.
"""
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from meas import conversion, ngspice_io  # noqa: E402

DECK = """* plan commutator, Cx {cx}
.param cx={cx}
VRF rf 0 SIN(0 1 {frequency})
VMAG mag 0 PWL(0 0 {pwl_mag}) r=0
VSGN sgn 0 PWL(0 1 {pwl_sign}) r=0
BX 0 x I=1m*v(rf)*v(mag)
CX x 0 {{cx}}
SP x out_p sgn 0 swp
SN x out_n sgn 0 swn
.model swp sw vt=0.5 vh=0 ron=10 roff=1e9
.model swn sw vt=0.5 vh=0 ron=1e9 roff=10
RLP out_p 0 1.3k
RLN out_n 0 1.3k
CLP out_p 0 3p
CLN out_n 0 3p
.options method=gear reltol=1e-5
.control
* one thread: ngspice's second OpenMP thread costs half again the CPU for a tenth off the run
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 100n 0 5p
wrdata {data} v(rf) v(out_p) v(out_n)
.endc
.end
"""


def staircase(values, edge=50e-12, step=1e-9):
    """PWL points of a repeating staircase, one value per clock step."""
    points = []
    for index, value in enumerate(values):
        start = index * step
        points.append(f"{start + edge:.4g} {value}")
        points.append(f"{start + step:.4g} {value}")
    return " ".join(points)


def hrr(cx, workdir):
    gains = {}
    magnitude = [0, 90 / 127, 1, 90 / 127] * 2
    sign = [1, 1, 1, 1, 0, 0, 0, 0]
    for harmonic, frequency in conversion.RF_TONES.items():
        data = workdir / f"cx{cx}_h{harmonic}.txt"
        deck = workdir / f"cx{cx}_h{harmonic}.sp"
        deck.write_text(DECK.format(cx=cx, frequency=frequency, data=data,
                                    pwl_mag=staircase(magnitude), pwl_sign=staircase(sign)))
        subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True)
        waves = ngspice_io.read_wrdata(data)
        output = waves["v(out_p)"] - waves["v(out_n)"]
        gains[harmonic] = conversion.gain_db(waves["time"], waves["v(rf)"], output, frequency)
    return gains[1] - gains[3], gains[1] - gains[5]


def main():
    with tempfile.TemporaryDirectory() as folder:
        for cx in ("1f", "0.35p", "0.7p"):
            hrr3, hrr5 = hrr(cx, Path(folder))
            print(f"cx {cx}: hrr3_db = {hrr3:.1f}, hrr5_db = {hrr5:.1f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Datasheet plots from one run of signoff/mixer.toml and the error model (make plots)."""
import argparse
import csv
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model_parameters  # noqa: E402
from meas import conversion, edges, ngspice_io  # noqa: E402
from model import mixer_model  # noqa: E402

CORNERS = ("typical", "slow", "fast")
SIZE = (5.0, 3.2)
TYPICAL_VDD = 1.2


def figures(path):
    """The 'name = number' lines that a bench printed into its log."""
    return ngspice_io.read_figures(path)


def spectrum(run, out):
    waves = ngspice_io.read_wrdata(run / "conversion" / "typical" / "h1" / "tran.txt")
    start, stop = conversion.WINDOW
    if waves["time"][-1] < stop:
        raise ValueError(f"the run ends at {waves['time'][-1]:g} s, before the window's end")
    inside = (waves["time"] >= start) & (waves["time"] < stop)
    time = waves["time"][inside]
    output = (waves["v(out_p)"] - waves["v(out_n)"])[inside]

    # resample the adaptive time points on a 50 ps grid over the one-IF-period window
    grid = np.arange(start, stop, 50e-12)
    samples = np.interp(grid, time, output)
    amplitude = 2 * np.abs(np.fft.rfft(samples)) / grid.size
    frequency = np.fft.rfftfreq(grid.size, 50e-12)
    shown = frequency <= 1e9

    fig, axis = plt.subplots(figsize=SIZE)
    axis.plot(frequency[shown] / 1e6, 20 * np.log10(amplitude[shown] + 1e-12), lw=0.8)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("out_p - out_n (dBV)")
    axis.set_title("Output at typical, 10 mV tone at 137.5 MHz (schematic, bank extracted)",
                   fontsize=8)
    axis.set_ylim(-110, 0)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "spectrum.png", dpi=110)


def rejection(run, out, crossing=None):
    columns = {}
    for corner in CORNERS:
        columns[corner] = figures(run / "conversion" / corner / "command.log")
    if crossing is not None:
        columns["ff, 1.08 V"] = figures(crossing / "command.log")

    names = list(columns)
    position = np.arange(len(names))
    fig, axis = plt.subplots(figsize=SIZE)
    for offset, key, label in ((-0.3, "hrr3_db", "HRR3, transistors"),
                               (-0.1, "hrr5_db", "HRR5, transistors"),
                               (0.1, "model_hrr3_db", "HRR3, model"),
                               (0.3, "model_hrr5_db", "HRR5, model")):
        values = [columns[name].get(key, np.nan) for name in names]
        axis.bar(position + offset, values, width=0.2, label=label)
    axis.axhline(35, color="k", lw=0.8, ls="--")
    axis.set_title("FCW 128: transistors (schematic, bank extracted) and the error model",
                   fontsize=8)
    axis.set_xticks(position, names)
    axis.set_ylabel("rejection (dB)")
    axis.legend(fontsize=7, ncol=2, loc="lower right")
    fig.tight_layout()
    fig.savefig(out / "rejection.png", dpi=110)


def mismatch(run, out):
    samples = sorted((run / "mismatch").glob("slow_sample_*"))
    if len(samples) < 100:
        raise ValueError(f"{len(samples)} mismatch samples in {run / 'mismatch'}, 100 expected")
    dnl, model = [], []
    for sample in samples:
        printed = figures(sample / "command.log")
        dnl.append(printed["dnl_lsb"])
        model.append(printed["model_hrr3_db"])

    fig, (left, right) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]))
    left.hist(dnl, bins=20)
    left.axvline(0.5, color="k", ls="--", lw=0.8)
    left.set_xlabel("worst weight DNL (LSB)")
    left.set_ylabel("samples")
    right.hist(model, bins=20)
    right.axvline(38, color="k", ls="--", lw=0.8)
    right.set_xlabel("model HRR3, sample weights and drawn driver delays (dB)")
    fig.suptitle("100 mismatch samples at slow (DC weights, schematic with the bank extracted)",
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "mismatch.png", dpi=110)


def model_over_fcw(run, out, name):
    folder = run / "conversion" / "typical"
    weights, admittance, _ = model_parameters.read_weights_and_admittance(folder / "weights")
    impedance, transfer = model_parameters.read_impedance_and_transfer(folder / "impedance")
    waves = ngspice_io.read_wrdata(folder / "h1" / "tran.txt")
    nets = {name: waves[f"v(xmix.{name})"] for name in edges.NET_NAMES}
    delays = edges.run_steering(waves["time"], waves["v(clk)"], nets, TYPICAL_VDD,
                                conversion.WINDOW)
    bank = model_parameters.bank(weights, admittance, impedance, transfer, delays)

    words = list(range(32, 241, 8)) + [120, 127]
    words = sorted(set(words))
    hrr3 = [mixer_model.hrr_db(bank, fcw, 3) for fcw in words]
    hrr5 = [mixer_model.hrr_db(bank, fcw, 5) for fcw in words]

    fig, axis = plt.subplots(figsize=SIZE)
    axis.plot(words, hrr3, "o-", ms=3, label="HRR3")
    axis.plot(words, hrr5, "s-", ms=3, label="HRR5")
    axis.set_xlabel("FCW (LO = FCW / 1024 GHz)")
    axis.set_ylabel("model rejection (dB)")
    axis.set_title(f"Error model at typical, IF = LO / 10, parameters of the typical conversion\n"
                   f"run of the {name}", fontsize=8)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "model_fcw.png", dpi=110)


# Where each row's figure comes from
SOURCES = {
    "model_hrr3_yield": "model, sample weights",
    "model_agreement": "model against schematic",
    "iip3": "model, fitted slice",
    "model_hrr3_nominal": "model, bench edges",
    "flow_setup": "routed nco", "flow_hold": "routed nco", "flow_route": "routed nco",
    "logic_bench": "RTL", "logic_reset": "RTL",
}
TRANSISTORS = "schematic, bank extracted"


def limits():
    """Every row's limit text, in the order of the configuration files."""
    rows = {}
    for path in ("signoff/mixer.limits.toml", "signoff/mixer.toml"):
        with open(ROOT / path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                parts = []
                if "min" in spec:
                    parts.append(f"at least {spec['min']:g}")
                if "max" in spec:
                    parts.append(f"at most {spec['max']:g}")
                text = " and ".join(parts) + f" {spec.get('unit', '')}"
                if spec.get("stretch"):
                    text += " (stretch)"
                rows[spec["name"]] = text.strip()
    return rows


def results(run):
    """Every row's figure at each corner of the run, as printed text."""
    found = {}
    with open(run / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split(",")[0].strip()
            value = float(record["value"])
            if "mean of" in record["where"]:
                value = f"{100 * value:.0f}%"
            else:
                value = f"{value:.4g}"
            found.setdefault(record["row"], {})[corner] = value
    return found


def table(run, out, name):
    """doc/results_table.rst: every row at the three corners, from the run's values.csv."""
    found = results(run)
    lines = [f".. Generated by doc/plots.py from spec/values.csv of the {name}.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit",
             "     - Typical", "     - Slow", "     - Fast", "     - From"]
    for row, limit in limits().items():
        values = found.get(row, {})
        lines += [f"   * - {row}", f"     - {limit}"]
        lines += [f"     - {values.get(corner, '')}" for corner in CORNERS]
        lines.append(f"     - {SOURCES.get(row, TRANSISTORS) if values else 'not measured'}")
    (out / "results_table.rst").write_text("\n".join(lines) + "\n")


def markdown(run):
    """The same table in Markdown, for the README."""
    found = results(run)
    print("| Row | Limit | Typical | Slow | Fast | From |")
    print("|---|---|---|---|---|---|")
    for row, limit in limits().items():
        values = found.get(row, {})
        cells = " | ".join(values.get(corner, "") for corner in CORNERS)
        source = SOURCES.get(row, TRANSISTORS) if values else "not measured"
        print(f"| {row} | {limit} | {cells} | {source} |")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=ROOT / "build/signoff/mixer/spec", type=Path)
    parser.add_argument("--crossing", type=Path,
                        help="run folder of the conversion bench at a crossing")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--name", required=True,
                        help="the run, as the table names it (for example: clean-clone CI run "
                             "of 1234abc)")
    parser.add_argument("--markdown", action="store_true",
                        help="print the results table in Markdown and stop")
    options = parser.parse_args()
    if options.markdown:
        markdown(options.run)
        return
    table(options.run, options.out, options.name)
    spectrum(options.run, options.out)
    rejection(options.run, options.out, options.crossing)
    mismatch(options.run, options.out)
    model_over_fcw(options.run, options.out, options.name)


if __name__ == "__main__":
    main()

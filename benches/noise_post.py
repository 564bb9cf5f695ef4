#!/usr/bin/env python3
"""Noise figure from the static-code .noise densities that benches/noise.sp writes."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import noise  # noqa: E402


def read_densities(text):
    """Total and source-resistor output noise (V/sqrt(Hz)) of each static code, in run order."""
    total, source = [], []
    for line in text.splitlines():
        parts = line.split()
        if parts[:2] == ["static", "code"]:
            if len(parts) != 9 or parts[5] != "total" or parts[7] != "source":
                raise ValueError(f"garbled noise line: {line!r}")
            total.append(float(parts[6]))
            source.append(float(parts[8]))
    if len(total) != 8:
        raise ValueError(f"expected 8 static codes in the noise log, found {len(total)}")
    return total, source


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    total, source = read_densities(log.read_text())
    figure = noise.dsb_noise_figure_db([t**2 for t in total], [s**2 for s in source])
    print(f"nf_dsb_db = {figure:.3f}")


if __name__ == "__main__":
    main()

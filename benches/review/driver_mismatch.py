#!/usr/bin/env python3
"""Spread of the steering delays over the edges bench's mismatch samples, against the model."""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from meas import edges, ngspice_io  # noqa: E402
from model import driver_mismatch  # noqa: E402


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1
                  else ROOT / "build/review/edges_mismatch_slow/spec/edges")
    samples = sorted(folder.glob("slow_sample_*"))
    if len(samples) < 2:
        raise ValueError(f"{len(samples)} samples in {folder}, at least two are needed")
    delays = np.array([edges.steering_delays(ngspice_io.read_figures(sample / "post.log"))
                       for sample in samples])
    # each sample's own mean takes out the common shift of the clock buffer
    spread = (delays - delays.mean(axis=(1, 2, 3), keepdims=True)).std(axis=0, ddof=1)
    print(f"samples = {len(samples)}")
    for index, group in enumerate(edges.GROUPS):
        measured = 1e12 * float(np.sqrt(np.mean(spread[index] ** 2)))
        model = 1e12 * driver_mismatch.handover_sigma(index)
        print(f"sigma_ps_{group} = {measured:.3f}")
        print(f"model_sigma_ps_{group} = {model:.3f}")


if __name__ == "__main__":
    main()

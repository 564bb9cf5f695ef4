import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


mismatch = load("mismatch")
noise_post = load("noise_post")


def weight_log(weights, bleed=0.0):
    """ngspice lines as the mismatch deck prints them, for the given bit weights.

    bleed is the share of every slice's current that goes to each output it is not steered to.
    """
    total = sum(weights)
    lines = []
    for index, (to_p, to_n) in enumerate(mismatch.CONFIGS):
        on_p = weights[to_p] if to_p is not None else 0.0
        on_n = weights[to_n] if to_n is not None else 0.0
        into_p = (1 - 2 * bleed) * on_p + bleed * (total - on_p)
        into_n = (1 - 2 * bleed) * on_n + bleed * (total - on_n)
        into_d = total - into_p - into_n
        lines.append(f"weight {index} vp {-into_p:.9e}")
        lines.append(f"weight {index} vn {-into_n:.9e}")
        lines.append(f"weight {index} vd {-into_d:.9e}")
    return "\n".join(lines)


def test_weights_read_back_exactly():
    weights = [1.01, 2.0, 3.9, 8.2, 16.0, 31.5, 64.3]
    result = mismatch.bit_weights(mismatch.parse_weights(weight_log(weights)))
    assert np.allclose(result, weights, rtol=1e-8)


def test_bleed_baseline_is_taken_off():
    weights = [0.5, 2, 4, 8, 16, 32, 64]
    result = mismatch.bit_weights(mismatch.parse_weights(weight_log(weights, bleed=0.03)))
    assert np.allclose(result, 0.91 * np.array(weights), rtol=1e-8)
    assert result[0] == pytest.approx(0.455, rel=1e-8)


def test_missing_weight_fails():
    text = "\n".join(line for line in weight_log([1, 2, 4, 8, 16, 32, 64]).splitlines()
                     if not line.startswith("weight 1 vn"))
    with pytest.raises(ValueError, match="missing"):
        mismatch.parse_weights(text)


def test_garbled_weight_fails():
    text = weight_log([1, 2, 4, 8, 16, 32, 64]).replace("weight 2 vp -", "weight 2 vp x")
    with pytest.raises(ValueError):
        mismatch.parse_weights(text)


def noise_log(total, source):
    codes = [(0, 0), (90, 0), (127, 0), (90, 0), (0, 1), (90, 1), (127, 1), (90, 1)]
    return "\n".join(f"static code {c} sign {s} total {t:.6e} source {r:.6e}"
                     for (c, s), t, r in zip(codes, total, source))


def test_noise_densities_in_run_order():
    total = [1e-9 * (k + 1) for k in range(8)]
    source = [0.5e-9 * k for k in range(8)]
    read_total, read_source = noise_post.read_densities(noise_log(total, source))
    assert read_total == pytest.approx(total)
    assert read_source == pytest.approx(source)


def test_noise_with_a_code_missing_fails():
    text = "\n".join(noise_log([1e-9] * 8, [1e-9] * 8).splitlines()[:7])
    with pytest.raises(ValueError, match="expected 8"):
        noise_post.read_densities(text)


def test_garbled_noise_line_fails():
    text = noise_log([1e-9] * 8, [1e-9] * 8).replace("source", "src", 1)
    with pytest.raises(ValueError, match="garbled"):
        noise_post.read_densities(text)


@pytest.mark.parametrize("process, skipped", [("ss", True), ("tt", False), ("ff", False)])
def test_direct_solve_skipped_at_slow_only(tmp_path, monkeypatch, process, skipped):
    monkeypatch.setenv("SIGNOFF_PROCESS", process)
    deck = tmp_path / "weights.sp"
    mismatch.write_deck(deck, "header.spice", "cells.spice", "", 1.2)
    options = [line for line in deck.read_text().splitlines() if line.startswith(".options")]
    assert options == [".options klu noopiter" if skipped else ".options klu"]

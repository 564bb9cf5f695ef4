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


def weight_log(weights, bleed=0.0, skew=0.0):
    """ngspice lines as the mismatch deck prints them, for the given group weights.

    bleed is the share of every slice's current that goes to the output it is not steered to,
    and skew makes each group's out_p path that much stronger and its out_n path weaker.
    """
    lines = []
    for index, to_p in enumerate(mismatch.CONFIGS):
        into_p = into_n = 0.0
        for group, weight in enumerate(weights):
            path_p, path_n = weight * (1 + skew), weight * (1 - skew)
            if group == to_p:
                into_p += (1 - bleed) * path_p
                into_n += bleed * path_n
            else:
                into_n += (1 - bleed) * path_n
                into_p += bleed * path_p
        lines.append(f"weight {index} vp {-into_p:.9e}")
        lines.append(f"weight {index} vn {-into_n:.9e}")
    return "\n".join(lines)


GROUP_WEIGHTS = [1.01, 2.0, 3.9, 8.2, 16.0, 31.5, 64.3, 0.52, 0.47]


def test_weights_read_back_exactly():
    result = mismatch.bit_weights(mismatch.parse_weights(weight_log(GROUP_WEIGHTS)))
    assert np.allclose(result, GROUP_WEIGHTS, rtol=1e-8)


def test_weight_is_the_mean_of_the_two_paths():
    result = mismatch.bit_weights(mismatch.parse_weights(weight_log(GROUP_WEIGHTS, skew=0.1)))
    assert np.allclose(result, GROUP_WEIGHTS, rtol=1e-8)


def test_bleed_baseline_is_taken_off():
    weights = [1, 2, 4, 8, 16, 32, 64, 0.5, 0.5]
    result = mismatch.bit_weights(mismatch.parse_weights(weight_log(weights, bleed=0.03)))
    assert np.allclose(result, 0.94 * np.array(weights), rtol=1e-8)
    assert result[7] == pytest.approx(0.47, rel=1e-8)


def test_every_group_moves_once_from_a_baseline():
    assert mismatch.CONFIGS[0] is None
    assert sorted(mismatch.CONFIGS[1:]) == list(range(9))
    levels = mismatch.gate_levels(7, 1.2)
    assert levels["en_pha"] == 1.2 and levels["en_p_bha"] == 0.0
    assert levels["en_nha"] == 0.0 and levels["en_n_bha"] == 1.2
    assert levels["en_p6"] == 0.0 and levels["en_n6"] == 1.2 and levels["en_n_b6"] == 0.0
    assert len(levels) == 36


def test_missing_weight_fails():
    text = "\n".join(line for line in weight_log(GROUP_WEIGHTS).splitlines()
                     if not line.startswith("weight 1 vn"))
    with pytest.raises(ValueError, match="missing"):
        mismatch.parse_weights(text)


def test_garbled_weight_fails():
    text = weight_log(GROUP_WEIGHTS).replace("weight 2 vp -", "weight 2 vp x")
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

import math
import re
from pathlib import Path

import numpy as np
import pytest

from model import driver_mismatch

DRIVERS = Path(__file__).resolve().parents[1] / "cells" / "driver.sp"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


# Reading the chain sizes from the netlist

def spice_value(text, scope):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        return eval(text[1:-1], {"__builtins__": {}}, dict(scope))
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnumk]?)", text, re.I)
    if not match:
        raise ValueError(f"cannot read {text!r}")
    return float(match[1]) * SUFFIX.get(match[2].lower(), 1.0)


def subcircuits(text):
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = found[words[1]] = {
                "ports": [w for w in words[2:] if "=" not in w],
                "defaults": [w.split("=", 1) for w in words[2:] if "=" in w],
                "body": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current["body"].append(words)
    return found


def scope_of(cell, given):
    scope = {}
    for key, text in cell["defaults"]:
        scope[key] = spice_value(text, scope)
    scope.update(given)
    for words in cell["body"]:
        if words[0].lower() == ".param":
            key, text = " ".join(words[1:]).split("=", 1)
            scope[key.strip()] = spice_value(text, scope)
    return scope


def chain_widths(cells, name, nodes=None, given=None):
    """{net: nmos plus pmos width of the first inverter of the chain that drives it}."""
    cell = cells[name]
    nodes = nodes or {port: port for port in cell["ports"]}
    scope = scope_of(cell, given or {})
    found = {}
    for words in cell["body"]:
        if not words[0].upper().startswith("X"):
            continue
        positional = [w for w in words[1:] if "=" not in w]
        child = positional[-1]
        if child not in cells:
            continue
        params = {key: spice_value(text, scope)
                  for key, text in (w.split("=", 1) for w in words[1:] if "=" in w)}
        mapping = {port: nodes.get(net, net)
                   for port, net in zip(cells[child]["ports"], positional[:-1])}
        if child.startswith("chain_"):
            local = scope_of(cells[child], params)
            first = next(w for w in cells[child]["body"] if w[0].upper() == "XI1")
            sizes = dict(w.split("=", 1) for w in first[1:] if "=" in w)
            found[mapping["y"]] = spice_value(sizes["wn"], local) + spice_value(sizes["wp"],
                                                                                local)
        else:
            found.update(chain_widths(cells, child, mapping, params))
    return found


def test_chain_sizes_follow_the_driver_netlist():
    cells = subcircuits(DRIVERS.read_text())
    expected = []
    for k in range(7):
        widths = chain_widths(cells, f"driver_{2 ** k}")
        expected.append([widths[net] for net in driver_mismatch.NETS])

    # the split unit's driver has half A's nets first, then half B's
    ports = cells["driver_half"]["ports"]
    widths = chain_widths(cells, "driver_half")
    for half in (ports[3:7], ports[7:11]):
        assert [name[:-1] for name in half] == list(driver_mismatch.NETS)
        expected.append([widths[net] for net in half])

    assert np.array(driver_mismatch.CHAIN_FIRST) == pytest.approx(np.array(expected),
                                                                   rel=2e-3)


def test_netlist_reader_fails_on_a_garbled_size():
    text = DRIVERS.read_text().replace("driver_core n=1", "driver_core n=1x", 1)
    with pytest.raises((ValueError, NameError, SyntaxError)):
        chain_widths(subcircuits(text), "driver_1")


# Sigma

def test_stage_sigma_follows_pelgrom():
    # 1 um by 0.13 um nmos: 3.9 mV um / sqrt(0.13 um2) = 10.82 mV; 2 um pmos: 4.31 mV
    expected = 100e-12 * 1.3 / 0.55 * math.hypot(10.817e-3, 4.3146e-3) / math.sqrt(2)
    assert driver_mismatch.stage_sigma(1e-6, 2e-6) == pytest.approx(expected, rel=1e-3)
    assert driver_mismatch.stage_sigma(4e-6, 8e-6) == pytest.approx(expected / 2, rel=1e-3)


def test_handover_averages_four_paths():
    # four equal paths of sigma s give s / 2
    for group in (0, 6, 7):
        paths = [driver_mismatch.path_sigma(group, net) for net in driver_mismatch.NETS]
        assert driver_mismatch.handover_sigma(group) == pytest.approx(
            math.sqrt(sum(p ** 2 for p in paths)) / 4, rel=1e-12)
        assert min(paths) / 2 < driver_mismatch.handover_sigma(group) < max(paths) / 2 + 1e-18


def test_wider_chains_mismatch_less():
    sigmas = [driver_mismatch.handover_sigma(group) for group in range(9)]
    assert all(later < earlier for earlier, later in zip(sigmas[:7], sigmas[1:7]))
    assert 1e-12 < sigmas[6] < sigmas[0] < 3e-12

    # the halves' chains are the smallest, about two thirds of bit 0's, so they mismatch most
    assert sigmas[7] == pytest.approx(sigmas[8], rel=1e-3)
    assert sigmas[0] < sigmas[7] < 1.2 * sigmas[0]


def test_draws_repeat_by_seed_and_scale_by_group():
    first, again, other = (driver_mismatch.draw(seed) for seed in (7, 7, 8))
    assert first.shape == (9, 2, 2)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    many = np.array([driver_mismatch.draw(seed) for seed in range(400)])
    spread = many.std(axis=(0, 2, 3))
    for group in (0, 6, 8):
        assert spread[group] == pytest.approx(driver_mismatch.handover_sigma(group), rel=0.1)


@pytest.mark.parametrize("group", [-1, 9, 2.0, True])
def test_bad_group_fails(group):
    with pytest.raises((ValueError, TypeError)):
        driver_mismatch.handover_sigma(group)

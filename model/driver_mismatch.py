"""Random steering-edge delay of the slice-switch drivers, from the kit's threshold mismatch."""

import math

import numpy as np

from model.mixer_model import GROUPS

# sg13_lv threshold mismatch, V m (3.9 and 2.2 mV um, sg13g2_moslv_mismatch.lib)
AVT_NMOS = 3.9e-9
AVT_PMOS = 2.2e-9

# Switching devices between the clock and a flop output, as (nmos W, pmos W) at L = 0.13 um:
# the flop's own clock inverter and sense gate, then its qb inverter towards an nmos
# switch-gate net or its q inverter towards a pmos one (cells/driver.sp)
LENGTH = 0.13e-6
FLOP_STAGES = ((0.7e-6, 1.4e-6), (0.6e-6, 1.5e-6))
OUTPUT_Q = (0.68e-6, 1.65e-6)
OUTPUT_QB = (1.35e-6, 0.83e-6)

# Nets of a group, in the order of CHAIN_FIRST's columns
NETS = ("en_p", "en_n", "en_p_b", "en_n_b")

# First chain inverter width (nmos plus pmos, split 0.3 to 0.7) of each group's four chains,
# wfirst of cells/driver.sp from each net's wire and switch loads. Half A and half B drive
# the half slices' 1 um switches.
CHAIN_FIRST = (
    (1.114e-6, 1.142e-6, 1.177e-6, 1.200e-6),
    (1.294e-6, 1.319e-6, 1.357e-6, 1.382e-6),
    (1.565e-6, 1.618e-6, 1.647e-6, 1.660e-6),
    (1.923e-6, 1.976e-6, 1.963e-6, 1.963e-6),
    (2.660e-6, 2.907e-6, 2.702e-6, 2.674e-6),
    (4.996e-6, 5.169e-6, 4.757e-6, 4.690e-6),
    (8.377e-6, 8.544e-6, 7.671e-6, 7.028e-6),
    (0.763e-6, 0.765e-6, 0.766e-6, 0.777e-6),
    (0.761e-6, 0.765e-6, 0.766e-6, 0.779e-6),
)

# The chain runs at fanout 3: its middle stage is three times the first, split 0.3 to 0.7,
# and its final stage nine times, split about 0.35 to 0.65 into an nmos net and 0.5 to 0.5
# into a pmos one (the split follows each edge's load; these are its typical values).
MIDDLE, FINAL = 3, 9
FINAL_NMOS_SHARE = {"n": 0.35, "p": 0.5}

# Slow corner: each of these stages takes about 100 ps of the 0.6 ns from clock to handover,
# alpha-power law with alpha 1.3 and 0.55 V of overdrive at 1.08 V and -20 C.
STAGE_DELAY = 100e-12
ALPHA = 1.3
OVERDRIVE = 0.55


def threshold_sigma(avt, width, length=LENGTH):
    return avt / math.sqrt(width * length)


def stage_sigma(nmos_width, pmos_width):
    """Delay sigma of one stage, the rms of its pull-down and pull-up devices."""
    spread = math.hypot(threshold_sigma(AVT_NMOS, nmos_width),
                        threshold_sigma(AVT_PMOS, pmos_width)) / math.sqrt(2)
    return STAGE_DELAY * ALPHA * spread / OVERDRIVE


def path_sigma(group, net):
    """Delay sigma from the clock to one switch-gate net of a group."""
    first = CHAIN_FIRST[group][NETS.index(net)]
    pmos_net = net.endswith("_b")
    output = OUTPUT_Q if pmos_net else OUTPUT_QB
    share = FINAL_NMOS_SHARE["p" if pmos_net else "n"]
    final = FINAL * first
    stages = FLOP_STAGES + (output, (0.3 * first, 0.7 * first),
                            (0.3 * MIDDLE * first, 0.7 * MIDDLE * first),
                            (share * final, (1 - share) * final))
    return math.sqrt(sum(stage_sigma(*stage) ** 2 for stage in stages))


def handover_sigma(group):
    """Sigma of one group's steering handover in seconds.

    A handover is the mean of the on-going and off-going nets' edges on each of the two
    branches, so it averages the group's four independent paths.
    """
    if isinstance(group, bool) or not isinstance(group, (int, np.integer)):
        raise TypeError(f"group must be an integer index, not {group!r}")
    if not 0 <= group < GROUPS:
        raise ValueError(f"group {group} is outside 0 to {GROUPS - 1}")
    return math.sqrt(sum(path_sigma(group, net) ** 2 for net in NETS)) / len(NETS)


def draw(seed):
    """Delay offsets [group, output, event] of one mismatch sample, in the model's group order."""
    generator = np.random.default_rng(seed)
    sigmas = np.array([handover_sigma(group) for group in range(GROUPS)])
    return generator.standard_normal((GROUPS, 2, 2)) * sigmas[:, None, None]

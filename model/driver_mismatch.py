"""Random steering-edge delay of the slice-switch drivers, from the kit's threshold mismatch."""

import math

import numpy as np

BITS = 7

# sg13_lv threshold mismatch, V m (3.9 and 2.2 mV um, sg13g2_moslv_mismatch.lib)
AVT_NMOS = 3.9e-9
AVT_PMOS = 2.2e-9

# Switching devices between the clock and one switch-gate net, as (nmos W, pmos W) at
# L = 0.13 um: the flop's own clock inverter, sense gate and output inverter
# (cells/driver.sp). The chain's first inverter follows, sized per bit.
LENGTH = 0.13e-6
FLOP_STAGES = ((0.7e-6, 1.4e-6), (0.6e-6, 1.5e-6), (0.7e-6, 3.3e-6))

# First chain inverter width (nmos plus pmos) of bits 0 to 6, wfirst of cells/driver.sp
# from each driver's wire and unit loads
CHAIN_FIRST = (2.54e-6, 3.25e-6, 3.91e-6, 4.63e-6, 5.29e-6, 9.19e-6, 14.22e-6)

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


def handover_sigma(bit):
    """Sigma of one bit's steering handover in seconds.

    A handover is the mean of two nets' edges on each of the two branches, four independent
    paths, so the sigma of one path is halved.
    """
    first = CHAIN_FIRST[bit]
    stages = FLOP_STAGES + ((0.3 * first, 0.7 * first),)
    path = math.sqrt(sum(stage_sigma(*stage) ** 2 for stage in stages))
    return path / 2


def draw(seed):
    """Delay offsets [bit, output, event] of one mismatch sample."""
    generator = np.random.default_rng(seed)
    sigmas = np.array([handover_sigma(bit) for bit in range(BITS)])
    return generator.standard_normal((BITS, 2, 2)) * sigmas[:, None, None]

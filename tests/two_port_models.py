"""Ideal two-ports for the four-port tests"""

import math

IMPEDANCE = 50.0
OMEGA = 2 * math.pi * 2.45e9


def series(admittance):
    """Two-port of one element between its two ends."""
    return {"y11": admittance, "y12": -admittance, "y21": -admittance, "y22": admittance}


OPEN = series(0)

# Off series arm: 1 aF, so that no transfer is exactly zero and the hand checks still hold to 1e-6 dB
LEAK = series(1j * OMEGA * 1e-18)


def pad(loss_db):
    """Two-port of a matched 50 Ohm attenuator, from its S-parameters."""
    through = 10 ** (-loss_db / 20)
    shunt = (1 + through ** 2) / (IMPEDANCE * (1 - through ** 2))
    across = -2 * through / (IMPEDANCE * (1 - through ** 2))
    return {"y11": shunt, "y12": across, "y21": across, "y22": shunt}

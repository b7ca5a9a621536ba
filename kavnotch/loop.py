"""Ideal difference equations of the modulator loop."""

import numpy as np

FS_HZ = 29.53125e6
BAND_HZ = 388.5e3

A1 = 0.2
C1 = 0.25
B2 = -0.1417
K1, K2, B3 = 3.833, 4.000, 1.846


def run_ideal(u, v1=0.0, v2=0.0):
    """Bits (+1/-1) of the ideal loop for the input sequence u (full scale 1)."""
    u = np.asarray(u, dtype=float)
    d = np.empty(len(u))
    for n, un in enumerate(u):
        y = K1 * v1 + K2 * v2 + B3 * un
        dn = 1.0 if y > 0 else -1.0
        d[n] = dn
        v1, v2 = v1 + A1 * (un - dn), v2 + C1 * v1 + B2 * un
    return d

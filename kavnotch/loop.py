"""Ideal difference equations of the modulator loop."""

import numpy as np

FS_HZ = 29.53125e6
BAND_HZ = 388.5e3

A1 = 0.2
C1 = 0.25
B2 = -0.1417
K1, K2, B3 = 3.833, 4.000, 1.846


def run_ideal(u, v1=0.0, v2=0.0, a1=A1, c1=C1, b2=B2, k1=K1, k2=K2, b3=B3, p1=1.0, p2=1.0):
    """Bits (+1/-1) of the loop for the input sequence u (full scale 1), ideal by default.

    The coefficients and the integrator poles p1, p2 may be given, for fitted loops.
    """
    u = np.asarray(u, dtype=float)
    d = np.empty(len(u))
    for n, un in enumerate(u):
        y = k1 * v1 + k2 * v2 + b3 * un
        dn = 1.0 if y > 0 else -1.0
        d[n] = dn
        v1, v2 = p1 * v1 + a1 * (un - dn), p2 * v2 + c1 * v1 + b2 * un
    return d

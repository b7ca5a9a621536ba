"""Signal and noise transfer of the linear loop, closed from its difference equations."""

from dataclasses import dataclass

import numpy as np

from . import loop

FS_HZ = loop.FS_HZ
BAND_HZ = loop.BAND_HZ
NOTCH_HZ = 1.554e6
NOTCH_TOLERANCE = 0.02
DESIGN_B3 = loop.B3

GRID_POINTS = 4001


@dataclass(frozen=True)
class Loop:
    """Coefficients of the three difference equations, in full-scale units.

        v1[n+1] = p1 v1[n] + b1 u[n] - a1 d[n] - m1 d[n-1]
        v2[n+1] = p2 v2[n] + c1 v1[n] + b2 u[n]
        y[n]    = k1 v1[n] + k2 v2[n] + b3 u[n]

    The quantizer is taken at gain 1 (d = y + e) at the design scale b3 = 1.846. Every
    coefficient enters with the sign that it has, so a sign slip in the circuit shows.
    m1 is the part of integrator 1's DAC charge that follows the decision of the cycle
    before, so the loop carries that decision as a third state.
    """

    a1: float
    b1: float
    c1: float
    b2: float
    k1: float
    k2: float
    b3: float
    p1: float = 1.0
    p2: float = 1.0
    m1: float = 0.0

    @classmethod
    def design(cls):
        return cls(a1=loop.A1, b1=loop.A1, c1=loop.C1, b2=loop.B2,
                   k1=loop.K1, k2=loop.K2, b3=loop.B3)

    def matrices(self):
        """Closed-loop state matrices (A, B_u, B_e) and output row and feedthrough."""
        # states v1, v2 and the decision of the cycle before
        step = np.array([[self.p1, 0.0, -self.m1], [self.c1, self.p2, 0.0], [0.0, 0.0, 0.0]])
        input_gain = np.array([self.b1, self.b2, 0.0])
        feedback = np.array([-self.a1, 0.0, 1.0])
        output = np.array([self.k1, self.k2, 0.0])

        a = step + np.outer(feedback, output)
        b_u = input_gain + feedback * self.b3
        b_e = feedback
        return a, b_u, b_e, output, self.b3

    def transfers(self, f_hz):
        """STF and NTF at the frequencies f_hz (complex)."""
        a, b_u, b_e, c, d_u = self.matrices()
        z = np.exp(2j * np.pi * np.atleast_1d(np.asarray(f_hz, dtype=float)) / FS_HZ)
        stf = np.empty(z.shape, dtype=complex)
        ntf = np.empty(z.shape, dtype=complex)
        for i, zi in enumerate(z):
            resolvent = np.linalg.inv(zi * np.eye(a.shape[0]) - a)
            stf[i] = c @ resolvent @ b_u + d_u
            ntf[i] = c @ resolvent @ b_e + 1.0
        return stf, ntf

    def denominator_at_dc(self):
        """D(1) of NTF = (1 - 1/z)^2 / D(1/z), the closed-loop characteristic polynomial at z = 1."""
        a = self.matrices()[0]
        return float(np.linalg.det(np.eye(a.shape[0]) - a))

    def poles(self):
        return np.linalg.eigvals(self.matrices()[0])

    def input_offset(self, o1, o2, o3):
        """Offset at the input that o1, o2 (integrators) and o3 (quantizer) amount to at DC."""
        a, _, b_e, c, _ = self.matrices()
        states = np.linalg.solve(np.eye(a.shape[0]) - a, np.array([o1, o2, 0.0]) + b_e * o3)
        decision = c @ states + o3
        return float(decision / self.transfers(0.0)[0][0].real)


def _db(x):
    return 20.0 * np.log10(np.abs(x))


def figures(coefficients):
    """STF and NTF figures of the linear loop.

    Suppression and notch depth are taken against the gain at DC. The worst point of the
    notch band includes its edges.
    """
    if np.any(np.abs(coefficients.poles()) >= 1.0):
        raise ValueError("the linear loop is unstable with these coefficients")

    stf_dc = coefficients.transfers(0.0)[0][0]
    dc_db = float(_db(stf_dc))

    band = np.linspace(0.0, BAND_HZ, GRID_POINTS)
    stf_band = coefficients.transfers(band)[0]
    ripple = float(np.max(np.abs(_db(stf_band))))

    notch_band = np.linspace(NOTCH_HZ * (1 - NOTCH_TOLERANCE), NOTCH_HZ * (1 + NOTCH_TOLERANCE),
                             GRID_POINTS)
    stf_notch = coefficients.transfers(notch_band)[0]
    suppression = float(dc_db - np.max(_db(stf_notch)))
    depth = float(dc_db - _db(coefficients.transfers(NOTCH_HZ)[0][0]))

    beyond = np.linspace(NOTCH_HZ, FS_HZ / 2, GRID_POINTS)
    peak_beyond = float(np.max(_db(coefficients.transfers(beyond)[0])))

    whole = np.linspace(0.0, FS_HZ / 2, GRID_POINTS)
    ntf_peak = float(np.max(np.abs(coefficients.transfers(whole)[1])))

    return {
        "dc_gain_db": dc_db,
        "inband_ripple_db": ripple,
        "suppression_db": suppression,
        "notch_depth_db": depth,
        "peak_beyond_notch_db": peak_beyond,
        "ntf_oob_gain": ntf_peak,
        "ntf_d1": abs(coefficients.denominator_at_dc()),
    }

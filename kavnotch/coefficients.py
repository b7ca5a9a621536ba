"""Loop coefficients fitted to sampled states of the transistor loop."""

from dataclasses import dataclass

import numpy as np

from .measure import RecordError
from .transfer import DESIGN_B3, Loop

# A fit needs a few more cycles than its widest equation has unknowns (four).
MIN_CYCLES = 6


@dataclass(frozen=True)
class Fit:
    loop: Loop
    gain: float
    offsets: tuple
    residuals: tuple

    @property
    def offset_pct_fs(self):
        """Input-referred offset of the loop, from integrator 1, in percent of full scale."""
        return 100.0 * self.offsets[0] / self.loop.b1


def _solve(name, regressors, target):
    matrix = np.column_stack(regressors + [np.ones(target.size)])
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise RecordError(f"the pattern does not excite every term of the {name} fit")
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = target - matrix @ solution
    return solution, float(np.sqrt(np.mean(residual**2)))


def fit_loop(v1, v2, y, u, d):
    """Least-squares coefficients from one record, all in full-scale units.

    v1 and v2 hold the integrator outputs at the end of phase 1 of cycles 0 to N, and
    y, u and d the summing-node voltage, input and decision of cycles 0 to N - 1.
    The quantizer gain g is fitted and then taken out at b3 = 1.846.
    """
    arrays = {}
    for name, values in (("v1", v1), ("v2", v2), ("y", y), ("u", u), ("d", d)):
        values = np.asarray(values, dtype=float)
        if values.ndim != 1:
            raise RecordError(f"{name} is not a one-dimensional record")
        if not np.all(np.isfinite(values)):
            raise RecordError(f"{name} holds a value that is not finite")
        arrays[name] = values
    cycles = arrays["u"].size
    if cycles < MIN_CYCLES:
        raise RecordError(f"the record holds {cycles} cycles, the fit needs {MIN_CYCLES}")
    for name, size in (("v1", cycles + 1), ("v2", cycles + 1), ("y", cycles), ("d", cycles)):
        if arrays[name].size != size:
            raise RecordError(f"{name} holds {arrays[name].size} samples, expected {size}")
    if not np.all(np.abs(arrays["d"]) == 1):
        raise RecordError("d holds values other than -1 and +1")

    v1, v2, y, u, d = (arrays[k] for k in ("v1", "v2", "y", "u", "d"))
    now = slice(0, cycles)

    (b1, minus_a1, o1), r1 = _solve("integrator 1", [u, d], np.diff(v1))
    (c1, b2, o2), r2 = _solve("integrator 2", [v1[now], u], np.diff(v2))
    (q1, q2, q3, o3), r3 = _solve("quantizer", [v1[now], v2[now], u], y)
    if q3 == 0:
        raise RecordError("the quantizer shows no input path")

    scale = DESIGN_B3 / q3
    loop = Loop(a1=-minus_a1, b1=b1, c1=c1, b2=b2, k1=q1 * scale, k2=q2 * scale, b3=DESIGN_B3)
    return Fit(loop=loop, gain=float(1.0 / scale), offsets=(o1, o2, o3), residuals=(r1, r2, r3))

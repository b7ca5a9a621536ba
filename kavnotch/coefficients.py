"""Loop coefficients fitted to sampled states of the transistor loop."""

from dataclasses import dataclass

import numpy as np

from .measure import RecordError
from .transfer import DESIGN_B3, Loop

# The widest fit has five unknowns, and a fit needs a cycle beyond that.
MIN_CYCLES = 6


@dataclass(frozen=True)
class Fit:
    loop: Loop
    gain: float
    offsets: tuple
    residuals: tuple
    memory: float = 0.0

    @property
    def offset_pct_fs(self):
        """Input-referred offset of the linear loop in percent of full scale."""
        return 100.0 * self.loop.input_offset(*self.offsets)


def _solve(name, regressors, target):
    matrix = np.column_stack(regressors + [np.ones(target.size)])
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise RecordError(f"the pattern does not excite every term of the {name} fit")
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = target - matrix @ solution
    return solution, float(np.sqrt(np.mean(residual**2)))


def _checked(name, values, size):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise RecordError(f"{name} is not a one-dimensional record")
    if values.size != size:
        raise RecordError(f"{name} holds {values.size} samples, expected {size}")
    if not np.all(np.isfinite(values)):
        raise RecordError(f"{name} holds a value that is not finite")
    return values


def fit_loop(v1, v2, y, u, d, previous=None, d_before=None):
    """Least-squares coefficients from one record, all in full-scale units.

    v1 and v2 are the integrator outputs at the end of phase 1 of cycles 0 to N, and
    y, u and d the summing-node voltage, input and decision of cycles 0 to N - 1.
    The quantizer's gain g is fitted with k1, k2 and b3 and then taken out at the
    design scale, b3 = 1.846. If the quantizer's own previous decisions are given, the
    summing node's memory of them is fitted too and left out of the loop. If the
    decision of the cycle before the record is given, integrator 1's memory of the
    previous decision (m1) is fitted too and kept in the loop.
    """
    cycles = np.size(u)
    if cycles < MIN_CYCLES:
        raise RecordError(f"the record holds {cycles} cycles, the fit needs {MIN_CYCLES}")
    u = _checked("u", u, cycles)
    d = _checked("d", d, cycles)
    y = _checked("y", y, cycles)
    v1 = _checked("v1", v1, cycles + 1)
    v2 = _checked("v2", v2, cycles + 1)
    if not np.all(np.abs(d) == 1):
        raise RecordError("d holds values other than -1 and +1")
    terms = [v1[:-1], v2[:-1], u]
    if previous is not None:
        previous = _checked("previous", previous, cycles)
        if not np.all(np.abs(previous) == 1):
            raise RecordError("previous holds values other than -1 and +1")
        terms.append(previous)

    integrator1 = [u, d, v1[:-1]]
    if d_before is not None:
        if d_before not in (-1, 1):
            raise RecordError("the decision before the record is not -1 or +1")
        integrator1.append(np.concatenate([[d_before], d[:-1]]))

    # integrator leaks are fitted as p - 1
    (b1, minus_a1, leak1, *late, o1), r1 = _solve("integrator 1", integrator1, np.diff(v1))
    (c1, b2, leak2, o2), r2 = _solve("integrator 2", [v1[:-1], u, v2[:-1]], np.diff(v2))
    (q1, q2, q3, *memory, o3), r3 = _solve("quantizer", terms, y)
    if abs(q3) < 1e-9:
        raise RecordError("the summing node shows no input path")

    scale = DESIGN_B3 / q3
    loop = Loop(a1=-minus_a1, b1=b1, c1=c1, b2=b2, k1=q1 * scale, k2=q2 * scale,
                b3=DESIGN_B3, p1=1.0 + leak1, p2=1.0 + leak2, m1=-sum(late))
    return Fit(loop=loop, gain=float(q3 / DESIGN_B3), offsets=(o1, o2, o3 * scale),
               residuals=(r1, r2, r3), memory=float(sum(memory) * scale))

import pathlib

import numpy as np
import pytest

from benches import stf
from kavnotch.coefficients import fit_loop
from kavnotch.measure import RecordError
from kavnotch.transfer import DESIGN_B3

CASES = pathlib.Path(__file__).parent / "cases"


@pytest.fixture
def case_pattern(monkeypatch):
    monkeypatch.setattr(stf, "INPUT", CASE_INPUT)
    monkeypatch.setattr(stf, "DECISION", CASE_DECISION)
    monkeypatch.setattr(stf, "FIRST_CYCLE", CASE_FIRST_CYCLE)

# The case records hold this pattern, started at this cycle, run through these coefficients.
CASE_INPUT = [-0.4, 0.2, 0.4, -0.2, 0.4, 0.4, 0.2, 0.2]
CASE_DECISION = [-1, 1, 1, 1, 1, -1, -1, 1]
CASE_FIRST_CYCLE = 4
KNOWN = {"p1": 0.998, "b1": 0.205, "a1": 0.21, "p2": 0.9995, "c1": 0.24, "b2": -0.15}
GAIN, K1, K2, B3, MEMORY = 0.1, 3.7, 4.1, 1.846, -8e-4
OFFSETS = (1e-3, -5e-4, 2e-4)


def synthetic(u, d, v1_start=0.01, v2_start=-0.02):
    n = len(u)
    v1 = np.zeros(n + 1)
    v2 = np.zeros(n + 1)
    v1[0], v2[0] = v1_start, v2_start
    for i in range(n):
        v1[i + 1] = KNOWN["p1"] * v1[i] + KNOWN["b1"] * u[i] - KNOWN["a1"] * d[i] + OFFSETS[0]
        v2[i + 1] = KNOWN["p2"] * v2[i] + KNOWN["c1"] * v1[i] + KNOWN["b2"] * u[i] + OFFSETS[1]
    y = np.zeros(n)
    previous = np.ones(n)
    for i in range(n):
        y[i] = GAIN * (K1 * v1[i] + K2 * v2[i] + B3 * u[i]) + OFFSETS[2] + MEMORY * previous[i]
        if i + 1 < n:
            previous[i + 1] = np.sign(y[i])
    return v1, v2, y, previous


def check_known(fit):
    for name, value in KNOWN.items():
        assert getattr(fit.loop, name) == pytest.approx(value, rel=1e-6), name
    assert fit.loop.b3 == DESIGN_B3
    assert fit.loop.k1 == pytest.approx(K1 * DESIGN_B3 / B3, rel=1e-6)
    assert fit.loop.k2 == pytest.approx(K2 * DESIGN_B3 / B3, rel=1e-6)
    assert fit.gain == pytest.approx(GAIN * B3 / DESIGN_B3, rel=1e-6)
    assert fit.offsets[0] == pytest.approx(OFFSETS[0], rel=1e-5)
    assert fit.memory == pytest.approx(MEMORY * DESIGN_B3 / (GAIN * B3), rel=1e-5)
    assert max(fit.residuals) < 1e-9


def test_fit_reads_back_known_coefficients():
    v1, v2, y, previous = synthetic(stf.INPUT, stf.DECISION)
    check_known(fit_loop(v1, v2, y, stf.INPUT, stf.DECISION, previous))


def test_fit_reads_back_the_case_record(case_pattern):
    v1, v2, y, previous = stf.sample(CASES / "stf_record.dat", 0.5, 1.2)
    fit = fit_loop(v1, v2, y, CASE_INPUT, CASE_DECISION, previous)
    check_known(fit)
    assert fit.loop.b2 < 0


def test_memory_left_out_of_the_fit_shows_in_the_residual():
    v1, v2, y, _ = synthetic(stf.INPUT, stf.DECISION)
    fit = fit_loop(v1, v2, y, stf.INPUT, stf.DECISION)
    assert fit.memory == 0
    assert fit.residuals[2] > 1e-5


def test_offset_follows_integrator_1():
    v1, v2, y, previous = synthetic(stf.INPUT, stf.DECISION)
    fit = fit_loop(v1, v2, y, stf.INPUT, stf.DECISION, previous)
    assert fit.offset_pct_fs == pytest.approx(100 * fit.loop.input_offset(*fit.offsets))
    assert fit.offset_pct_fs != 0


def test_truncated_case_record_is_refused(case_pattern):
    with pytest.raises(RecordError, match="ends at"):
        stf.sample(CASES / "stf_record_truncated.dat", 0.5, 1.2)


def test_garbled_case_record_is_refused(case_pattern):
    with pytest.raises(RecordError, match="not numeric"):
        stf.sample(CASES / "stf_record_garbled.dat", 0.5, 1.2)


def test_short_state_record_is_refused():
    v1, v2, y, _ = synthetic(stf.INPUT, stf.DECISION)
    with pytest.raises(RecordError, match="v2 holds 8 samples, expected 9"):
        fit_loop(v1, v2[:-1], y, stf.INPUT, stf.DECISION)


def test_too_few_cycles_are_refused():
    u, d = stf.INPUT[:4], stf.DECISION[:4]
    v1, v2, y, _ = synthetic(u, d)
    with pytest.raises(RecordError, match="4 cycles"):
        fit_loop(v1, v2, y, u, d)


def test_decisions_must_be_bits():
    v1, v2, y, _ = synthetic(stf.INPUT, stf.DECISION)
    d = np.array(stf.DECISION, dtype=float)
    d[3] = 0.5
    with pytest.raises(RecordError, match="-1 and \\+1"):
        fit_loop(v1, v2, y, stf.INPUT, d)


def test_non_finite_sample_is_refused():
    v1, v2, y, _ = synthetic(stf.INPUT, stf.DECISION)
    y[2] = np.nan
    with pytest.raises(RecordError, match="not finite"):
        fit_loop(v1, v2, y, stf.INPUT, stf.DECISION)


def test_pattern_without_input_steps_is_refused():
    u = [0.2] * len(stf.INPUT)
    v1, v2, y, _ = synthetic(u, stf.DECISION)
    with pytest.raises(RecordError, match="does not excite"):
        fit_loop(v1, v2, y, u, stf.DECISION)


def test_deck_loads_the_run_header_and_netlist():
    text = stf.deck("/run/header.spice", "/run/cells.spice", 1.2, 0.6, 0.5)
    assert ".include /run/header.spice" in text
    assert ".include /run/cells.spice" in text
    assert "save " + " ".join(stf.NODES) in text


def test_quantizer_level_between_the_rails_is_refused(case_pattern, tmp_path):
    lines = (CASES / "stf_record.dat").read_text().splitlines()
    for row in (4, 5):
        fields = lines[row].split()
        fields[-1] = "6.0e-01"
        lines[row] = "  ".join(fields)
    record = tmp_path / "stf.dat"
    record.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match="of VDD"):
        stf.sample(record, 0.5, 1.2)

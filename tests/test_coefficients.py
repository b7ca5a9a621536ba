import pathlib

import numpy as np
import pytest

from benches import stf
from kavnotch.coefficients import fit_loop
from kavnotch.measure import RecordError
from kavnotch.transfer import DESIGN_B3, figures

CASES = pathlib.Path(__file__).parent / "cases"


@pytest.fixture
def case_pattern(monkeypatch):
    monkeypatch.setattr(stf, "INPUT", CASE_INPUT)
    monkeypatch.setattr(stf, "DECISION", CASE_DECISION)


def read_case(name):
    record = stf.read_record(CASES / name, CASE_FIRST_CYCLE)
    return stf.sample(record, 0.5, 1.2, CASE_FIRST_CYCLE)

# The case records hold this pattern, started at this cycle, run through these coefficients.
CASE_INPUT = [-0.4, 0.2, 0.4, -0.2, 0.4, 0.4, 0.2, 0.2]
CASE_DECISION = [-1, 1, 1, 1, 1, -1, -1, 1]
CASE_FIRST_CYCLE = 4
KNOWN = {"p1": 0.998, "b1": 0.205, "a1": 0.21, "p2": 0.9995, "c1": 0.24, "b2": -0.15}
GAIN, K1, K2, B3, MEMORY = 0.1, 3.7, 4.1, 1.846, -8e-4
OFFSETS = (1e-3, -5e-4, 2e-4)


def synthetic(u, d, v1_start=0.01, v2_start=-0.02, m1=0.0, d_before=-1):
    n = len(u)
    v1 = np.zeros(n + 1)
    v2 = np.zeros(n + 1)
    v1[0], v2[0] = v1_start, v2_start
    d_previous = [d_before] + list(d[:-1])
    for i in range(n):
        v1[i + 1] = (KNOWN["p1"] * v1[i] + KNOWN["b1"] * u[i] - KNOWN["a1"] * d[i]
                     - m1 * d_previous[i] + OFFSETS[0])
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
    v1, v2, y, previous = read_case("stf_record.dat")
    fit = fit_loop(v1, v2, y, CASE_INPUT, CASE_DECISION, previous)
    check_known(fit)
    assert fit.loop.b2 < 0


def test_memory_left_out_of_the_fit_shows_in_the_residual():
    v1, v2, y, _ = synthetic(stf.INPUT, stf.DECISION)
    fit = fit_loop(v1, v2, y, stf.INPUT, stf.DECISION)
    assert fit.memory == 0
    assert fit.residuals[2] > 1e-5


def test_fit_reads_back_the_dac_memory():
    v1, v2, y, previous = synthetic(stf.INPUT, stf.DECISION, m1=1e-3, d_before=1)
    fit = fit_loop(v1, v2, y, stf.INPUT, stf.DECISION, previous, d_before=1)
    check_known(fit)
    assert fit.loop.m1 == pytest.approx(1e-3, rel=1e-6)


def test_dac_memory_left_out_of_the_fit_moves_the_dc_gain():
    v1, v2, y, previous = synthetic(stf.INPUT, stf.DECISION, m1=1e-3)
    plain = fit_loop(v1, v2, y, stf.INPUT, stf.DECISION, previous)
    assert plain.residuals[0] > 1e-5
    full = fit_loop(v1, v2, y, stf.INPUT, stf.DECISION, previous, d_before=-1)
    assert max(full.residuals) < 1e-9
    assert figures(plain.loop)["dc_gain_db"] != pytest.approx(figures(full.loop)["dc_gain_db"], abs=0.01)


def test_decision_before_the_record_must_be_a_bit():
    v1, v2, y, previous = synthetic(stf.INPUT, stf.DECISION)
    with pytest.raises(RecordError, match="before the record"):
        fit_loop(v1, v2, y, stf.INPUT, stf.DECISION, previous, d_before=0)


def test_offset_follows_integrator_1():
    v1, v2, y, previous = synthetic(stf.INPUT, stf.DECISION)
    fit = fit_loop(v1, v2, y, stf.INPUT, stf.DECISION, previous)
    assert fit.offset_pct_fs == pytest.approx(100 * fit.loop.input_offset(*fit.offsets))
    assert fit.offset_pct_fs != 0


def test_truncated_case_record_is_refused(case_pattern):
    with pytest.raises(RecordError, match="ends at"):
        read_case("stf_record_truncated.dat")


def test_garbled_case_record_is_refused(case_pattern):
    with pytest.raises(RecordError, match="not numeric"):
        read_case("stf_record_garbled.dat")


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
    text = stf.deck("/run/header.spice", "/run/cells.spice", 1.2, 0.6, 0.5, 4)
    assert ".include /run/header.spice" in text
    assert ".include /run/cells.spice" in text
    assert "save " + " ".join(stf.NODES) in text
    assert "wrdata stf4.dat" in text


def test_deck_ends_reset_and_the_run_with_the_start():
    for first in stf.STARTS:
        text = stf.deck("/run/header.spice", "/run/cells.spice", 1.2, 0.6, 0.5, first)
        stop = (first + len(stf.INPUT)) * stf.PERIOD
        assert f".tran 1n {stop:.6e}" in text
        t_rst = (first - 0.4) * stf.PERIOD
        assert f"VRST rst 0 PWL(0.000000e+00 1.2 {t_rst:.6e} 1.2" in text


def test_decisions_alternate_in_reset_and_end_on_minus_one():
    for first in stf.STARTS:
        assert [stf.decision_in(k, first) for k in range(first - 3, first)] == [-1, 1, -1]
        assert [stf.decision_in(first + n, first) for n in range(len(stf.DECISION))] == stf.DECISION


def boost_record(levels, first):
    """P2X high in every phase 2 at the given levels (one a cycle from cycle 0), low in phase 1."""
    t = np.arange(0.0, stf.stop_time(first) + 1e-12, 0.5e-9)
    phase = (t / stf.PERIOD) % 1.0
    cycle = np.floor(t / stf.PERIOD).astype(int)
    p2x = np.where(phase < 0.5, np.asarray(levels)[np.minimum(cycle, len(levels) - 1)], 0.5)
    return {"time": t, "v(p2x)": p2x}


def test_boost_shortfall_compares_the_cycle_before_the_fit_with_the_last():
    first = 4
    levels = [0.8, 1.0, 1.1, 1.14] + [1.2] * 12
    assert stf.boost_shortfall(boost_record(levels, first), first) == pytest.approx(0.05, rel=1e-9)
    levels[3] = 1.17
    assert stf.boost_shortfall(boost_record(levels, first), first) == pytest.approx(0.025, rel=1e-9)


def test_boost_shortfall_needs_phase_2_in_the_record():
    record = boost_record([1.2] * 16, 4)
    short = {name: values[record["time"] < 3.2 * stf.PERIOD] for name, values in record.items()}
    with pytest.raises(RecordError, match="no phase 2"):
        stf.boost_shortfall(short, 4)


def test_quantizer_level_between_the_rails_is_refused(case_pattern, tmp_path):
    lines = (CASES / "stf_record.dat").read_text().splitlines()
    column = lines[0].split().index("v(dq)")
    for row in (4, 5):
        fields = lines[row].split()
        fields[column] = "6.0e-01"
        lines[row] = "  ".join(fields)
    path = tmp_path / "stf.dat"
    path.write_text("\n".join(lines) + "\n")
    record = stf.read_record(path, CASE_FIRST_CYCLE)
    with pytest.raises(RecordError, match="of VDD"):
        stf.sample(record, 0.5, 1.2, CASE_FIRST_CYCLE)

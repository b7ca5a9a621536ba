import dataclasses
import json
from dataclasses import replace

import numpy as np
import pytest

from kavnotch import loop, spectrum
from kavnotch.model import Parameters, im3, model_summary, simulate, sndr_peak
from kavnotch.transfer import Loop

FS = loop.FS_HZ


def tone(n, level_dbfs, k, phase=0.3, settle=0):
    return 10 ** (level_dbfs / 20) * np.cos(2 * np.pi * k * np.arange(-settle, n) / n + phase)


# loop equations

def test_ideal_model_gives_the_loop_equations_bits():
    n = 2**14
    inputs = np.array([tone(n, level, 107) for level in (-40, -20, -6, -2, -1)] + [np.full(n, 0.25)])
    batch = simulate(Parameters.ideal(), inputs)
    assert batch.shape == inputs.shape
    for u, bits in zip(inputs, batch):
        assert np.array_equal(bits, loop.run_ideal(u))
    assert np.array_equal(simulate(Parameters.ideal(), inputs[2]), batch[2])


def test_ideal_model_reads_the_loop_equations_sndr():
    n = 2**16
    u = tone(n, -6, 431, settle=1024)
    model = spectrum.sndr_db(simulate(Parameters.ideal(), u)[1024:], 431 * FS / n)
    equations = spectrum.sndr_db(loop.run_ideal(u)[1024:], 431 * FS / n)
    assert model == pytest.approx(equations, abs=0.5)


def test_finite_gain_leaks_by_load_over_gain():
    gain = 1000.0
    params = Parameters(ota1_error=(0.0, 1 / gain), ota2_error=(0.0, 2 / gain))
    u = np.random.default_rng(1).uniform(-0.5, 0.5, 512)
    bits, states = simulate(params, u, states=True)
    v1, v2 = states["v1"], states["v2"]
    charge1 = params.b1 * u[:-1] - params.a1 * bits[:-1]
    charge2 = params.c1 * v1[:-1] + params.b2 * u[:-1]
    linear = params.linear_loop()
    assert linear.p1 == pytest.approx(1 - 0.2 / gain, abs=1e-6)
    assert linear.p2 == pytest.approx(1 - 2 * 0.3917 / gain, abs=1e-5)
    assert v1[1:] == pytest.approx(linear.p1 * v1[:-1] + charge1 / (1 + 1.2 / gain), abs=1e-10)
    assert v2[1:] == pytest.approx(linear.p2 * v2[:-1] + charge2 / (1 + 2 * 1.3917 / gain), abs=1e-10)


def test_nonlinear_gain_balances_the_summing_node_charge():
    error = (2e-4, 1e-3, 0.0, 0.05)
    params = Parameters(ota1_error=error)
    u = np.random.default_rng(2).uniform(-0.6, 0.6, 512)
    bits, states = simulate(params, u, states=True)

    def e(v):
        return np.polynomial.polynomial.polyval(v * 0.5, error) / 0.5

    v1 = states["v1"]
    left = v1[1:] + 1.2 * e(v1[1:])
    right = v1[:-1] + e(v1[:-1]) + 0.2 * u[:-1] - 0.2 * bits[:-1]
    assert left == pytest.approx(right, abs=1e-8)
    assert np.max(np.abs(e(v1))) > 1e-4


def one_step(params, sign):
    # v2 forces the decision against the input, so integrator 1 takes a step of 0.38 FS
    _, states = simulate(params, np.array([0.9, 0.0]) * sign, v2=-sign, states=True)
    return states["v1"][1]


@pytest.mark.parametrize("sign", [1, -1])
def test_linear_settling_leaves_the_lost_charge(sign):
    tau = 2e-9
    params = Parameters(tau1=tau)
    step = 0.38 * 0.5
    left = step * np.exp(-15.3e-9 / tau)
    assert one_step(params, sign) == pytest.approx(sign * (0.38 - left * (0.2 / 1.2) / 0.5), rel=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("slew", [50e6, 5e6])
def test_slewing_step(sign, slew):
    tau = 2e-9
    params = Parameters(tau1=tau, slew1=slew)
    step = 0.38 * 0.5
    t_slew = step / slew - tau
    if t_slew < 15.3e-9:
        left = slew * tau * np.exp(-(15.3e-9 - t_slew) / tau)
    else:
        left = step - slew * 15.3e-9
    assert one_step(params, sign) == pytest.approx(sign * (0.38 - left * (0.2 / 1.2) / 0.5), rel=1e-12)


def test_slew_at_its_limit_matches_linear_settling():
    tau = 2e-9
    step = 0.38 * 0.5
    linear = one_step(Parameters(tau1=tau), 1)
    assert one_step(Parameters(tau1=tau, slew1=step / tau * 1.000001), 1) == pytest.approx(linear, rel=1e-9)
    assert one_step(Parameters(tau1=tau, slew1=step / tau * 0.999999), 1) == pytest.approx(linear, rel=1e-9)


@pytest.mark.parametrize("d_prev", [1, -1])
def test_hysteresis_leans_towards_the_last_decision(d_prev):
    # y is -0.01 without the lean
    params = Parameters(q_hysteresis=0.02)
    bits = simulate(params, np.zeros(1), v1=-0.01 / loop.K1, d_prev=d_prev)
    assert bits[0] == d_prev


def test_offset_adds_to_the_summing_node():
    assert simulate(Parameters(q_offset=0.02), np.zeros(1), v1=-0.01 / loop.K1)[0] == 1
    assert simulate(Parameters(q_offset=-0.02), np.zeros(1), v1=0.01 / loop.K1)[0] == -1
    assert simulate(Parameters(), np.zeros(1))[0] == 1


def test_memory_of_the_decision_before():
    params = Parameters(m1=0.01)
    u = np.random.default_rng(3).uniform(-0.5, 0.5, 64)
    bits, states = simulate(params, u, d_prev=1, states=True)
    before = np.concatenate([[1.0], bits[:-1]])
    expected = states["v1"][:-1] + 0.2 * u[:-1] - 0.2 * bits[:-1] - 0.01 * before[:-1]
    assert states["v1"][1:] == pytest.approx(expected, abs=1e-14)


def test_noise_sources_have_their_rms_and_seed():
    params = Parameters(noise1=1e-3, noise2=2e-3, noise_q=4e-3)
    u = tone(8192, -6, 50)
    bits, states = simulate(params, u, seed=7, states=True)
    v1, v2, y = states["v1"], states["v2"], states["y"]
    w1 = (np.diff(v1) - 0.2 * u[:-1] + 0.2 * bits[:-1]) / 0.2
    w2 = (np.diff(v2) - 0.25 * v1[:-1] - params.b2 * u[:-1]) / 0.25
    wq = y - loop.K1 * v1 - loop.K2 * v2 - loop.B3 * u
    assert [w.std() for w in (w1, w2, wq)] == pytest.approx([1e-3, 2e-3, 4e-3], rel=0.05)
    assert np.array_equal(simulate(params, u, seed=7), bits)
    assert not np.array_equal(simulate(params, u, seed=8), bits)
    # each source keeps its own stream
    bits, states = simulate(replace(params, noise2=0.0, noise_q=0.0), u, seed=7, states=True)
    alone = (np.diff(states["v1"]) - 0.2 * u[:-1] + 0.2 * bits[:-1]) / 0.2
    assert alone == pytest.approx(w1, abs=1e-12)


def test_simulate_refuses_a_shapeless_input():
    with pytest.raises(ValueError):
        simulate(Parameters(), np.zeros((2, 3, 4)))
    with pytest.raises(ValueError):
        simulate(Parameters(), np.zeros(0))


def test_ideal_linear_loop_is_the_design_loop():
    assert Parameters.ideal().linear_loop() == Loop.design()


# figures of the ideal loop

@pytest.fixture(scope="module")
def ideal_summary():
    return model_summary(Parameters.ideal(), seed=1)


def test_ideal_peak_sndr(ideal_summary):
    assert ideal_summary["sndr_peak_db"] == pytest.approx(58.8, abs=1.0)
    assert -4.0 <= ideal_summary["sndr_peak_level_dbfs"] <= -1.0


def test_ideal_quantizer_gain(ideal_summary):
    assert ideal_summary["quantizer_gain_m2"] == pytest.approx(1.4, abs=0.1)
    assert ideal_summary["quantizer_gain_m20"] == pytest.approx(2.0, abs=0.1)


def test_ideal_time_domain_stf_beyond_the_notch(ideal_summary):
    assert ideal_summary["stf_td_m6_db"] == pytest.approx(7.0, abs=1.0)
    assert 11.0 <= ideal_summary["stf_td_m12_db"] <= 14.0
    assert 18.0 <= ideal_summary["stf_td_m20_db"] <= 20.0


def test_ideal_im3_sits_at_the_floor(ideal_summary):
    assert ideal_summary["im3_dbc"] < -75.0
    assert ideal_summary["im3_dbc"] <= ideal_summary["im3_floor_dbc"] + 3.0
    assert ideal_summary["im3_ideal_dbc"] == ideal_summary["im3_dbc"]
    assert ideal_summary["im3_bin_worst_dbc"] > ideal_summary["im3_dbc"]


def test_sweep_peak_in_either_level_order():
    forward = sndr_peak(Parameters.ideal(), levels_dbfs=(-30.0, -6.0), n=2**14 * 4, seed=2)
    backward = sndr_peak(Parameters.ideal(), levels_dbfs=(-6.0, -30.0), n=2**14 * 4, seed=2)
    assert forward.peak_level_dbfs == backward.peak_level_dbfs == -6.0
    assert forward.peak_db == pytest.approx(np.max(forward.sndr_db))


def test_sweep_keeps_the_bits_of_each_level():
    n = 2**14 * 4
    sweep = sndr_peak(Parameters.ideal(), levels_dbfs=(-30.0, -6.0), n=n, seed=2)
    assert sweep.bits.shape == (2, n)
    k = spectrum.nearest_bin(spectrum.WANTED_HZ, n)
    assert spectrum.sndr_db(sweep.bits[1], k * FS / n) == pytest.approx(sweep.peak_db, abs=1e-9)


# IM3 of a loop with a strong cubic term in OTA 1, on short records

SHORT = 2**14
SHORT_BINS = (108, 856, 1512)
CUBIC = Parameters(ota1_error=(0.0, 1e-3, 0.0, 2.0))


@pytest.fixture(scope="module")
def cubic_im3():
    cases = {"all": (-20.0, -12.0, -12.0), "wanted": (-20.0, None, None), "first": (None, -12.0, None),
             "second": (None, None, -12.0), "interferers": (None, -12.0, -12.0)}
    return {name: im3(CUBIC, seed=1, bins=SHORT_BINS, n=SHORT, levels_dbfs=levels)
            for name, levels in cases.items()}


def test_cubic_product_stands_above_its_floor(cubic_im3):
    result = cubic_im3["all"]
    assert result["im3_dbc"] > result["im3_floor_dbc"] + 20.0


@pytest.mark.parametrize("alone", ["wanted", "first", "second"])
def test_each_tone_alone_gives_a_product_at_the_floor(cubic_im3, alone):
    result = cubic_im3[alone]
    assert result["im3_dbc"] <= result["im3_floor_dbc"] + 6.0
    assert result["im3_dbc"] < cubic_im3["all"]["im3_dbc"] - 25.0


def test_interferers_alone_give_the_same_product(cubic_im3):
    with_wanted, without = cubic_im3["all"], cubic_im3["interferers"]
    assert without["im3_dbc"] == pytest.approx(with_wanted["im3_dbc"], abs=1.0)
    assert without["product_phase"] == pytest.approx(with_wanted["product_phase"], abs=0.1)


# parameters.json

FITTED = Parameters(a1=0.203, b1=0.2028, m1=2e-4, ota1_error=(0.0, 1.7e-3, 0.0, 5e-4), tau1=2e-9,
                    slew1=1.6e8, swing1=0.9, q_offset=1e-3, noise1=6e-4)


def write_json(path, values):
    path.write_text(json.dumps(values))
    return path


def test_parameters_round_trip_through_json(tmp_path):
    path = write_json(tmp_path / "parameters.json", dataclasses.asdict(FITTED))
    assert Parameters.from_json(path) == FITTED
    assert Parameters.from_json(path).ota1_error == (0.0, 1.7e-3, 0.0, 5e-4)


def test_parameters_keep_infinity(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(dataclasses.asdict(Parameters.ideal())))
    assert "Infinity" in path.read_text()
    assert Parameters.from_json(path) == Parameters.ideal()


def test_missing_parameter_fails_unless_allowed(tmp_path):
    values = dataclasses.asdict(FITTED)
    del values["swing1"]
    path = write_json(tmp_path / "parameters.json", values)
    with pytest.raises(ValueError, match="swing1"):
        Parameters.from_json(path)
    with pytest.warns(UserWarning, match="swing1"):
        params = Parameters.from_json(path, missing_ok=True)
    assert params == replace(FITTED, swing1=np.inf)


@pytest.mark.parametrize("change", [{"gain1": 1.0}, {"a1": "0.2"}, {"a1": None}, {"a1": float("nan")},
                                    {"ota1_error": 0.001}, {"ota1_error": [0.0, "x"]}, {"tau1": True}])
def test_garbled_parameters_fail(tmp_path, change):
    values = dataclasses.asdict(FITTED)
    values.update(change)
    with pytest.raises(ValueError):
        Parameters.from_json(write_json(tmp_path / "parameters.json", values))


@pytest.mark.parametrize("text", ["", "{\"a1\": 0.2", "[0.2]"])
def test_unreadable_parameters_fail(tmp_path, text):
    path = tmp_path / "parameters.json"
    path.write_text(text)
    with pytest.raises(ValueError):
        Parameters.from_json(path)
    with pytest.raises(ValueError):
        Parameters.from_json(tmp_path / "absent.json")

import numpy as np
import pytest

from kavnotch.transfer import FS_HZ, NOTCH_HZ, Loop, figures


def db(x):
    return 20 * np.log10(np.abs(x))


def test_design_loop_has_the_planned_transfer_functions():
    loop = Loop.design()
    f = np.array([0.05, 0.13, 0.29, 0.41]) * FS_HZ
    z = np.exp(2j * np.pi * f / FS_HZ)
    denominator = z**2 - 1.2333 * z + 0.4333
    stf, ntf = loop.transfers(f)
    assert ntf == pytest.approx((z - 1) ** 2 / denominator, rel=1e-3)
    assert stf == pytest.approx(1.846 * (z**2 - 1.8917 * z + 1) / denominator, abs=1e-3)


def test_design_loop_figures():
    result = figures(Loop.design())
    assert result["dc_gain_db"] == pytest.approx(0.0, abs=1e-9)
    assert result["inband_ripple_db"] == pytest.approx(0.6, abs=0.01)
    assert result["suppression_db"] == pytest.approx(28.9, abs=0.05)
    assert result["peak_beyond_notch_db"] == pytest.approx(8.6, abs=0.05)
    assert result["ntf_oob_gain"] == pytest.approx(1.5, abs=1e-3)
    assert result["ntf_d1"] == pytest.approx(0.2, abs=1e-9)
    assert result["notch_depth_db"] > 60


def test_stf_at_band_edge_and_half_rate():
    stf, _ = Loop.design().transfers([388.5e3, FS_HZ / 2])
    assert db(stf) == pytest.approx([-0.6, 8.6], abs=0.05)


def test_unit_counts_give_the_planned_notch():
    # Cs1:Ci1 4:20, C21:C22:Ci2 7:4:28, Cq1:Cq2:Cq3 25:26:12
    b3 = 1.846
    loop = Loop(a1=0.2, b1=0.2, c1=7 / 28, b2=-4 / 28, k1=b3 * 25 / 12, k2=b3 * 26 / 12, b3=b3)
    result = figures(loop)
    assert result["suppression_db"] == pytest.approx(28.7, abs=0.1)
    assert result["notch_depth_db"] == pytest.approx(49.8, abs=0.1)


def test_uncrossed_feedforward_turns_the_notch_into_a_peak():
    design = Loop.design()
    uncrossed = Loop(**{**vars(design), "b2": -design.b2})
    result = figures(uncrossed)
    assert result["suppression_db"] < 0
    assert db(uncrossed.transfers(NOTCH_HZ)[0][0]) == pytest.approx(4.5, abs=0.2)


def test_input_gain_sets_the_dc_gain():
    loop = Loop(**{**vars(Loop.design()), "b1": 0.2 * 10 ** (0.05 / 20)})
    assert figures(loop)["dc_gain_db"] == pytest.approx(0.05, abs=1e-9)


def test_offset_of_ideal_integrators_comes_from_integrator_1_alone():
    loop = Loop.design()
    assert loop.input_offset(1e-3, 0.0, 0.0) == pytest.approx(1e-3 / 0.2, rel=1e-9)
    assert loop.input_offset(0.0, 1e-3, 1e-3) == pytest.approx(0.0, abs=1e-12)


def test_leaky_integrators_keep_the_dc_gain_below_one():
    loop = Loop(**{**vars(Loop.design()), "p1": 0.99, "p2": 0.99})
    assert figures(loop)["dc_gain_db"] < 0
    # (1 - p1 + a1 k1)(1 - p2) + a1 k2 c1
    assert loop.denominator_at_dc() == pytest.approx(0.7766 * 0.01 + 0.2, rel=1e-9)


def test_dac_memory_is_part_of_the_dc_feedback():
    # With ideal integrators the DC gain is b1 / (a1 + m1), however the charge is split.
    split = Loop(**{**vars(Loop.design()), "a1": 0.198, "m1": 0.002})
    assert figures(split)["dc_gain_db"] == pytest.approx(0.0, abs=1e-9)
    late = Loop(**{**vars(Loop.design()), "m1": 0.002})
    assert figures(late)["dc_gain_db"] == pytest.approx(20 * np.log10(0.2 / 0.202), abs=1e-9)


def test_dac_memory_adds_a_state_without_moving_the_design_loop():
    design = Loop.design()
    assert design.matrices()[0].shape == (3, 3)
    assert sorted(np.abs(design.poles()))[0] == pytest.approx(0.0, abs=1e-12)
    f = np.array([0.01, 0.05, 0.2]) * FS_HZ
    late = Loop(**{**vars(design), "a1": 0.2 - 1e-3, "m1": 1e-3})
    assert late.transfers(f)[0] == pytest.approx(design.transfers(f)[0], rel=0.05)
    assert late.transfers(f)[0] != pytest.approx(design.transfers(f)[0], rel=1e-4)


def test_unstable_loop_is_refused():
    loop = Loop(**{**vars(Loop.design()), "a1": -0.2})
    with pytest.raises(ValueError, match="unstable"):
        figures(loop)

import dataclasses
import math

import numpy as np
import pytest

from haawakefront import model, model_bench

VALUES = {"div2_ratio": 0.667, "tap_ratio": 0.2, "peak_ratio": 1.05, "tau_attack_s": 3e-6, "tau_fall_s": 30e-9, "tau_rise_s": 20e-9,
          "tau_avg_s": 100e-6, "tau_track_s": 1.7e-6, "tau_peak_s": 40e-6, "t_precharge_s": 18e-6,
          "offset_v": 0.0, "hysteresis_v": 0.03, "delay_s": 60e-9, "noise_v": 0.5e-3, "vldo_v": 1.1}
LEVELS = ((0.0, 0.0, 0.0), (0.25, 0.2, 0.06), (1.25, 0.9, 0.27), (2.4, 1.9, 0.57))
FRONT = ((-20.0, 0.13), (-6.0, 1.25), (10.0, 2.4))


def params(**changes):
    return model.check(model.Parameters(values={**VALUES, **changes}, levels=LEVELS, front=FRONT))


# EQUATIONS, KNOWN ANSWERS

def test_rc_step_reaches_one_minus_one_over_e_after_tau():
    dt, tau = 1e-9, 100e-9
    target = np.ones(1000)
    out = model.lag(target, tau, tau, dt, start=0.0)
    assert out[99] == pytest.approx(1 - math.exp(-1), rel=1e-6)


def test_lag_uses_the_falling_time_constant_on_a_fall():
    dt = 1e-9
    out = model.lag(np.zeros(200), 10e-9, 1e-6, dt, start=1.0)
    assert out[9] == pytest.approx(math.exp(-1), rel=1e-6)


def test_peak_hold_charges_and_decays_with_its_own_time_constants():
    dt = 1e-8
    up = model.peak_hold(np.ones(100), 1e-7, 1e-5, dt)
    assert up[9] == pytest.approx(1 - math.exp(-1), rel=1e-6)
    down = model.peak_hold(np.zeros(1000), 1e-7, 1e-5, dt, start=1.0)
    assert down[999] == pytest.approx(math.exp(-1), rel=1e-6)


def test_averaging_node_tracks_ptap_then_relaxes_to_div2():
    dt = 1e-7
    n = 1000
    out = model.averaging_node(np.zeros(n), np.full(n, 0.2), np.arange(n) < 500, 100e-6, 1e-6, dt)
    assert out[499] == pytest.approx(0.2, rel=1e-6)
    assert out[999] == pytest.approx(0.2 * math.exp(-50e-6 / 100e-6), rel=1e-6)


def test_threshold_crossing_with_a_hysteresis_window():
    # difference ramps from +50 mV to -50 mV and back; a 30 mV window trips at -15 and +15 mV
    ramp = np.concatenate([np.linspace(0.05, -0.05, 101), np.linspace(-0.05, 0.05, 101)])
    flag = model.comparator(ramp, 0.03, 0.0, 1e-9)
    down = np.argmax(flag)
    up = 101 + np.argmax(~flag[101:])
    assert ramp[down] == pytest.approx(-0.016, abs=1.1e-3)
    assert ramp[up] == pytest.approx(0.016, abs=1.1e-3)


def test_comparator_delay_shifts_the_decision():
    difference = np.concatenate([np.full(100, 0.1), np.full(100, -0.1)])
    flag = model.comparator(difference, 0.03, 20e-9, 1e-9)
    assert not flag[119] and flag[120]


def test_pin_follows_the_source_linearly_below_the_table():
    p = params()
    assert model.rf_at_pin(p, -26.0) == pytest.approx(0.13 * 10 ** (-6 / 20), rel=1e-9)
    assert model.rf_at_pin(p, -6.0) == pytest.approx(1.25, rel=1e-9)


def test_a_clean_frame_decodes_in_the_model():
    p = params()
    frame = model.judged_frame("demod_alone")
    table, _ = model.run_frame(p, frame, 5.0, 0.8, rf_peak=1.25)
    widths, extra = model.pulse_widths(frame, table)
    assert not extra
    assert all(width is not None and abs(width - pulse.width_us) < 0.3 for pulse, width in widths)


def test_agreement_of_a_frame_with_itself_is_zero():
    p = params()
    frame = model.judged_frame("demod_alone")
    table, _ = model.run_frame(p, frame, 5.0, 0.8, rf_peak=1.25)
    assert model.agreement(frame, table, table) == 0.0


# REFUSED PARAMETERS

def test_a_time_constant_in_the_wrong_unit_is_refused():
    with pytest.raises(model.ModelError, match="tau_avg_s"):
        params(tau_avg_s=VALUES["tau_avg_s"] * 1000)


def test_a_window_in_millivolts_is_refused():
    with pytest.raises(model.ModelError, match="hysteresis_v"):
        params(hysteresis_v=VALUES["hysteresis_v"] * 1000)


def test_a_missing_parameter_is_refused():
    values = dict(VALUES)
    del values["delay_s"]
    with pytest.raises(model.ModelError, match="delay_s"):
        model.check(model.Parameters(values=values, levels=LEVELS, front=FRONT))


def test_a_level_table_that_does_not_rise_is_refused():
    with pytest.raises(model.ModelError, match="rise"):
        model.check(model.Parameters(values=VALUES, levels=tuple(reversed(LEVELS)), front=FRONT))


# BLOCK-RUN OUTPUT

def test_missing_block_output_fails_clearly():
    with pytest.raises(model_bench.BenchError, match="printed no 'rc' line"):
        model_bench.rows("Note: nothing here\n", "rc", 9, "rc")


def test_garbled_block_output_fails_clearly():
    with pytest.raises(model_bench.BenchError, match="not a number"):
        model_bench.rows("cmp 0.13 0.12 $&down_a 6e-08 0.38 0.37 0.39 5e-08\n", "cmp", 8, "cmp")


def test_short_block_output_fails_clearly():
    with pytest.raises(model_bench.BenchError, match="has 2 values"):
        model_bench.rows("noise 1e-4 2e-4\n", "noise", 1, "noise")


def test_edge_lag_fit_returns_the_time_constant_it_was_made_with():
    lag = model_bench.edge_lag(50e-9, 50e-9, falling=True)
    assert model_bench.fit_tau(lag, falling=True) == pytest.approx(50e-9, rel=1e-3)


def test_a_pulse_that_both_sides_miss_does_not_agree():
    p = params()
    frame = model.judged_frame("demod_alone")
    table, _ = model.run_frame(p, frame, 5.0, 0.8, rf_peak=1.25)
    silent = dict(table, dout=np.full(len(table["time"]), p.values["vldo_v"]))
    assert model.agreement(frame, silent, silent) == pytest.approx(12.5)

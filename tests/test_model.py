import dataclasses
import math

import numpy as np
import pytest

from haawakefront import model, model_bench

VALUES = {"div2_ratio": 0.667, "tap_ratio": 0.2, "peak_ratio": 1.05, "tau_attack_s": 3e-6, "tau_fall_s": 30e-9, "tau_rise_s": 20e-9,
          "tau_avg_s": 100e-6, "tau_track_s": 1.7e-6, "tau_peak_s": 40e-6, "tau_pre_s": 40e-6,
          "turnoff_v": 0.14, "turnoff_slope": 0.2,
          "offset_v": 0.0, "hysteresis_v": 0.03, "delay_s": 60e-9, "noise_v": 0.5e-3, "vldo_v": 1.1}
LEVELS = ((0.0, 0.0, 0.0), (0.25, 0.2, 0.06), (1.25, 0.9, 0.27), (2.4, 1.9, 0.57))
FRONT = ((-20.0, 0.13, 0.026, 0.065), (-6.0, 1.25, 0.4, 0.9), (10.0, 2.4, 1.8, 2.2))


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


def loop(filt, ptap, div2=0.0, window=True, reset=False, **changes):
    count = len(filt)
    full = lambda value: np.broadcast_to(np.asarray(value), (count,))
    return model.average_and_compare(params(**changes), np.asarray(filt, dtype=float), full(float(div2)), np.asarray(ptap, dtype=float),
                                     full(bool(window)), full(bool(reset)), 1e-8)


def test_precharge_tracks_ptap_while_dout_is_high():
    # FILT well above AVG, so no notch; ptap steps from 0.2 to 0.3 V after the first step
    ptap = np.full(1000, 0.3)
    ptap[0] = 0.2
    avg, flag = loop(np.full(1000, 0.6), ptap)
    assert not flag.any()
    assert avg[170] == pytest.approx(0.3 - 0.1 * math.exp(-1), rel=1e-6)


def test_precharge_holds_avg_while_dout_flags_a_notch():
    # FILT falls at step 100 and the flag follows 50 ns (5 steps) later; ptap falls at step 200,
    # which the open precharge must not follow, so AVG relaxes only towards div2 with tau_avg
    filt = np.where(np.arange(1000) < 100, 0.6, 0.0)
    ptap = np.where(np.arange(1000) < 200, 0.2, 0.05)
    avg, flag = loop(filt, ptap, delay_s=50e-9)
    assert not flag[104] and flag[105:].all()
    assert avg[104] == pytest.approx(0.2, rel=1e-9)
    assert avg[999] == pytest.approx(0.2 * math.exp(-895e-8 / VALUES["tau_avg_s"]), rel=1e-6)


def test_precharge_runs_through_reset_with_a_notch_flagged():
    ptap = np.full(1000, 0.3)
    ptap[0] = 0.2
    avg, flag = loop(np.zeros(1000), ptap, reset=True)
    assert flag[10:].all()
    assert avg[170] == pytest.approx(0.3 - 0.1 * math.exp(-1), rel=1e-6)


def test_flag_of_the_loop_is_the_comparator_on_its_own_avg():
    time = np.arange(2000) * 1e-8
    filt = 0.25 + 0.1 * np.sign(np.sin(2 * np.pi * time / 5e-6))
    avg, flag = loop(filt, np.full(2000, 0.25), div2=0.2)
    assert (flag == model.comparator(filt - avg, VALUES["hysteresis_v"], VALUES["delay_s"], 1e-8)).all()


def test_pin_follows_the_source_linearly_below_the_table():
    p = params()
    assert model.rf_at_pin(p, -26.0) == pytest.approx(0.13 * 10 ** (-6 / 20), rel=1e-9)
    assert model.rf_at_pin(p, -6.0) == pytest.approx(1.25, rel=1e-9)


def test_pin_in_a_notch_runs_through_zero_both_notch_levels_and_the_carrier():
    p = params()
    assert model.pin_level(p, 10.0, 1.0) == pytest.approx(2.4, rel=1e-9)
    assert model.pin_level(p, 10.0, 0.5) == pytest.approx(2.2, rel=1e-9)
    assert model.pin_level(p, 10.0, 0.2) == pytest.approx(1.8, rel=1e-9)
    assert model.pin_level(p, 10.0, 0.0) == 0.0


def test_pin_is_linear_in_share_where_the_notches_are_linear():
    p = params()
    shares = np.linspace(0.0, 1.0, 21)
    assert model.pin_level(p, -20.0, shares) == pytest.approx(0.13 * shares, abs=1e-12)


def test_pin_rises_with_share_and_stays_within_the_points():
    p = params()
    shares = np.linspace(0.0, 1.0, 1001)
    for power in (-6.0, 2.0, 10.0):
        pin = model.pin_level(p, power, shares)
        assert (np.diff(pin) >= 0).all()
        middle = (shares > 0.2) & (shares < 0.5)
        assert (pin[middle] > model.pin_level(p, power, 0.2)).all() and (pin[middle] < model.pin_level(p, power, 0.5)).all()


def test_notch_ratio_is_interpolated_in_power():
    # -6 dBm: 0.32 of the carrier, +10 dBm: 0.75, so 0.535 at +2 dBm
    p = params()
    carrier = model.rf_at_pin(p, 2.0)
    assert model.pin_level(p, 2.0, 0.2) == pytest.approx(0.535 * carrier, rel=1e-9)
    assert model.pin_level(p, 2.0, 0.5) == pytest.approx((0.72 + 2.2 / 2.4) / 2 * carrier, rel=1e-9)


def test_precharge_window_with_ptap_held():
    p = params()
    # pre falls from 1.1 V to 0.14 + 1.2 x 0.3 = 0.5 V
    assert model.precharge_window(p, 0.3) == pytest.approx(40e-6 * math.log(1.1 / 0.5), rel=1e-9)


def test_precharge_ends_at_the_turn_off_level_and_stays_off():
    p = params()
    time_us = np.arange(0.0, 100.0, 0.01)
    ptap = np.where(time_us < 60.0, 0.3, 0.0)
    on = model.precharge(p, time_us, 5.0, ptap)
    end = time_us[np.flatnonzero(~on)[0]]
    assert end == pytest.approx(5.0 + model.precharge_window(p, 0.3) * 1e6, abs=0.011)
    assert not on[time_us >= end].any()


def test_a_clean_frame_decodes_in_the_model():
    p = params()
    frame = model.judged_frame("demod_alone")
    table, _ = model.run_frame(p, frame, 5.0, 0.8, rf_peak=1.25)
    widths, extra = model.pulse_widths(frame, table)
    assert not extra
    assert all(width is not None and abs(width - pulse.width_us) < 0.3 for pulse, width in widths)


def test_avg_holds_through_a_delimiter_inside_the_window():
    # RST_N at 5 us and a window of some 40 us. Through the delimiter (7 to 19.5 us) DOUT is low, so
    # AVG relaxes towards div2's notch level with tau_avg while ptap falls with the peak hold.
    p = params()
    frame = model.judged_frame("demod_alone")
    table, waves = model.run_frame(p, frame, 5.0, 0.8, rf_peak=1.25)
    time, avg = table["time"], waves["avg"]
    inside = (time >= 8.0) & (time <= 19.0)
    assert (table["dout"][inside] == 0.0).all()
    assert model.precharge(p, time, 5.0, waves["ptap"])[inside].all()
    _, filt = model.steady_levels(p, 0.2 * 1.25)
    div2 = VALUES["div2_ratio"] * filt
    start, stop = np.flatnonzero(inside)[[0, -1]]
    kept = math.exp(-(time[stop] - time[start]) * 1e-6 / VALUES["tau_avg_s"])
    assert avg[stop] == pytest.approx(div2 + (avg[start] - div2) * kept, rel=1e-6)
    assert waves["ptap"][start] - waves["ptap"][stop] > 0.02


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


BAD_FRONTS = {
    "notch above the carrier": (((-20.0, 0.13, 0.026, 0.065), (-6.0, 1.25, 1.3, 1.3), (10.0, 2.4, 1.8, 2.2)), "notch level"),
    "notch at zero": (((-20.0, 0.13, 0.0, 0.065), (-6.0, 1.25, 0.4, 0.9), (10.0, 2.4, 1.8, 2.2)), "notch level"),
    "no notch levels": (((-20.0, 0.13), (-6.0, 1.25), (10.0, 2.4)), "notch level"),
    "no 50% notch level": (tuple(row[:3] for row in FRONT), "50% notch"),
    "50% notch below the 80% one": (((-20.0, 0.13, 0.026, 0.065), (-6.0, 1.25, 0.4, 0.3), (10.0, 2.4, 1.8, 2.2)), "50% notch level"),
}


@pytest.mark.parametrize("case", BAD_FRONTS)
def test_a_bad_front_table_is_refused(case):
    front, message = BAD_FRONTS[case]
    with pytest.raises(model.ModelError, match=message):
        model.check(model.Parameters(values=VALUES, levels=LEVELS, front=front))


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


def window_table(releases_us, levels, tau_avg=128e-6, tau_track=2e-6):
    """A window run made by the model itself: decaying peak holds, releases at the given times."""
    time = np.arange(0.0, 100.0 + 1e-9, 0.05)
    table = {"time": time, "rst_n": np.where(time < model_bench.WINDOW_RESET_US, 0.0, 1.1),
             "pre": 1.1 * np.exp(-np.maximum(time - model_bench.WINDOW_RESET_US, 0.0) / 40.0)}
    for index, (release, level) in enumerate(zip(releases_us, levels), start=1):
        ptap = level * np.exp(-time / 47.0)
        div2 = np.full(len(time), 0.017)
        table[f"ptap{index}"] = ptap
        table[f"div2_{index}"] = div2
        table[f"avg{index}"] = model.averaging_node(div2, ptap, time < release, tau_avg, tau_track, 0.05e-6)
    return table


def test_release_fit_returns_the_release_it_was_made_with():
    table = window_table([40.0], [0.5])
    release = model_bench.release_time(table["time"], table["ptap1"], table["div2_1"], table["avg1"], 128e-6, 2e-6)
    assert release == pytest.approx(40.0, abs=0.051)   # one step of the table


def test_turnoff_line_through_releases_on_a_known_line():
    # releases where 1.1 exp(-t / 40 us) - ptap = 0.14 + 0.2 ptap
    starts = [0.34, 0.42, 0.5, 0.58, 0.66]
    releases = []
    for start in starts:
        low, high = 2.0, 80.0
        for _ in range(60):
            middle = (low + high) / 2
            ptap = start * math.exp(-middle / 47.0)
            if 1.1 * math.exp(-(middle - 2.0) / 40.0) - ptap > 0.14 + 0.2 * ptap:
                low = middle
            else:
                high = middle
        releases.append(middle)
    tau_pre, offset, slope, rows = model_bench.turnoff(window_table(releases, starts), 1.1, 128e-6, 2e-6)
    assert tau_pre == pytest.approx(40e-6, rel=1e-3)
    assert offset == pytest.approx(0.14, abs=2e-3)
    assert slope == pytest.approx(0.2, abs=1e-2)
    assert [row[1] for row in rows] == pytest.approx([(r - 2.0) * 1e-6 for r in releases], abs=0.05e-6)

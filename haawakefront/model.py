"""Behavioural model of the demodulator: its levels, time constants and comparator as plain equations.

Every parameter has a name, a unit and a range. The parameters come from block runs at one corner
(haawakefront.model_bench); this module only holds the equations, the frame they run on and the sweep.
Times are in seconds and voltages in volts inside the model; frames and figures use microseconds.
"""

import dataclasses
import math

import numpy as np

from haawakefront import measure
from haawakefront.frame import EDGE_US, FRAMES, edge_length, notch_points

# PARAMETERS
# name: (unit, lowest, highest). A value outside its range is refused: the ranges are an order of
# magnitude wider than any corner gives, so a value read in the wrong unit (a factor of 1000) fails.
RANGES = {
    "div2_ratio": ("1", 0.2, 1.5),           # div2 over FILT under carrier (averaging tap)
    "tap_ratio": ("1", 0.05, 1.0),           # ptap over the held peak (XRp2 over XRp1 and XRp2)
    "peak_ratio": ("1", 0.5, 2.0),           # the held peak over ENV under steady carrier
    "tau_attack_s": ("s", 1e-8, 1e-4),       # the peak hold's charging towards its steady level
    "tau_fall_s": ("s", 1e-10, 2e-6),        # FILT's lag on a falling envelope (ENV through the divider)
    "tau_rise_s": ("s", 1e-10, 2e-6),        # FILT's lag on a rising envelope (doubler charging ENV)
    "tau_avg_s": ("s", 1e-5, 1e-3),          # AVG's time constant towards div2, precharge off
    "tau_track_s": ("s", 1e-7, 2e-5),        # AVG's time constant towards ptap, precharge on
    "tau_peak_s": ("s", 5e-6, 1e-3),         # the peak hold's decay
    "tau_pre_s": ("s", 5e-6, 1e-3),          # pre's decay from VLDO after RST_N rises (XRt with XCt)
    "turnoff_v": ("V", -0.3, 0.8),           # pre - ptap at which XMsw lets go of AVG, at ptap = 0
    "turnoff_slope": ("1", -1.0, 2.0),       # rise of that turn-off voltage with ptap (body effect)
    "offset_v": ("V", -0.05, 0.05),          # comparator offset, FILT against AVG
    "hysteresis_v": ("V", 0.002, 0.2),       # comparator window
    "delay_s": ("s", 1e-10, 1e-6),           # comparator and output stage delay
    "noise_v": ("V", 1e-7, 1e-2),            # comparator input-referred noise, rms (an estimate)
    "vldo_v": ("V", 0.9, 1.3),               # the demodulator's supply
}
# Tables of levels: (rf_peak_v, env_v, filt_v) under steady carrier, and (pin_dbm, rf_peak_v, notch_v, half_v)
LEVEL_RANGE = (0.0, 5.0)
NOTCH_SHARE = 0.2         # the source's share in the front run's notch, 80% depth
HALF_SHARE = 0.5          # the source's share in its second notch, 50% depth
POWER_RANGE = (-40.0, 20.0)

STEP_S = 2e-9             # model time step, a tenth of the fastest notch edge's 10-90% time
SWEEP_RESET_US = 9.0      # RST_N in the rf_decode frame: PD release at 2 us plus a typical 7 us wake


class ModelError(Exception):
    """A parameter or table that the model cannot use."""


@dataclasses.dataclass(frozen=True)
class Parameters:
    values: dict            # name -> value in the unit of RANGES
    levels: tuple           # ((rf_peak_v, env_v, filt_v), ...) under steady carrier, rf ascending
    front: tuple            # ((pin_dbm, rf_peak_v, notch_v, half_v), ...) at the demodulator pin, power ascending


def check_table(table, least, name, column):
    """A table needs least rows, and its first column must rise."""
    if len(table) < least:
        raise ModelError(f"the {name} needs at least {least} rows")
    first = [row[0] for row in table]
    if any(b <= a for a, b in zip(first, first[1:])):
        raise ModelError(f"the {name}'s {column} must rise")


def check(params):
    """Refuse a parameter set with a missing value, a value out of its range or a bad table."""
    for name, (unit, low, high) in RANGES.items():
        if name not in params.values:
            raise ModelError(f"parameter {name} ({unit}) is missing")
        value = params.values[name]
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ModelError(f"parameter {name} is not a number: {value!r}")
        if not low <= value <= high:
            raise ModelError(f"parameter {name} = {value:g} {unit} is outside {low:g} to {high:g} {unit}; is its unit right?")
    extra = set(params.values) - set(RANGES)
    if extra:
        raise ModelError(f"unknown parameters: {', '.join(sorted(extra))}")
    check_table(params.levels, 3, "level table", "RF peaks")
    for row in params.levels:
        if not all(LEVEL_RANGE[0] <= value <= LEVEL_RANGE[1] for value in row):
            raise ModelError(f"level row {row} is outside {LEVEL_RANGE[0]} to {LEVEL_RANGE[1]} V")
    check_table(params.front, 2, "front table", "powers")
    for row in params.front:
        if len(row) != 4:
            raise ModelError(f"front row {row} needs a power, a carrier level and the 80% and 50% notch levels")
        power, rf_peak, notch, half = row
        if not POWER_RANGE[0] <= power <= POWER_RANGE[1] or not 0.0 < rf_peak <= LEVEL_RANGE[1]:
            raise ModelError(f"front row {row} is outside its range")
        if not 0.0 < notch <= rf_peak:
            raise ModelError(f"front row {row}: the notch level must lie above zero and not above the carrier level")
        if not notch <= half <= rf_peak:
            raise ModelError(f"front row {row}: the 50% notch level must lie between the 80% notch level and the carrier level")
    return params


# EQUATIONS

def rf_at_pin(params, pin_dbm):
    """RF peak at the demodulator's pin for a source power, from the front table; below its lowest
    power the pin follows the source linearly, as the multiplier's diodes no longer conduct."""
    powers = np.array([row[0] for row in params.front])
    peaks = np.array([row[1] for row in params.front])
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    inside = np.interp(pin_dbm, powers, 20 * np.log10(peaks))
    below = 20 * np.log10(peaks[0]) + (pin_dbm - powers[0])
    return 10 ** (np.where(pin_dbm < powers[0], below, inside) / 20)


def monotone_cubic(knots, values, x):
    """Monotone piecewise cubic Hermite interpolation (PCHIP).

    values holds one row for each of the rising knots, and what follows its first axis broadcasts
    against x. An inner knot takes the weighted harmonic mean of its two secants as its slope, or
    zero where they differ in sign, so the curve keeps the data's rise and never overshoots it.
    F. N. Fritsch and R. E. Carlson, Monotone piecewise cubic interpolation, SIAM J. Numer. Anal. 17
    (1980) 238-246; the slopes as in F. N. Fritsch and J. Butland, SIAM J. Sci. Stat. Comput. 5 (1984) 300-304.
    """
    knots = np.asarray(knots, dtype=float)
    values = np.asarray(values, dtype=float)
    shape = np.broadcast_shapes(values.shape[1:], np.shape(x))
    padded = (len(knots),) + (1,) * (len(shape) - values.ndim + 1) + values.shape[1:]
    values = np.broadcast_to(values.reshape(padded), (len(knots),) + shape)
    x = np.broadcast_to(np.asarray(x, dtype=float), shape)
    width = np.diff(knots).reshape((-1,) + (1,) * len(shape))
    secant = np.diff(values, axis=0) / width

    # SLOPES AT THE KNOTS
    slopes = np.empty(values.shape)
    before, after = secant[:-1], secant[1:]
    first, second = 2 * width[1:] + width[:-1], width[1:] + 2 * width[:-1]
    with np.errstate(divide="ignore", invalid="ignore"):
        inner = (first + second) / (first / before + second / after)
    slopes[1:-1] = np.where(before * after > 0, inner, 0.0)
    for end, near, far, h_near, h_far in ((0, secant[0], secant[1], width[0], width[1]),
                                          (-1, secant[-1], secant[-2], width[-1], width[-2])):
        slope = ((2 * h_near + h_far) * near - h_near * far) / (h_near + h_far)
        slope = np.where(slope * near > 0, slope, 0.0)
        slopes[end] = np.where((near * far < 0) & (np.abs(slope) > 3 * np.abs(near)), 3 * near, slope)

    # HERMITE SEGMENTS
    index = np.clip(np.searchsorted(knots, x, side="right") - 1, 0, len(knots) - 2)
    h = knots[index + 1] - knots[index]
    t = (x - knots[index]) / h
    pick = lambda array, offset: np.take_along_axis(array, (index + offset)[None], axis=0)[0]
    return ((2 * t**3 - 3 * t**2 + 1) * pick(values, 0) + (t**3 - 2 * t**2 + t) * h * pick(slopes, 0)
            + (3 * t**2 - 2 * t**3) * pick(values, 1) + (t**3 - t**2) * h * pick(slopes, 1))


def pin_level(params, pin_dbm, share):
    """RF peak at the pin while the source is at share of its carrier, with the rail held at its carrier level.

    The front run's 80% and 50% notches give the pin's level at shares of 0.2 and 0.5 at each power,
    interpolated in power. Between zero, those two and the carrier the pin is a monotone cubic in
    share (PCHIP). Straight lines through the 80% point alone put the pin low at mid depths, because
    near the carrier the multiplier still conducts a little (0.57 of the carrier at -6 dBm and tt in a
    50% notch, where the front run gives 0.78).
    """
    powers = np.array([row[0] for row in params.front])
    notch = np.interp(pin_dbm, powers, np.array([row[2] / row[1] for row in params.front]))
    half = np.interp(pin_dbm, powers, np.array([row[3] / row[1] for row in params.front]))
    share = np.clip(np.asarray(share, dtype=float), 0.0, 1.0)
    ratios = np.stack([np.zeros_like(notch), notch, half, np.ones_like(notch)])
    return rf_at_pin(params, pin_dbm) * monotone_cubic((0.0, NOTCH_SHARE, HALF_SHARE, 1.0), ratios, share)


def steady_levels(params, rf_peak):
    """ENV and FILT under a steady carrier of rf_peak, interpolated in the level table."""
    table = np.array(params.levels)
    rf_peak = np.asarray(rf_peak, dtype=float)
    env = np.interp(rf_peak, table[:, 0], table[:, 1])
    filt = np.interp(rf_peak, table[:, 0], table[:, 2])
    return env, filt


def lag(target, tau_fall, tau_rise, dt, start=None):
    """First-order lag with separate time constants for falling and rising targets (exact per step)."""
    out = np.empty_like(target)
    value = target[0] if start is None else start
    keep_fall, keep_rise = math.exp(-dt / tau_fall), math.exp(-dt / tau_rise)
    for index, goal in enumerate(target):
        keep = keep_fall if goal < value else keep_rise
        value = goal + (value - goal) * keep
        out[index] = value
    return out


def peak_hold(level, tau_attack, tau_decay, dt, start=0.0):
    """Charges towards level with tau_attack while below it and decays towards it with tau_decay."""
    out = np.empty_like(level)
    value = start
    keep_attack, keep_decay = math.exp(-dt / tau_attack), math.exp(-dt / tau_decay)
    for index, now in enumerate(level):
        value = now + (value - now) * (keep_attack if now > value else keep_decay)
        out[index] = value
    return out


def averaging_node(div2, ptap, precharge, tau_avg, tau_track, dt):
    """AVG: towards ptap with tau_track while the precharge is on, towards div2 with tau_avg after."""
    out = np.empty_like(div2)
    value = ptap[0]
    keep_avg, keep_track = math.exp(-dt / tau_avg), math.exp(-dt / tau_track)
    for index in range(len(div2)):
        if precharge[index]:
            value = ptap[index] + (value - ptap[index]) * keep_track
        else:
            value = div2[index] + (value - div2[index]) * keep_avg
        out[index] = value
    return out


def pre_level(params, time_us, reset_us):
    """pre, held at VLDO during reset and decaying with tau_pre after RST_N rises."""
    values = params.values
    since = np.maximum(np.asarray(time_us, dtype=float) - reset_us, 0.0) * 1e-6
    return values["vldo_v"] * np.exp(-since / values["tau_pre_s"])


def turnoff_level(params, ptap):
    """pre at which XMsw lets go of AVG: ptap plus a turn-off voltage that rises with ptap."""
    values = params.values
    return values["turnoff_v"] + (1.0 + values["turnoff_slope"]) * np.asarray(ptap, dtype=float)


def precharge(params, time_us, reset_us, ptap):
    """XMsw's window: on during reset and after it until pre first falls to the turn-off level, off for good after.

    The precharge conducts only while XMfz is on as well, which average_and_compare decides.
    """
    time_us = np.asarray(time_us, dtype=float)
    on = (time_us < reset_us) | (pre_level(params, time_us, reset_us) > turnoff_level(params, ptap))
    off = np.flatnonzero(~on)
    if len(off):
        on[off[0]:] = False
    return on


def precharge_window(params, ptap):
    """Window after RST_N rises with ptap held, in seconds."""
    level = turnoff_level(params, ptap)
    if np.any(level <= 0):
        raise ModelError("the turn-off level is not above zero, so the precharge would never end")
    return params.values["tau_pre_s"] * np.log(params.values["vldo_v"] / np.minimum(level, params.values["vldo_v"]))


def trip(flagged, difference, half):
    """Next notch flag of the comparator with a window of 2 x half."""
    return difference <= half if flagged else difference < -half


def comparator(difference, hysteresis, delay, dt, start_high=True):
    """Notch flag of a comparator with a window: 1 once difference < -h/2, 0 once > +h/2, after delay."""
    decision = np.empty(len(difference), dtype=bool)
    state = not start_high
    half = hysteresis / 2
    for index, value in enumerate(difference):
        state = trip(state, value, half)
        decision[index] = state
    shift = int(round(delay / dt))
    if shift <= 0:
        return decision
    return np.concatenate([np.full(shift, decision[0]), decision[:-shift]])


def average_and_compare(params, filt, div2, ptap, window, reset, dt):
    """AVG and the delayed notch flag, stepped together because the precharge needs DOUT high.

    XMsw and XMfz sit in series, so AVG runs towards ptap with tau_track while the window is open
    and DOUT is high, and towards div2 with tau_avg otherwise. DOUT is high in reset and otherwise
    follows the comparator's decision of delay_s before, kept in a short history.
    """
    values = params.values
    count = len(filt)
    avg = np.empty(count)
    flag = np.empty(count, dtype=bool)
    keep_avg, keep_track = math.exp(-dt / values["tau_avg_s"]), math.exp(-dt / values["tau_track_s"])
    half = values["hysteresis_v"] / 2

    # The history holds at least one step, because DOUT must be known before AVG moves
    history = np.zeros(max(int(round(values["delay_s"] / dt)), 1), dtype=bool)
    level, state = ptap[0], False
    for index in range(count):
        slot = index % len(history)
        delayed = history[slot]
        if window[index] and (reset[index] or not delayed):
            level = ptap[index] + (level - ptap[index]) * keep_track
        else:
            level = div2[index] + (level - div2[index]) * keep_avg
        state = trip(state, filt[index] - level - values["offset_v"], half)
        history[slot] = state
        avg[index] = level
        flag[index] = delayed
    return avg, flag


# FRAME

def envelope(frame, time_us, edge_us=EDGE_US):
    """The source's notch depth (0 = carrier, 1 = full notch) at each time of the frame."""
    points = np.array(notch_points(frame, edge_us=edge_us))
    return np.interp(time_us, points[:, 0], points[:, 1])


def run_frame(params, frame, reset_us, depth, rf_peak=None, pin_dbm=None, edge_us=EDGE_US):
    """DOUT of the model over a frame, as the table that the transistor benches write.

    With rf_peak the pin's carrier is rf_peak x (1 - depth x notch), as in the demodulator-alone
    benches; with pin_dbm the source is, and pin_level maps it to the pin with the rail held.
    """
    values = params.values
    dt = STEP_S
    time_us = np.arange(0.0, frame.stop_us + 1e-9, dt * 1e6)
    notch = envelope(frame, time_us, edge_us)
    share = np.clip(1.0 - depth * notch, 0.0, 1.0)
    if rf_peak is not None:
        rf = rf_peak * share
    else:
        rf = pin_level(params, pin_dbm, share)
    env_static, filt_static = steady_levels(params, rf)
    filt = lag(filt_static, values["tau_fall_s"], values["tau_rise_s"], dt)
    env = lag(env_static, values["tau_fall_s"], values["tau_rise_s"], dt)
    peak = peak_hold(values["peak_ratio"] * env, values["tau_attack_s"], values["tau_peak_s"], dt)
    ptap = values["tap_ratio"] * peak
    div2 = values["div2_ratio"] * filt_static
    reset = time_us < reset_us
    window = precharge(params, time_us, reset_us, ptap)
    avg, flag = average_and_compare(params, filt, div2, ptap, window, reset, dt)
    vldo = values["vldo_v"]
    dout = np.where(reset | ~flag, vldo, 0.0)
    table = {"time": time_us, "notch": notch, "dout": dout, "rst_n": np.where(reset, 0.0, vldo),
             "vldo": np.full(len(time_us), vldo)}
    waves = {"filt": filt, "avg": avg, "ptap": ptap}
    return table, waves


def judged_frame(name):
    """A frame for the model: the transistor benches' own, without the wake figures."""
    return dataclasses.replace(FRAMES[name], wake_figures=False)


def pulse_widths(frame, table):
    """Width of the DOUT pulse that answers each sent pulse (None where none does), after RST_N."""
    time, dout, rst = table["time"], table["dout"], table["rst_n"]
    logic = 0.5 * float(np.mean(table["vldo"]))
    up = measure.crossings(time, rst, logic, rising=True)
    start = up[-1] if len(up) else time[0]
    matched, extra = measure.match_pulses(frame.pulses(), measure.low_intervals(time, dout, logic, start=start))
    return [(pulse, None if found is None else found[1] - found[0]) for pulse, found, _ in matched], extra


def agreement(frame, model_table, transistor_table):
    """Largest difference in low-pulse width, pulse by pulse; a pulse that one side misses counts its width."""
    model, _ = pulse_widths(frame, model_table)
    transistors, _ = pulse_widths(frame, transistor_table)
    worst = 0.0
    for (pulse, a), (_, b) in zip(model, transistors):
        # A pulse that either side misses counts its width, even when both miss it, so that a frame
        # that neither decodes cannot agree.
        difference = pulse.width_us if a is None or b is None else abs(a - b)
        worst = max(worst, difference)
    return worst


def sweep(params, powers, depths, edge_10_90_us=0.2, frame_name="rf_decode", reset_us=SWEEP_RESET_US):
    """bit_errors and pw_error_us at every power and depth, with the first and last pulse's errors."""
    frame = judged_frame(frame_name)
    rows = []
    for depth in depths:
        for power in powers:
            table, _ = run_frame(params, frame, reset_us, depth, pin_dbm=power, edge_us=edge_length(edge_10_90_us))
            figures, _ = measure.measure(frame, table)
            widths, _ = pulse_widths(frame, table)
            first, last = widths[0], widths[-1]
            rows.append({"pin_dbm": float(power), "depth": float(depth), "edge_us": float(edge_10_90_us), "bit_errors": int(figures["bit_errors"]),
                         "pw_error_us": float(figures["pw_error_us"]),
                         "first_error_us": first[0].width_us if first[1] is None else abs(first[1] - first[0].width_us),
                         "last_error_us": last[0].width_us if last[1] is None else abs(last[1] - last[0].width_us)})
    return rows

"""The model bench: block runs at one corner, the model's parameters from them, its sweep over the
span, and its agreement with the demodulator frame on transistors at the same corner.

Run by the sign-off command (command bench 'model'), which sets SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and SIGNOFF_VLDO. It writes its decks, logs, params.json and sweep.txt in SIGNOFF_DIR
and prints bit_errors, pw_error_us and pw_agreement_us. It exits non-zero when a run or a
parameter extraction fails.
"""

import json
import math
import os
import pathlib
import resource
import subprocess
import sys

import numpy as np

from haawakefront import measure, model

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCKS = ("front", "edges", "rc", "window", "cmp", "noise")
FRAME_DECK = ROOT / "benches" / "demod_mc.sp"      # the demodulator alone on the demod_mc frame
FRAME_RF_PEAK = 1.25                               # that deck's RF peak, the -6 dBm pin level
FRAME_DEPTH = 0.8
FRAME_RESET_US = 5.0                               # RST_N in that deck's fixture
SPAN_DBM = range(-6, 11)
DEPTHS = (0.8, 1.0)
EDGE_US = 0.2                                      # the frames' notch edges, 10 to 90%
TIMEOUT_S = 1500
WINDOW_RESET_US = 2.0                              # RST_N rises in the window run
WINDOW_COUNT = 5                                   # demodulators in that run
WINDOW_PRE_US = (5.0, 35.0)                        # pre's samples after RST_N for tau_pre
WINDOW_TAIL_US = 20.0                              # no release is sought this close to the run's end
WINDOW_POWERS = (-6, -3, 0, 3, 6, 10)


class BenchError(Exception):
    """A block run or a parameter extraction that failed."""


# RUNS

def deck_text(title, body, header, netlist):
    return f"{title}\n{header}\n.include {netlist}\n{body}"


def run_deck(name, text, folder):
    """Run one deck in folder and return ngspice's output; fail on any error."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S, env={**os.environ, "ROOT": str(ROOT)})
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran over {TIMEOUT_S} s") from None
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice failed (exit {result.returncode}); see {name}.log")
    for line in output.splitlines():
        if line.lower().startswith("error") or "simulation interrupted" in line.lower():
            raise BenchError(f"{name}: ngspice reported '{line.strip()[:120]}'; see {name}.log")
    return output


def rows(output, key, count, name):
    """Lines 'key v1 v2 ...' of a run's output, each with count numbers; a missing or garbled one fails."""
    found = []
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] != key:
            continue
        if len(words) != count + 1:
            raise BenchError(f"{name}: '{line.strip()[:120]}' has {len(words) - 1} values, not {count}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise BenchError(f"{name}: '{line.strip()[:120]}' holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{name}: '{line.strip()[:120]}' holds a value that is not finite")
        found.append(values)
    if not found:
        raise BenchError(f"{name}: the run printed no '{key}' line")
    return found


# PARAMETERS

def edge_lag(tau_fall, tau_rise, falling):
    """Delay of the model's FILT 50% crossing behind a 0.2 us raised-cosine source edge."""
    dt = model.STEP_S
    time = np.arange(0.0, 3e-6, dt)
    centre, length = 1.5e-6, model.edge_length(EDGE_US) * 1e-6
    phase = np.clip((time - centre + length / 2) / length, 0.0, 1.0)
    shape = 0.5 - 0.5 * np.cos(np.pi * phase)
    target = 1.0 - shape if falling else shape
    out = model.lag(target, tau_fall, tau_rise, dt)
    crossing = measure.crossings(time, out, 0.5, rising=not falling)
    if len(crossing) != 1:
        raise BenchError("the edge-lag fit found no single crossing")
    return crossing[0] - centre


def fit_tau(measured_lag, falling):
    """Time constant whose first-order lag delays the 50% crossing by measured_lag (bisection in log)."""
    low, high = 1e-10, 2e-6
    if measured_lag <= edge_lag(low, low, falling):
        return low
    if measured_lag >= edge_lag(high, high, falling):
        raise BenchError(f"a FILT lag of {measured_lag * 1e9:.0f} ns is longer than the model's slowest filter")
    for _ in range(50):
        middle = math.sqrt(low * high)
        if edge_lag(middle, middle, falling) < measured_lag:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def window_columns():
    names = ["rst_n", "pre"]
    for index in range(1, WINDOW_COUNT + 1):
        names += [f"ptap{index}", f"avg{index}", f"div2_{index}"]
    return names


def release_time(time_us, ptap, div2, avg, tau_avg, tau_track):
    """Release of the model's precharge, in us, that leaves the model's AVG where the transistors'
    is at the end of the window run. ptap falls faster than AVG relaxes, so a later release ends lower."""
    dt = (time_us[1] - time_us[0]) * 1e-6
    if np.any(np.abs(np.diff(time_us) * 1e-6 - dt) > 1e-3 * dt):
        raise BenchError("window: the table's time steps are not even")

    def end(release_us):
        return model.averaging_node(div2, ptap, time_us < release_us, tau_avg, tau_track, dt)[-1]

    low, high = WINDOW_RESET_US, time_us[-1] - WINDOW_TAIL_US
    if not end(high) <= avg[-1] <= end(low):
        raise BenchError(f"window: AVG ends at {avg[-1]:.4f} V, outside the model's {end(high):.4f} to {end(low):.4f} V")
    for _ in range(40):
        middle = (low + high) / 2
        if end(middle) > avg[-1]:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def turnoff(table, vldo, tau_avg, tau_track):
    """tau_pre, and the turn-off line pre - ptap = turnoff_v + turnoff_slope x ptap fitted through each
    demodulator's release; also the releases as (ptap_v, window_s, pre_minus_ptap_v)."""
    time = table["time"]
    pre = table["pre"]
    first, second = (np.interp(WINDOW_RESET_US + offset, time, pre) for offset in WINDOW_PRE_US)
    if not first > second > 0:
        raise BenchError(f"window: pre does not decay ({first:.4g} then {second:.4g} V)")
    tau_pre = (WINDOW_PRE_US[1] - WINDOW_PRE_US[0]) * 1e-6 / math.log(first / second)
    releases = []
    for index in range(1, WINDOW_COUNT + 1):
        ptap = table[f"ptap{index}"]
        release = release_time(time, ptap, table[f"div2_{index}"], table[f"avg{index}"], tau_avg, tau_track)
        window = (release - WINDOW_RESET_US) * 1e-6
        level = float(np.interp(release, time, ptap))
        releases.append((level, window, vldo * math.exp(-window / tau_pre) - level))
    levels = np.array([row[0] for row in releases])
    slope, offset = np.polyfit(levels, np.array([row[2] for row in releases]), 1)
    return tau_pre, float(offset), float(slope), releases


def parameters(outputs, vldo, window_table):
    front = rows(outputs["front"], "front", 11, "front")
    (env_c, filt_c, env_80, filt_80, env_100, filt_100), = rows(outputs["edges"], "levels", 6, "edges")
    (fall80, rise80, fall100, rise100), = rows(outputs["edges"], "edges", 4, "edges")
    (peak_1, peak_2, peak_3), = rows(outputs["edges"], "attack", 3, "edges")
    (avg_a, avg_b, div2_ab, peak_a, peak_b, avg_c, avg_d, avg_e, pre_off, ptap_a), = rows(outputs["rc"], "rc", 10, "rc")
    (level_a, up_a, down_a, delay_a, level_b, up_b, down_b, delay_b), = rows(outputs["cmp"], "cmp", 8, "cmp")
    (noise,), = rows(outputs["noise"], "noise", 1, "noise")

    # Levels under steady carrier: the front's steps and the edge run's carrier and notches
    points = [(row[1], row[2], row[3]) for row in front]
    points += [(FRAME_RF_PEAK, env_c, filt_c), ((1 - 0.8) * FRAME_RF_PEAK, env_80, filt_80), (0.0, env_100, filt_100)]
    points.sort()
    levels = []
    for point in points:
        if levels and point[0] - levels[-1][0] < 1e-3:
            continue
        levels.append(tuple(max(value, 0.0) for value in point))

    carrier = [row for row in front if row[0] >= -6]
    # The peak hold charges from empty: three samples 2 us apart give its time constant and its end
    attack = (peak_3 - peak_2) / (peak_2 - peak_1) if peak_2 != peak_1 else float("nan")
    for a, b, name in ((avg_a - div2_ab, avg_b - div2_ab, "AVG against div2"), (peak_a, peak_b, "the peak hold"),
                       (peak_2 - peak_1, peak_3 - peak_2, "the peak hold's charging"),
                       (avg_c - avg_d, avg_d - avg_e, "AVG with the precharge on")):
        if not a > b > 0:
            raise BenchError(f"rc: {name} does not decay ({a:.4g} then {b:.4g} V)")
    tau_avg = 16e-6 / math.log((avg_a - div2_ab) / (avg_b - div2_ab))
    tau_track = 0.8e-6 / math.log((avg_c - avg_d) / (avg_d - avg_e))
    tau_pre, turnoff_v, turnoff_slope, releases = turnoff(window_table, vldo, tau_avg, tau_track)
    values = {
        "div2_ratio": float(np.mean([row[4] / row[3] for row in carrier])),
        "tap_ratio": ptap_a / peak_a,
        "peak_ratio": (peak_3 + (peak_3 - peak_2) * attack / (1 - attack)) / env_c,
        "tau_attack_s": 2e-6 / math.log(1 / attack),
        "tau_fall_s": fit_tau(fall80 - 5.5e-6, falling=True),
        "tau_rise_s": fit_tau(rise80 - 7.5e-6, falling=False),
        "tau_avg_s": tau_avg,
        "tau_track_s": tau_track,
        "tau_peak_s": 16e-6 / math.log(peak_a / peak_b),
        "tau_pre_s": tau_pre,
        "turnoff_v": turnoff_v,
        "turnoff_slope": turnoff_slope,
        "offset_v": ((up_a + down_a) / 2 - level_a + (up_b + down_b) / 2 - level_b) / 2,
        "hysteresis_v": ((down_a - up_a) + (down_b - up_b)) / 2,
        "delay_s": (delay_a + delay_b) / 2,
        "noise_v": noise,
        "vldo_v": vldo,
    }
    params = model.Parameters(values=values, levels=tuple(levels), front=tuple((row[0], row[1], row[7], row[9]) for row in front))
    model.check(params)
    notes = [f"rail in the 80% notch at {row[0]:g} dBm: {row[6]:.3f} V to {row[8]:.3f} V; pin {row[1]:.3f} V to {row[7]:.3f} V, "
             f"{(1 - row[7] / row[1]) * 100:.1f}% deep; in the 50% notch rail {row[10]:.3f} V, pin {row[9]:.3f} V, "
             f"{(1 - row[9] / row[1]) * 100:.1f}% deep" for row in front]
    for level, window, margin in releases:
        modelled = model.precharge_window(params, level)
        notes.append(f"window run: released at ptap {level:.3f} V, {window * 1e6:.1f} us after RST_N, pre - ptap {margin:.3f} V; "
                     f"the turn-off line gives {modelled * 1e6:.1f} us")
    notes.append(f"pre crosses 0.6 V {(pre_off - 22e-6) * 1e6:.1f} us after RST_N in the rc run")
    notes += [f"FILT lags at the 100% notch: fall {(fall100 - 9.5e-6) * 1e9:.0f} ns, rise {(rise100 - 11.5e-6) * 1e9:.0f} ns",
             f"comparator at AVG {level_a:.3f} V: offset {((up_a + down_a) / 2 - level_a) * 1e3:.2f} mV, window {(down_a - up_a) * 1e3:.1f} mV, delay {delay_a * 1e9:.0f} ns",
             f"comparator at AVG {level_b:.3f} V: offset {((up_b + down_b) / 2 - level_b) * 1e3:.2f} mV, window {(down_b - up_b) * 1e3:.1f} mV, delay {delay_b * 1e9:.0f} ns"]
    return params, notes, releases


def save(params, path):
    path.write_text(json.dumps({"values": params.values, "levels": params.levels, "front": params.front}, indent=1))


def load(path):
    data = json.loads(pathlib.Path(path).read_text())
    return model.check(model.Parameters(values=data["values"], levels=tuple(tuple(row) for row in data["levels"]),
                                        front=tuple(tuple(row) for row in data["front"])))


# FIGURES

def noise_margin(params, pin_dbm, depth):
    """Smallest distance of FILT's steady levels from the nearest trip point, over the noise estimate."""
    values = params.values
    _, filt_high = model.steady_levels(params, model.rf_at_pin(params, pin_dbm))
    _, filt_low = model.steady_levels(params, model.pin_level(params, pin_dbm, 1 - depth))
    avg = values["div2_ratio"] * filt_high
    half = values["hysteresis_v"] / 2
    margin = min(filt_high - (avg + values["offset_v"] + half), (avg + values["offset_v"] - half) - filt_low)
    return margin, margin / values["noise_v"]


def main():
    try:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        vldo = float(os.environ["SIGNOFF_VLDO"])
    except KeyError as missing:
        print(f"model: {missing} is not set; run this through the sign-off command", file=sys.stderr)
        return 2
    try:
        outputs = {}
        for name in BLOCKS:
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            source = (ROOT / "benches" / "model" / f"{name}.sp").read_text()
            title, body = source.split("\n", 1)
            outputs[name] = run_deck(name, deck_text(title, body, header, netlist), folder)
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            print(f"# block run {name}: {(after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60:.2f} CPU minutes")
        window_table = measure.load_table(folder / "window.dat", window_columns())
        params, notes, releases = parameters(outputs, vldo, window_table)
        save(params, folder / "params.json")
        raw = {key: rows(outputs[name], key, count, name) for name, key, count in
               (("front", "front", 11), ("edges", "levels", 6), ("edges", "edges", 4), ("edges", "attack", 3), ("rc", "rc", 10),
                ("cmp", "cmp", 8), ("noise", "noise", 1))}
        raw["window"] = [list(row) for row in releases]
        (folder / "blocks.json").write_text(json.dumps(raw, indent=1))
        for note in notes:
            print(f"# {note}")
        for name, value in params.values.items():
            print(f"# parameter {name} = {value:.4g} {model.RANGES[name][0]}")
        for power in WINDOW_POWERS:
            carrier = model.rf_at_pin(params, power)
            notch = model.pin_level(params, power, 1 - FRAME_DEPTH)
            half = model.pin_level(params, power, 0.5)
            env, _ = model.steady_levels(params, carrier)
            ptap = params.values["tap_ratio"] * params.values["peak_ratio"] * env
            print(f"# model at {power:g} dBm: pin {carrier:.3f} V, {notch:.3f} V in an 80% notch ({(1 - notch / carrier) * 100:.1f}% deep), "
                  f"{half / carrier:.3f} of the carrier in a 50% notch, "
                  f"precharge window {model.precharge_window(params, ptap) * 1e6:.1f} us at ptap {ptap:.3f} V")

        # The same frame on transistors
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        title, body = FRAME_DECK.read_text().split("\n", 1)
        run_deck("frame", deck_text(title, body, header, netlist), folder)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"# transistor frame: {(after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60:.2f} CPU minutes")
        transistors = measure.load_table(folder / "demod_mc.dat", measure.COLUMNS["demod_mc"])
        frame = model.judged_frame("demod_alone")
        modelled, _ = model.run_frame(params, frame, FRAME_RESET_US, FRAME_DEPTH, rf_peak=FRAME_RF_PEAK)
        agreement = model.agreement(frame, modelled, transistors)
        for (pulse, a), (_, b) in zip(model.pulse_widths(frame, modelled)[0], model.pulse_widths(frame, transistors)[0]):
            show = lambda width: "missed" if width is None else f"{width:.3f} us"
            print(f"# pulse {pulse.name}: sent {pulse.width_us:.3f} us, model {show(a)}, transistors {show(b)}")

        # The sweep over the span
        table = model.sweep(params, SPAN_DBM, DEPTHS, edge_10_90_us=EDGE_US)
        lines = ["pin_dbm depth edge_us bit_errors pw_error_us first_error_us last_error_us"]
        lines += [f"{r['pin_dbm']:g} {r['depth']:g} {r['edge_us']:g} {r['bit_errors']} {r['pw_error_us']:.4f} "
                  f"{r['first_error_us']:.4f} {r['last_error_us']:.4f}" for r in table]
        (folder / "sweep.txt").write_text("\n".join(lines) + "\n")
        worst = max(table, key=lambda r: (r["bit_errors"], r["pw_error_us"]))
        print(f"# sweep worst at {worst['pin_dbm']:g} dBm, depth {worst['depth']:g}: first pulse {worst['first_error_us']:.3f} us, last {worst['last_error_us']:.3f} us")
        low_margin = min(noise_margin(params, power, depth)[1] for power in SPAN_DBM for depth in DEPTHS)
        print(f"# comparator noise {params.values['noise_v'] * 1e3:.3f} mV rms from .noise (an estimate); "
              f"the smallest steady margin over the span is {low_margin:.0f} times it")
    except (BenchError, model.ModelError, measure.MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"bit_errors = {max(r['bit_errors'] for r in table)}")
    print(f"pw_error_us = {max(r['pw_error_us'] for r in table):.6g}")
    print(f"pw_agreement_us = {agreement:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import math
import os
import pathlib
import sys

import numpy as np

from haawakefront.frame import DELIMITER_US, FRAMES

VLDO_NOMINAL = 1.1
SETTLE_BAND = 0.02          # VLDO within 2% of its settled value
SETTLED_WINDOW_US = 2.0     # VLDO's settled value is its mean over the run's last 2 us
WAKE_LIMIT_US = 20.0        # VLDO is judged from this long after PD release
EDGE_GUARD_US = 0.5         # DOUT may differ from the carrier this close to a sent edge
MATCH_REACH_US = 1.0        # a DOUT pulse answers a sent one if it overlaps it widened by this much
DELIMITER_TOLERANCE = 0.05
RTCAL_RANGE = (2.5 * 0.95, 3.0 * 1.05)   # RTcal against Tari, with 5% of slack
PIVOT_NO_RTCAL = 1.25                    # data-1 pivot in Tari where a frame sends no RTcal
MIN_ROWS = 100

# frame that each bench sends
BENCH_FRAMES = {"rf_decode": "rf_decode", "demod_mc": "demod_alone", "demod_frame": "demod_alone",
                "demod_cw": "demod_alone", "demod_top": "demod_top", "wake_pulse": "wake_pulse"}

COLUMNS = {
    "rf_decode": ("notch", "pdwave", "dout", "rst_n", "vldo", "vrect"),
    "demod_mc": ("notch", "dout", "rst_n", "vldo"),
    "demod_frame": ("notch", "dout", "rst_n", "vldo"),
    "demod_cw": ("notch", "dout", "rst_n", "vldo"),
    "demod_top": ("notch", "dout", "rst_n", "vldo"),
    "wake_pulse": ("notch", "dout", "rst_n", "vldo"),
    "fieldon": ("rst_n", "vldo", "vrect"),
}


class MeasureError(Exception):
    """The bench's output cannot be measured."""


# READING

def load_table(path, names):
    """Columns of a wrdata table with a header line, times in us."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; the deck did not write its table")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty file")
    header = [_bare(word) for word in lines[0].split()]
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: the first line is no header starting with 'time': {lines[0][:80]!r}")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column for {', '.join(missing)} (has {', '.join(header)})")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} values where the header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()[:80]!r}") from None
    if len(rows) < MIN_ROWS:
        raise MeasureError(f"{path}: only {len(rows)} rows; the run ended early or wrote too little")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    table = {"time": time * 1e6}
    for name in names:
        table[name] = data[:, header.index(name)]
    return table


def _bare(name):
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name.rsplit(".", 1)[-1]


# WAVEFORM HELPERS

def crossings(time, values, level, rising):
    """Interpolated times at which values cross level in one direction."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def low_intervals(time, values, level, start=None):
    """(fall, rise) of every stretch below level after start; one still low ends at the last sample."""
    if start is not None:
        keep = time >= start
        time, values = time[keep], values[keep]
    if len(time) < 2:
        return []
    falls = list(crossings(time, values, level, rising=False))
    rises = list(crossings(time, values, level, rising=True))
    if values[0] <= level:
        falls.insert(0, time[0])
    intervals = []
    for fall in falls:
        later = [rise for rise in rises if rise > fall]
        intervals.append((fall, later[0] if later else time[-1]))
    return intervals


def settled_after(time, values, target, band, until):
    """Earliest time after which |values - target| <= band up to until; None if never."""
    window = time <= until
    outside = np.nonzero(window & (np.abs(values - target) > band))[0]
    if len(outside) == 0:
        return time[0]
    last = outside[-1]
    if last + 1 >= len(time) or time[last + 1] > until:
        return None
    return time[last + 1]


# DECODING

def decode(pulses, with_rtcal):
    """Symbols that a PIE decoder reads from DOUT's low pulses: 'delimiter', 'data0', 'rtcal', then bits."""
    pulses = sorted(pulses)
    for index, (fall, rise) in enumerate(pulses):
        if abs((rise - fall) - DELIMITER_US) <= DELIMITER_TOLERANCE * DELIMITER_US:
            break
    else:
        return []
    symbols = ["delimiter"]
    edges = [rise for _, rise in pulses[index:]]
    lengths = np.diff(edges)
    if len(lengths) == 0:
        return symbols
    tari = lengths[0]
    symbols.append("data0")
    if with_rtcal:
        if len(lengths) < 2:
            return symbols
        rtcal = lengths[1]
        low, high = RTCAL_RANGE
        if not low <= rtcal / tari <= high:
            return symbols
        symbols.append("rtcal")
        pivot, rest = rtcal / 2, lengths[2:]
    else:
        pivot, rest = PIVOT_NO_RTCAL * tari, lengths[1:]
    symbols.extend(int(length > pivot) for length in rest)
    return symbols


def symbol_errors(sent, decoded):
    """Element-wise mismatches, each missing or extra symbol counting once."""
    errors = abs(len(sent) - len(decoded))
    errors += sum(1 for a, b in zip(sent, decoded) if a != b)
    return errors


def match_pulses(sent, measured):
    """Width error of every sent pulse against the DOUT pulse that overlaps it most; a missed one errs by its width."""
    free = list(measured)
    errors = []
    for pulse in sent:
        best, best_overlap = None, 0.0
        for candidate in free:
            overlap = min(candidate[1], pulse.rise_us + MATCH_REACH_US) - max(candidate[0], pulse.fall_us - MATCH_REACH_US)
            if overlap > best_overlap:
                best, best_overlap = candidate, overlap
        if best is None:
            errors.append((pulse, None, pulse.width_us))
        else:
            free.remove(best)
            errors.append((pulse, best, abs((best[1] - best[0]) - pulse.width_us)))
    return errors, free


# FIGURES

def measure(frame, table):
    time = table["time"]
    figures, notes = {}, []
    if time[-1] < frame.stop_us - 0.5:
        raise MeasureError(f"the table ends at {time[-1]:.2f} us, before the frame's end at {frame.stop_us:.2f} us")

    sent_pulses = frame.pulses()
    sent_low = low_intervals(time, 1.0 - table["notch"], 0.5)
    sent_count = len(sent_pulses) + len(frame.lead)
    if len(sent_low) != sent_count:
        raise MeasureError(f"the table's envelope has {len(sent_low)} notches where the {frame.name} frame sends {sent_count}")

    if "pdwave" in table:
        releases = crossings(time, table["pdwave"], 0.5, rising=False)
        if len(releases) != 1:
            raise MeasureError(f"PD is released {len(releases)} times in the table; the frame releases it once")
        t_pd = releases[0]
    else:
        t_pd = time[0]

    tail = time >= time[-1] - SETTLED_WINDOW_US
    vldo_settled = float(np.mean(table["vldo"][tail]))
    logic = 0.5 * vldo_settled
    if vldo_settled < 0.5:
        notes.append(f"VLDO settles at {vldo_settled:.3f} V, so no logic level is defined")

    # RST_N: the rise after which it stays high
    rst = table["rst_n"]
    low_rst = np.nonzero(rst <= logic)[0]
    if vldo_settled < 0.5 or (len(low_rst) and low_rst[-1] == len(time) - 1):
        t_rst = None
    elif len(low_rst) == 0:
        t_rst = time[0]
    else:
        t_rst = crossings(time[low_rst[-1]:], rst[low_rst[-1]:], logic, rising=True)[0]

    for lead in frame.lead_pulses():
        if t_rst is None or not lead.fall_us < t_rst < lead.rise_us:
            where = "never" if t_rst is None else f"at {t_rst:.2f} us"
            raise MeasureError(f"RST_N rises {where}, not inside the notch from {lead.fall_us:.2f} to {lead.rise_us:.2f} us, so the run does not test waking in a pulse")
        notes.append(f"RST_N rises at {t_rst:.2f} us, {t_rst - lead.fall_us:.2f} us into the notch")

    # DOUT pulses once RST_N is up
    dout = table["dout"]
    measured = low_intervals(time, dout, logic, start=t_rst) if t_rst is not None else []

    matched, extra = match_pulses(sent_pulses, measured)
    errors = [error for _, _, error in matched]
    for pulse, found, error in matched:
        width = "missed" if found is None else f"{found[1] - found[0]:.3f} us"
        notes.append(f"pulse {pulse.name} at {pulse.fall_us:.2f} us: sent {pulse.width_us:.3f} us, DOUT {width}")

    # A DOUT pulse that answers no sent pulse errs by its own width, except the tail of a lead notch
    for fall, rise in extra:
        in_lead = any(fall < lead.rise_us + MATCH_REACH_US and rise > lead.fall_us - MATCH_REACH_US
                      for lead in frame.lead_pulses())
        if in_lead:
            notes.append(f"DOUT low {fall:.2f} to {rise:.2f} us inside a lead notch")
        else:
            errors.append(rise - fall)
            notes.append(f"extra DOUT pulse {fall:.2f} to {rise:.2f} us")
    figures["pw_error_us"] = max(errors)

    with_rtcal = "rtcal" in frame.symbols
    sent_symbols = ["delimiter", "data0"] + (["rtcal"] if with_rtcal else []) + frame.payload()
    decoded = decode(measured, with_rtcal)
    figures["bit_errors"] = symbol_errors(sent_symbols, decoded)
    notes.append(f"decoded {decoded} against {sent_symbols}")

    if frame.wake_figures:
        delimiter = sent_pulses[0]
        carrier = table["notch"] < 0.5
        guard = np.zeros(len(time), dtype=bool)
        for pulse in sent_pulses:
            for edge in (pulse.fall_us, pulse.rise_us):
                guard |= np.abs(time - edge) < EDGE_GUARD_US
        until = delimiter.rise_us + EDGE_GUARD_US
        wrong = (time >= t_pd) & (time <= until) & ~guard & ((dout > logic) != carrier)
        wrong_index = np.nonzero(wrong)[0]
        t_demod = time[wrong_index[-1]] if len(wrong_index) else t_pd
        if t_demod > delimiter.fall_us:
            notes.append(f"DOUT disagrees with the carrier at {t_demod:.2f} us, after the delimiter began")

        band = SETTLE_BAND * vldo_settled
        t_vldo = settled_after(time, table["vldo"], vldo_settled, band, delimiter.fall_us)
        candidates = [t_rst, t_vldo, t_demod]
        if any(value is None for value in candidates):
            notes.append("RST_N or VLDO never settles before the delimiter; t_wake_us shows the run's length after PD release")
            figures["t_wake_us"] = time[-1] - t_pd
        else:
            figures["t_wake_us"] = max(candidates) - t_pd
            notes.append(f"wake: RST_N {t_rst - t_pd:.2f} us, VLDO {t_vldo - t_pd:.2f} us, DOUT valid {t_demod - t_pd:.2f} us after PD release")

        judged = time >= t_pd + WAKE_LIMIT_US
        if not np.any(judged):
            raise MeasureError("the table ends before VLDO is judged")
        deviation = np.abs(table["vldo"][judged] - VLDO_NOMINAL) / VLDO_NOMINAL * 100.0
        figures["vldo_dev_pct"] = float(np.max(deviation))
        figures["vrect_max_v"] = float(np.max(table["vrect"]))
        notes.append(f"VLDO settles at {vldo_settled:.4f} V")
    return figures, notes


def measure_fieldon(table):
    """Time from field-on (the run's start) to RST_N's release."""
    time = table["time"]
    tail = time >= time[-1] - SETTLED_WINDOW_US
    vldo_settled = float(np.mean(table["vldo"][tail]))
    notes = [f"VLDO settles at {vldo_settled:.4f} V, VRECT ends at {table['vrect'][-1]:.3f} V"]
    rises = crossings(time, table["rst_n"], 0.5 * vldo_settled, rising=True) if vldo_settled >= 0.5 else []
    if len(rises) == 0:
        notes.append("RST_N is never released; t_por_us shows the run's length")
        return {"t_por_us": time[-1] - time[0]}, notes
    return {"t_por_us": rises[0] - time[0]}, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a frame bench from the table its deck writes")
    parser.add_argument("frame", choices=sorted(COLUMNS), help="bench whose table is read")
    parser.add_argument("data", nargs="?", help="wrdata table; default $SIGNOFF_DIR/FRAME.dat")
    options = parser.parse_args(argv)
    data = options.data
    if data is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("measure: no table given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        data = pathlib.Path(folder) / f"{options.frame}.dat"
    try:
        table = load_table(data, COLUMNS[options.frame])
        if options.frame == "fieldon":
            figures, notes = measure_fieldon(table)
        else:
            figures, notes = measure(FRAMES[BENCH_FRAMES[options.frame]], table)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 2
    for note in notes:
        print(f"# {note}")
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"measure: {name} is not finite", file=sys.stderr)
            return 2
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

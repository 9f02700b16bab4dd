#!/usr/bin/env python3
"""The datasheet's curves, from the recorded model sweep (doc/sweep) and a sign-off run's values.csv.

usage: python3 scripts/plot_datasheet.py VALUES_CSV [SWEEP_FOLDER] [OUT_FOLDER]

VALUES_CSV is spec/values.csv of a `signoff run signoff/haawakefront.toml` (the CI run), which gives
the transistor points. Writes pw_error_vs_power.png, supplies_vs_power.png and comparator_trips.png.
"""

import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "C0", "slow": "C3", "fast": "C2"}


def read_table(path):
    rows = []
    header = None
    for line in path.read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        words = line.split()
        if header is None:
            header = words
            continue
        rows.append(dict(zip(header, words[:len(header)])))
    if header is None:
        raise SystemExit(f"plot_datasheet: {path} holds no table")
    return rows


def read_blocks(path):
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and not words[0].startswith("#"):
            found.setdefault(words[0], []).append([float(word) for word in words[1:]])
    return found


def transistor_points(values_csv, row_names):
    """(corner, pin_dbm, value) of rows measured on transistors in a sign-off run."""
    points = []
    with open(values_csv) as handle:
        for entry in csv.DictReader(handle):
            if entry["row"] not in row_names:
                continue
            words = entry["where"].split()
            settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if "pin_dbm" in settings:
                points.append((words[0], float(settings["pin_dbm"]), float(entry["value"])))
    return sorted(set(points))


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    values_csv = pathlib.Path(argv[1])
    sweep = pathlib.Path(argv[2]) if len(argv) > 2 else pathlib.Path("doc/sweep")
    out = pathlib.Path(argv[3]) if len(argv) > 3 else pathlib.Path("doc")

    # PULSE WIDTH ERROR AGAINST INPUT POWER
    figure, axis = plt.subplots(figsize=(7, 3.6), dpi=100)
    for corner in CORNERS:
        rows = read_table(sweep / f"sweep_{corner}.txt")
        for depth, style in (("0.8", "-"), ("1", "--")):
            chosen = [r for r in rows if r["depth"] == depth]
            axis.plot([float(r["pin_dbm"]) for r in chosen], [float(r["pw_error_us"]) for r in chosen], style,
                      color=COLOURS[corner], label=f"model {corner}, depth {depth}")
    for corner, power, value in transistor_points(values_csv, {"pulse_low", "pulse_high", "decode_sensitivity_pulse"}):
        axis.plot(power, value, "o", color=COLOURS.get(corner, "k"))
    axis.plot([], [], "ko", label="transistors (sign-off run)")
    axis.axhline(0.3, color="0.5", linestyle=":", label="limit 0.3 us")
    axis.axvspan(-6, 10, color="0.95")
    axis.set_ylim(0.0, 1.0)
    axis.text(-14.5, 0.92, "lines that leave the top are lost pulses (3.1 or 12.5 us)", fontsize=7)
    axis.set_xlabel("input power (dBm)")
    axis.set_ylabel("low-pulse width error (us)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(out / "pw_error_vs_power.png")

    # SUPPLIES AGAINST INPUT POWER
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for corner in CORNERS:
        front = read_blocks(sweep / f"blocks_{corner}.txt")["front"]
        axes[0].plot([row[0] for row in front], [row[6] for row in front], "-o", markersize=3, color=COLOURS[corner],
                     label=f"VRECT {corner} (model block run)")
        axes[0].plot([row[0] for row in front], [row[1] for row in front], ":", color=COLOURS[corner],
                     label=f"RF peak at the demodulator {corner}")
    for corner, power, value in transistor_points(values_csv, {"ldo_low", "ldo_high"}):
        axes[1].plot(power, value, "o", color=COLOURS.get(corner, "k"), label=corner)
    axes[1].axhline(5.0, color="0.5", linestyle=":", label="limit 5%")
    axes[0].set_xlabel("input power (dBm)")
    axes[0].set_ylabel("V")
    axes[1].set_xlabel("input power (dBm)")
    axes[1].set_ylabel("largest VLDO deviation (%)")
    for axis in axes:
        axis.grid(alpha=0.3)
        handles, labels = axis.get_legend_handles_labels()
        unique = dict(zip(labels, handles))
        axis.legend(unique.values(), unique.keys(), fontsize=6)
    figure.tight_layout()
    figure.savefig(out / "supplies_vs_power.png")

    # COMPARATOR TRIP POINTS
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        (level_a, down_a, up_a, _, level_b, down_b, up_b, _), = read_blocks(sweep / f"blocks_{corner}.txt")["cmp"]
        levels = [level_a, level_b]
        axis.plot(levels, [(down_a - level_a) * 1e3, (down_b - level_b) * 1e3], "-v", color=COLOURS[corner],
                  label=f"{corner}: FILT falling, DOUT low")
        axis.plot(levels, [(up_a - level_a) * 1e3, (up_b - level_b) * 1e3], "-^", color=COLOURS[corner],
                  label=f"{corner}: FILT rising, DOUT high")
    axis.set_xlabel("AVG (V)")
    axis.set_ylabel("trip point, FILT - AVG (mV)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(out / "comparator_trips.png")
    print(f"wrote {out}/pw_error_vs_power.png, supplies_vs_power.png and comparator_trips.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

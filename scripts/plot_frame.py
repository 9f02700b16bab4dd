#!/usr/bin/env python3

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from haawakefront.measure import COLUMNS, load_table  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Plot an rf_decode table")
    parser.add_argument("table", help="rf_decode.dat written by the bench")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    options = parser.parse_args()
    table = load_table(options.table, COLUMNS["rf_decode"])
    time = table["time"]

    figure, axes = plt.subplots(3, 1, figsize=(8, 5.5), sharex=True, dpi=100)
    axes[0].plot(time, 1.0 - table["notch"], color="0.6", label="sent envelope, share of its swing")
    axes[0].plot(time, table["dout"], label="DOUT (V)")
    axes[0].plot(time, table["rst_n"], "--", label="RST_N (V)")
    axes[0].set_ylim(-0.1, 1.3)
    axes[1].plot(time, table["vldo"], label="VLDO")
    axes[1].axhspan(1.045, 1.155, color="0.9", label="1.1 V within 5%")
    axes[1].set_ylim(0.0, 1.3)
    axes[2].plot(time, table["vrect"], label="VRECT")
    axes[2].axhline(3.0, color="0.5", linestyle=":", label="3.0 V")
    axes[2].set_ylim(0.0, 3.2)
    axes[1].set_ylabel("V")
    axes[2].set_ylabel("V")
    axes[2].set_xlabel("time (us)")
    for axis in axes:
        axis.legend(loc="lower right", fontsize=7)
        axis.grid(alpha=0.3)
    if options.title:
        axes[0].set_title(options.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(options.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())

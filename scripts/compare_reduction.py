#!/usr/bin/env python3
"""DOUT of the demodulator frame on Magic's extraction against the reduced netlist."""

import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "reduction"
THRESHOLD = 0.55


def simulate(defines, folder, corner):
    """demod_frame of signoff/demod.toml; reduced= empty there takes Magic's extraction as it is."""
    command = ["signoff", "sim", *defines, "signoff/demod.toml", "demod_frame", "--corner", corner, "-j", "2",
               "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"compare_reduction: {' '.join(command)} failed\n{result.stdout}{result.stderr}")


def edges(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    column = next((k for k, name in enumerate(names) if name == "v(dout)"), None)
    if column is None or data.ndim != 2:
        sys.exit(f"compare_reduction: no v(dout) in {path}")
    time, level = data[:, 0], data[:, column] - THRESHOLD
    cross = np.nonzero(np.sign(level[1:]) != np.sign(level[:-1]))[0]
    return time[cross] - level[cross] * (time[cross + 1] - time[cross]) / (level[cross + 1] - level[cross])


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    OUT.mkdir(parents=True, exist_ok=True)
    simulate(["-D", "reduced="], OUT / "magic", corner)
    simulate([], OUT / "reduced", corner)
    runs = sorted((OUT / "magic" / "spec" / "demod_frame").glob(f"{corner}_*"))
    if not runs:
        sys.exit("compare_reduction: no demod_frame runs")
    worst = 0.0
    print("run, DOUT edges, largest edge difference (ns)")
    for magic in runs:
        reduced = OUT / "reduced" / "spec" / "demod_frame" / magic.name
        first, second = edges(magic / "demod_frame.dat"), edges(reduced / "demod_frame.dat")
        if len(first) != len(second):
            print(f"{magic.name}, {len(first)} against {len(second)}, edges differ in number")
            worst = float("inf")
            continue
        largest = float(np.max(np.abs(first - second))) * 1e9
        worst = max(worst, largest)
        print(f"{magic.name}, {len(first)}, {largest:.2f}")
    print(f"largest_edge_difference_ns = {worst:.2f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
import pathlib
import sys


def config_cpu(folder):
    """CPU minutes of each sign-off run, from the user and system seconds that time(1) wrote."""
    rows = {}
    for path in sorted(pathlib.Path(folder).glob("*.cpu")):
        words = path.read_text().split()
        try:
            user, system = float(words[-2]), float(words[-1])
        except (IndexError, ValueError):
            raise SystemExit(f"cpu_minutes: {path} holds no user and system seconds: {path.read_text()[:80]!r}")
        rows[path.stem] = (user + system) / 60.0
    if not rows:
        raise SystemExit(f"cpu_minutes: no .cpu file in {folder}")
    return rows


def bench_runs(folder):
    """Wall minutes of every run of every bench, from the deck's and the log's file times."""
    benches = {}
    for log in sorted(pathlib.Path(folder).glob("*/spec/*/*/run.log")):
        deck = log.with_name("run.sp")
        if not deck.exists():
            continue
        config, bench = log.parts[-5], log.parts[-3]
        minutes = max(0.0, log.stat().st_mtime - deck.stat().st_mtime) / 60.0
        benches.setdefault((config, bench), []).append(minutes)
    return benches


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: cpu_minutes.py CPU_FOLDER SIGNOFF_FOLDER")
    cpu = config_cpu(sys.argv[1])
    for name, minutes in cpu.items():
        print(f"{name}: {minutes:.1f} CPU minutes")
    print(f"all configurations: {sum(cpu.values()):.1f} CPU minutes")
    print("bench, runs, wall minutes per run (least to most), wall minutes in all")
    for (config, bench), runs in sorted(bench_runs(sys.argv[2]).items()):
        print(f"{config} {bench}: {len(runs)} runs, {min(runs):.1f} to {max(runs):.1f}, {sum(runs):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

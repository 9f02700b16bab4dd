#!/usr/bin/env python3

import argparse
import concurrent.futures
import os
import pathlib
import re
import statistics
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "haawakefront.toml"
BUILD = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.rst"

# SHORTEST BENCH OF EACH SUPPLY BLOCK AND ITS FIGURES IN THE TABLE
BENCHES = {
    "startup": ("t_start_us", "t_start_hi_us", "t_ldo_hi_us", "t_por_hi_us", "rst_back"),
    "ldo_dc": ("vldo_dev_pct", "vref_v"),
    "ldo_loop": ("phase_margin_deg", "ugf_khz", "load_step_mv", "rail_step_mv"),
    "reference_loop": ("ref_phase_margin_deg", "ref_ugf_khz"),
    "pdown": ("ipd_na", "clamp_na", "vldo_pd_v"),
    "quiescent": ("iq_ua", "vldo_q_v", "rst_n_q_v"),
    "clamp": ("clamp_v05_v", "clamp_v2_v", "clamp_i18_na", "clamp_i20_na", "rail_sag_v", "rail_peak_v",
              "ramp_i18_ua"),
    "comparator": ("offset_mv", "hysteresis_mv"),
    "rf_decode": ("bit_errors", "pw_error_us", "vldo_dev_pct", "vrect_max_v", "t_wake_us"),
}

# CROSSINGS
# name, corner, rail, temperature, description
CROSSINGS = (
    ("slow_cold_3v0", "slow", 3.0, 0, "ss, 0 C, 3.0 V rail, res and cap wcs"),
    ("fast_hot_1v5", "fast", 1.5, 70, "ff, 70 C, 1.5 V rail, res and cap bcs"),
    ("rc_wcs_mos_ff", "rc_wcs_mos_ff", 2.0, 27, "ff MOS, res and cap wcs, 27 C, 2.0 V rail"),
    ("rc_bcs_mos_ss", "rc_bcs_mos_ss", 2.0, 27, "ss MOS, res and cap bcs, 27 C, 2.0 V rail"),
)

# pdown is also run at its row's own rail, because the clamp conducts well below 3.0 V
OWN_RAIL = {"pdown": 1.8}

# Where passives cross the MOS, the clamp's knee and VREF move with their resistors, so pdown at its
# own rail, the clamp's bench and ldo_dc are run at both ends of the temperature range as well.
PASSIVE_CROSSINGS = ("rc_wcs_mos_ff", "rc_bcs_mos_ss")
TEMPERATURE_ENDS = {"pdown": OWN_RAIL["pdown"], "clamp": None, "ldo_dc": None}
TEMPERATURES = (0, 70)

# WHOLE-MACRO FRAMES
# rf_decode's two binding frames at both passive crossings and both temperature ends, with the
# demodulator from its reduced extraction as in sign-off. The rail is rectified, so no rail is set.
# The command judges every rf_decode row on a run, so each frame keeps only the rows of its own level.
FRAMES = (("-6 dBm, 80%", {"pin_dbm": -6, "depth": 0.8}), ("+10 dBm, 100%", {"pin_dbm": 10, "depth": 1.0}))
FRAME_ROWS = {
    "-6 dBm, 80%": ("decode_low", "pulse_low", "ldo_low", "wake_low"),
    "+10 dBm, 100%": ("decode_high", "pulse_high", "ldo_high", "rail_high", "wake_high"),
}

# The clamp's bench sets its own rails, so it takes the crossing's models and temperature only
RAIL_FREE = ("clamp",)

# MISMATCH
# bench, crossing, rail, temperature, samples: pdown where the clamp leaks most, on signoff's fixed seeds
MISMATCH = (("pdown", "rc_wcs_mos_ff", 1.8, 70, 30),)

# The configured corners never cross passives with MOS, so these two are added to a copy of the
# configuration under build/.
EXTRA_CORNERS = """
[[corner]]
name = "rc_wcs_mos_ff"
process = "ff"
vdd = 2.0
temp = 27
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vldo = 1.1}

[[corner]]
name = "rc_bcs_mos_ss"
process = "ss"
vdd = 2.0
temp = 27
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vldo = 1.1}
"""

READING = """- The clamp sinks 0.5 mA near 2.8 V at typical, so at a 3.0 V rail it shunts milliamperes. pdown
  then reads the clamp, and the quiescent bench subtracts two clamp currents of that size, which
  leaves no usable figure. The current rows hold at their own rails (1.8 V and 2.0 V).
- With ff MOS and wcs resistors the knee falls by about 0.4 V, so pdown at 2.0 V reads the clamp's
  onset. At 1.8 V the clamp leaks most there at 70 C, where the shunt's subthreshold current sets
  pdown. That case is also run with mismatch.
- With ss MOS and bcs resistors the knee rises. The clamp bench puts the 0.5 mA point above 3.0 V
  at rc_bcs_mos_ss, and the +10 dBm frames there take the rail over rail_high's limit at 0 and 70 C.
  The case is listed in signoff/pending.
- VREF moves with the MOS and, through the bias current, with rhigh, and the two crossings move it
  most: ldo_dc puts VLDO about 1% low at rc_wcs_mos_ff and 2% high at rc_bcs_mos_ss. The frames add
  the notches' ripple and the demodulator's draw on top, and stay under 3% at both crossings and
  both temperature ends.
"""

ROW = re.compile(r"^row (\w+), (met|missed|not measured)\b[^:]*:\s*(.*?)(?: at \S+.*)?$")


def configuration():
    BUILD.mkdir(parents=True, exist_ok=True)
    path = BUILD / "haawakefront.toml"
    path.write_text(CONFIG.read_text() + EXTRA_CORNERS)
    return path


def run(config, bench, crossing, rail=None, temp=None, samples=0, frame=None):
    name, corner, crossing_rail, crossing_temp, _ = crossing
    if rail is None:
        rail = crossing_rail
    else:
        name = f"{name}, {rail} V"
    if temp is None:
        temp = crossing_temp
    else:
        name = f"{name}, {temp} C"
    if frame is not None:
        name = f"{name}, {frame[0]}"
    out = BUILD / f"{bench}.{re.sub(r'[^0-9A-Za-z_.+-]', '', name.replace(', ', '.'))}"
    if samples:
        out = out.with_name(out.name + f".{samples}samples")
    if frame is not None:
        conditions = ["--at", f"temp={temp}"]
        for key, value in frame[1].items():
            conditions += ["--at", f"{key}={value}"]
        views = []
    else:
        conditions = ["--at", f"temp={temp}"] if bench in RAIL_FREE else ["--at", f"vdd={rail}", "--at", f"temp={temp}"]
        views = ["--schematic"]
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner, *conditions,
               *views, "--samples", str(samples), "-j", "1", "--out", str(out.relative_to(ROOT))]
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text = process.stdout.read()
    _, _, usage = os.wait4(process.pid, 0)
    out.with_suffix(out.suffix + ".log").write_text(text)
    result = {"bench": bench, "crossing": name, "text": text, "cpu_s": usage.ru_utime + usage.ru_stime,
              "rows": FRAME_ROWS[frame[0]] if frame is not None else None,
              "command": " ".join(command[:3] + command[3:5 + len(conditions)])}
    if samples:
        result["samples"] = sample_values(out, bench)
    return result


# A sample whose ngspice run stopped still prints its figures, from measures that failed
FAILED_RUN = re.compile(r"simulation\(s\) aborted|^Error", re.MULTILINE)


def sample_values(out, bench):
    values = []
    for log in sorted((out / "spec" / bench).glob("*_sample_*/run.log"),
                      key=lambda path: int(path.parent.name.rsplit("_", 1)[1])):
        text = log.read_text()
        if FAILED_RUN.search(text):
            values.append({"failed": True})
            continue
        values.append({key: float(value) for key, value in
                       re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)})
    return values


def figures(result):
    values = {}
    prefix = f"{result['bench']} "
    for line in result["text"].splitlines():
        if line.startswith(prefix) and ": " in line:
            head, body = line.split(": ", 1)
            if head.endswith(" mismatch"):
                continue
            if body.startswith("ngspice"):
                values["error"] = body.split(",")[0]
            for key, value in re.findall(r"(\w+)=([^,\s]+)", body):
                values[key] = value
    return values


def rows(result):
    found = []
    for line in result["text"].splitlines():
        match = ROW.match(line.strip())
        if match and (result.get("rows") is None or match.group(1) in result["rows"]):
            found.append(f"{match.group(1)} {match.group(2)}")
    return "; ".join(found) or "no row"


def number(text):
    try:
        return f"{float(text):.4g}"
    except ValueError:
        return text


def grid(header, lines):
    widths = [max(len(row[i]) for row in lines + [header]) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in lines]
    text.append(rule)
    return "\n".join(text)


def table(results):
    header = ("Bench", "Crossing", "Figures", "Rows", "CPU s")
    lines = []
    for result in results:
        values = figures(result)
        if "error" in values:
            shown = values["error"]
        else:
            shown = ", ".join(f"{key} {number(values[key])}" for key in BENCHES[result["bench"]] if key in values)
            missing = [key for key in BENCHES[result["bench"]] if key not in values]
            if missing:
                shown += (", " if shown else "") + "no " + ", ".join(missing)
        lines.append((result["bench"], result["crossing"], shown, rows(result), f"{result['cpu_s']:.0f}"))
    return grid(header, lines)


def mismatch_table(results):
    header = ("Bench", "Crossing", "Figure", "Samples", "Nominal", "Mean", "Sigma", "Worst sample",
              "Mean + 3 sigma", "CPU s")
    lines = []
    for result in results:
        key = BENCHES[result["bench"]][0]
        drawn = [sample[key] for sample in result["samples"] if key in sample and not sample.get("failed")]
        failed = len(result["samples"]) - len(drawn)
        count = f"{len(drawn)}, {failed} failed" if failed else str(len(drawn))
        nominal = figures(result).get(key, "none")
        if len(drawn) < 2:
            lines.append((result["bench"], result["crossing"], key, count, number(nominal),
                          "", "", "", "", f"{result['cpu_s']:.0f}"))
            continue
        mean = statistics.mean(drawn)
        sigma = statistics.stdev(drawn)
        lines.append((result["bench"], result["crossing"], key, count, number(nominal),
                      number(mean), number(sigma), number(max(drawn)), number(mean + 3 * sigma),
                      f"{result['cpu_s']:.0f}"))
    return grid(header, lines)


def document(results, spread, framed):
    crossings = "\n".join(f"   * - {name}\n     - {about}\n     - ``--corner {corner} --at vdd={rail} --at temp={temp}``"
                          for name, corner, rail, temp, about in CROSSINGS)
    cpu = sum(result["cpu_s"] for result in results + spread + framed) / 60
    sampled = ", ".join(f"{bench} at {name}, {rail} V and {temp} C ({samples} samples)"
                        for bench, name, rail, temp, samples in MISMATCH)
    return f"""Crossings
=========

The configured corners tie slow process to cold and a 1.5 V rail, and fast process to hot and a
3.0 V rail, with the passives moving with the MOS. The supply blocks must also hold where these
cross. We run the shortest bench of each supply block, the clamp's own bench and the comparator
bench at four crossings, and the whole macro's two binding frames where the passives cross the MOS.
Every block run is ``signoff sim`` on the schematics (``--schematic``), on a copy of the sign-off
configuration that adds the two passive corners. ``make crossings`` repeats all of them and writes
this page.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Models and conditions
     - Run
{crossings}

Results
-------

A row is judged at the crossing's rail and temperature, which may differ from the row's own.
pdown is run at its row's 1.8 V rail as well. Where passives cross the MOS, pdown at 1.8 V, the
clamp's bench and ldo_dc are also run at 0 and 70 C.
clamp_na is the current of a second clamp instance on its own 1.8 V source. The CPU time is that of
the whole ``signoff sim`` run on one core.

{table(results)}

Mismatch
--------

We run {sampled}
on signoff's fixed seeds (``--samples``). Nominal is the run without mismatch. Each sample draws
both clamp instances afresh, so only ipd_na is given.

{mismatch_table(spread)}

Whole-macro frames
------------------

rf_decode runs at -6 dBm with 80% depth and at +10 dBm with 100% depth, at both crossings of passives
against MOS and at 0 and 70 C, on every block's schematic with the demodulator's reduced extraction,
as in sign-off (``--at pin_dbm=P --at depth=D --at temp=T``, without ``--schematic``). The rail is
rectified from the carrier, so it is not set. Only the rows of the frame's own input level are given.

{table(framed)}

The {len(results) + len(spread) + len(framed)} runs took {cpu:.1f} CPU minutes in all.

Reading the results
-------------------

{READING}"""


def label(job):
    bench, (name, *_), *rest = job
    parts = [bench, name]
    if len(rest) > 0 and rest[0] is not None:
        parts.append(f"{rest[0]} V")
    if len(rest) > 1 and rest[1] is not None:
        parts.append(f"{rest[1]} C")
    if len(rest) > 3 and rest[3] is not None:
        parts.append(rest[3][0])
    return ", ".join(parts)


def main():
    parser = argparse.ArgumentParser(description="run the supply benches at the crossings and write doc/crossings.rst")
    parser.add_argument("--cores", type=int, default=2, help="runs at once, one core each")
    parser.add_argument("--only", nargs="+", metavar="TEXT",
                        help="run only the jobs whose bench and crossing hold one of these texts, and leave the page as it is")
    arguments = parser.parse_args()
    config = configuration()
    by_name = {crossing[0]: crossing for crossing in CROSSINGS}
    jobs = [(bench, crossing) for bench in BENCHES if bench != "rf_decode" for crossing in CROSSINGS]
    jobs += [(bench, crossing, rail) for bench, rail in OWN_RAIL.items() for crossing in CROSSINGS]
    jobs += [(bench, by_name[name], rail, temp) for bench, rail in TEMPERATURE_ENDS.items()
             for name in PASSIVE_CROSSINGS for temp in TEMPERATURES]
    # The frames and the mismatch runs are the longest, so they start first
    frames = [("rf_decode", by_name[name], None, temp, 0, frame)
              for name in PASSIVE_CROSSINGS for temp in TEMPERATURES for frame in FRAMES]
    sampled = [(bench, by_name[name], rail, temp, samples) for bench, name, rail, temp, samples in MISMATCH]
    if arguments.only:
        chosen = [job for job in frames + sampled + jobs if any(text in label(job) for text in arguments.only)]
        if not chosen:
            raise SystemExit(f"crossings: no job matches {arguments.only}")
        with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.cores) as pool:
            for result in pool.map(lambda job: run(config, *job), chosen):
                print(f"{result['bench']} {result['crossing']}: {figures(result)} [{rows(result)}] {result['cpu_s']:.0f} s")
        return 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.cores) as pool:
        finished = list(pool.map(lambda job: run(config, *job), frames + sampled + jobs))
    framed = finished[:len(frames)]
    spread = finished[len(frames):len(frames) + len(sampled)]
    results = finished[len(frames) + len(sampled):]
    for result in finished:
        print(f"{result['bench']} {result['crossing']}: {figures(result)} [{rows(result)}] {result['cpu_s']:.0f} s")
    DOC.write_text(document(results, spread, framed))
    print(f"wrote {DOC.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3

import argparse
import concurrent.futures
import os
import pathlib
import re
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
    "pdown": ("ipd_na", "vldo_pd_v"),
    "quiescent": ("iq_ua", "vldo_q_v", "rst_n_q_v"),
    "comparator": ("offset_mv", "hysteresis_mv"),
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

ROW = re.compile(r"^row (\w+), (met|missed|not measured)\b[^:]*:\s*(.*?)(?: at \S+.*)?$")


def configuration():
    BUILD.mkdir(parents=True, exist_ok=True)
    path = BUILD / "haawakefront.toml"
    path.write_text(CONFIG.read_text() + EXTRA_CORNERS)
    return path


def run(config, bench, crossing, rail=None):
    name, corner, crossing_rail, temp, _ = crossing
    if rail is None:
        rail = crossing_rail
    else:
        name = f"{name}, {rail} V"
    out = BUILD / f"{bench}.{name.replace(', ', '.').replace(' ', '')}"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner,
               "--at", f"vdd={rail}", "--at", f"temp={temp}", "--schematic", "--samples", "0", "-j", "1",
               "--out", str(out.relative_to(ROOT))]
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text = process.stdout.read()
    _, _, usage = os.wait4(process.pid, 0)
    out.with_suffix(out.suffix + ".log").write_text(text)
    return {"bench": bench, "crossing": name, "text": text, "cpu_s": usage.ru_utime + usage.ru_stime,
            "command": " ".join(command[:3] + command[3:9])}


def figures(result):
    values = {}
    prefix = f"{result['bench']} "
    for line in result["text"].splitlines():
        if line.startswith(prefix) and ": " in line:
            body = line.split(": ", 1)[1]
            if body.startswith("ngspice"):
                values["error"] = body.split(",")[0]
            for key, value in re.findall(r"(\w+)=([^,\s]+)", body):
                values[key] = value
    return values


def rows(result):
    found = []
    for line in result["text"].splitlines():
        match = ROW.match(line.strip())
        if match:
            found.append(f"{match.group(1)} {match.group(2)}")
    return "; ".join(found) or "no row"


def number(text):
    try:
        return f"{float(text):.4g}"
    except ValueError:
        return text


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
    widths = [max(len(row[i]) for row in lines + [header]) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in lines]
    text.append(rule)
    return "\n".join(text)


def document(results):
    crossings = "\n".join(f"   * - {name}\n     - {about}\n     - ``--corner {corner} --at vdd={rail} --at temp={temp}``"
                          for name, corner, rail, temp, about in CROSSINGS)
    cpu = sum(result["cpu_s"] for result in results) / 60
    return f"""Crossings
=========

The configured corners tie slow process to cold and a 1.5 V rail, and fast process to hot and a
3.0 V rail, with the passives moving with the MOS. The supply blocks must also hold where these
cross. We run the shortest bench of each supply block, and the comparator bench, at four crossings.
Every run is ``signoff sim`` on the schematics (``--schematic --samples 0``), on a copy of the
sign-off configuration that adds the two passive corners. ``make crossings``
repeats all of them and writes this page.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Models and conditions
     - Run
{crossings}

Results
-------

A row is judged at the crossing's rail and temperature, which may differ from the row's own.
pdown is run at its row's 1.8 V rail as well. The CPU time is that of the whole ``signoff sim``
run on one core.

{table(results)}

The {len(results)} runs took {cpu:.1f} CPU minutes in all.

Reading the results
-------------------

- The clamp's knee is near 2.5 V, so at a 3.0 V rail it shunts about a milliampere. pdown then reads
  the clamp, and the quiescent bench subtracts two clamp currents of that size, which leaves no
  usable figure. The current rows hold at their own rails (1.8 V and 2.0 V).
- With ff MOS and wcs resistors the clamp's knee falls towards 2 V, so pdown at 2.0 V reads the
  clamp's onset. The row's own rail is in the table as well.
"""


def main():
    parser = argparse.ArgumentParser(description="run the supply benches at the crossings and write doc/crossings.rst")
    parser.add_argument("--cores", type=int, default=2, help="runs at once, one core each")
    cores = parser.parse_args().cores
    config = configuration()
    jobs = [(bench, crossing) for bench in BENCHES for crossing in CROSSINGS]
    jobs += [(bench, crossing, rail) for bench, rail in OWN_RAIL.items() for crossing in CROSSINGS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=cores) as pool:
        results = list(pool.map(lambda job: run(config, *job), jobs))
    for result in results:
        print(f"{result['bench']} {result['crossing']}: {figures(result)} [{rows(result)}] {result['cpu_s']:.0f} s")
    DOC.write_text(document(results))
    print(f"wrote {DOC.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ldo_dc.sp"

# lv library, hv library
SKEWS = {
    "lv_slow_hv_fast": ("mos_ss", "mos_ff"),
    "lv_fast_hv_slow": ("mos_ff", "mos_ss"),
    "n_slow_p_fast": ("mos_sf", "mos_sf"),
    "n_fast_p_slow": ("mos_fs", "mos_fs"),
}
FIGURES = ("vldo_dev_pct", "vref_v")


def skewed_header(header, lv, hv):
    replaced = {"lv": 0, "hv": 0}

    def swap(match):
        kind = match.group(2).lower()
        replaced[kind] += 1
        return f"{match.group(1)}{lv if kind == 'lv' else hv}"

    text = re.sub(r"(\.lib\s+\S*cornerMOS(lv|hv)\.lib\s+)mos_\w+", swap, header, flags=re.IGNORECASE)
    if replaced != {"lv": 1, "hv": 1}:
        raise SystemExit(f"skew: the header names the MOS libraries {replaced} times, not once each")
    return text


def run(name, header, netlist, body, folder):
    deck = folder / f"skew_{name}.sp"
    deck.write_text(f"skew {name}\n{header}\n.include {netlist}\n{body}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=900)
    (folder / f"skew_{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"skew: ngspice failed on {deck.name} (exit {result.returncode})")
    values = {}
    for figure in FIGURES:
        found = re.findall(rf"^{figure} = (\S+)$", result.stdout, flags=re.MULTILINE)
        if len(found) != 1:
            raise SystemExit(f"skew: {deck.name} printed {figure} {len(found)} times")
        values[figure] = float(found[0])
    return values


def main():
    try:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SystemExit(f"skew: {missing} is not set; run this through the sign-off command")
    body = DECK.read_text().split("\n", 1)[1]
    worst = {"vldo_dev_pct": 0.0, "vref_v": None}
    for name, (lv, hv) in SKEWS.items():
        values = run(name, skewed_header(header, lv, hv), netlist, body, folder)
        print(f"# {name}: VREF {values['vref_v']:.4f} V, VLDO off by {values['vldo_dev_pct']:.2f}%")
        worst["vldo_dev_pct"] = max(worst["vldo_dev_pct"], values["vldo_dev_pct"])
    print(f"vldo_skew_pct = {worst['vldo_dev_pct']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3

import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = ROOT / "ip" / "haawakefront.spice"
DECKS = ("device_carrier", "device_release")
MACRO = ("xmacro", "haawakefront")

MOS = {"sg13_hv_nmos": ("hv", "n"), "sg13_hv_pmos": ("hv", "p"),
       "sg13_lv_nmos": ("lv", "n"), "sg13_lv_pmos": ("lv", "p")}
PAIRS = (("gs", 1, 2), ("gd", 1, 0), ("ds", 0, 2))

# The process specification rates thick oxide at 3.3 V only from these gate lengths on
RATED_LENGTH = {"sg13_hv_nmos": 0.6e-6, "sg13_hv_pmos": 0.5e-6}
FIGURES = [f"{kind}_{pair}_max_v" for kind in ("hv", "lv") for pair, _, _ in PAIRS]
FIGURES += ["hv_short_max_v", "well_min_v", "isolated_well_forward_v", "isolated_junction_forward_v"]
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# A deck that changes state part-way is judged in each state apart, split where its parameter says
STATES = {"device_carrier": ("t_release", "power-down", "running")}

# A deck that claims the running macro must show it running, VLDO within 5% of 1.1 V and RST_N high,
# at the time its parameter names
RUNNING = {"device_carrier": "t_notch"}


def statements(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    found, current = {}, None
    for line in statements(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            current = found.setdefault(words[1], {"ports": [w for w in words[2:] if "=" not in w], "parts": []})
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            plain = [w for w in words if "=" not in w]
            values = dict(w.split("=", 1) for w in words if "=" in w)
            current["parts"].append((plain[0], plain[1:-1], plain[-1], values))
    return found


def netlist_value(text):
    """A netlist value such as 0.45u or 4.5e-07 in base units."""
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def flatten(cells, name, path, nets, devices):
    """Walk one instance, mapping every local net to its name at the top of the deck."""
    cell = cells[name]
    local = dict(zip(cell["ports"], nets))

    def net(word):
        return local.get(word, f"{path}.{word}")

    # An NMOS sits in an isolated p-well if its bulk is the p-well net of an isolbox in the same cell, or
    # any net but the substrate: on a p-substrate a p-well is a net of its own only inside a deep n-well
    # tub, and LVS of a drawn cell fails if the tub is missing, since the p-well then joins VSS.
    wells = {net(nodes[0]) for _, nodes, model, _ in cell["parts"] if model == "isolbox"}
    for instance, nodes, model, values in cell["parts"]:
        mapped = [net(word) for word in nodes]
        if model in MOS:
            isolated = MOS[model][1] == "n" and (mapped[3] in wells or mapped[3] != "0")
            devices.append({"name": f"{path}.{instance}", "model": model, "nodes": mapped, "isolated": isolated,
                            "length": netlist_value(values.get("l", "0"))})
        elif model == "isolbox":
            devices.append({"name": f"{path}.{instance}", "model": model, "nodes": mapped})
        elif model in cells:
            flatten(cells, model, f"{path}.{instance}", mapped, devices)
    return devices


def macro_devices(netlist_text):
    cells = subcircuits(netlist_text + "\n" + TOP.read_text())
    instance, name = MACRO
    ports = cells[name]["ports"]
    top_nets = [port if port != "vss" else "0" for port in ports]
    return flatten(cells, name, instance, top_nets, [])


def probe(node):
    return "0" if node == "0" else f"v({node})"


def deck_time(name, body, parameter):
    found = re.search(rf"^\.param .*\b{parameter}=(\S+)", body, flags=re.MULTILINE)
    if not found:
        raise SystemExit(f"device_voltages: {name} sets no {parameter}")
    return netlist_value(found.group(1))


def running_time(name, body):
    """The time at which a deck must show the macro running, or None."""
    return deck_time(name, body, RUNNING[name]) if name in RUNNING else None


def windows(name, body):
    """The states of a deck as (name, start, stop) in seconds, None for an open end."""
    if name not in STATES:
        return [("whole", None, None)]
    parameter, before, after = STATES[name]
    split = deck_time(name, body, parameter)
    return [(before, None, split), (after, split, None)]


def check_running(name, output):
    found = re.search(r"^running (\S+) (\S+)$", output, flags=re.MULTILINE)
    if not found:
        raise SystemExit(f"device_voltages: {name} printed no running check")
    try:
        vldo, rst_n = (float(word) for word in found.groups())
    except ValueError:
        raise SystemExit(f"device_voltages: {name} printed a garbled running check: {found.group(0)}")
    if abs(vldo - 1.1) > 0.055 or rst_n < 0.9 * vldo:
        raise SystemExit(f"device_voltages: the macro is not running in {name} (VLDO {vldo:.3f} V, RST_N {rst_n:.3f} V)")


def control(devices, analysis, states, running=None):
    nodes = sorted({node for device in devices for node in device["nodes"] if node != "0"})
    lines = [".control", "set num_threads=1", "save " + " ".join(probe(node) for node in nodes), analysis.replace(".tran", "tran", 1)]
    if running is not None:
        lines.append(f"meas tran vldo_running find v(vldo) at={running:g}")
        lines.append(f"meas tran rst_n_running find v(rst_n) at={running:g}")
        lines.append('echo "running $&vldo_running $&rst_n_running"')
    for state, (_, start, stop) in enumerate(states):
        # Outside its window a maximum sees zero and a minimum sees 1 kV
        bounds = [f"(time ge {start:g})" if start is not None else "", f"(time lt {stop:g})" if stop is not None else ""]
        bounds = [bound for bound in bounds if bound]
        high, low = "", ""
        if bounds:
            lines.append("let inside = " + " and ".join(bounds))
            high, low = "*inside", " + 1e3*(1 - inside)"
        for index, device in enumerate(devices):
            if device["model"] == "isolbox":
                isolated, ring, substrate = (probe(node) for node in device["nodes"])
                lines.append(f"let a = -vecmin({ring} - {isolated}{low})")
                lines.append(f"let b = vecmin({ring} - {substrate}{low})")
                lines.append(f'echo "isolbox {index} {state} $&a $&b"')
                continue
            drain, gate, source, bulk = (probe(node) for node in device["nodes"])
            for pair, first, second in PAIRS:
                ends = (drain, gate, source)
                lines.append(f"let {pair} = vecmax(abs({ends[first]} - {ends[second]}){high})")
            for node, name in ((drain, "dmin"), (source, "smin"), (bulk, "bmin")):
                lines.append(f"let {name} = vecmin({node}{low})")
            lines.append(f'echo "mos {index} {state} $&gs $&gd $&ds $&dmin $&smin $&bmin"')
    lines.append(".endc")
    return "\n".join(lines)


def deck_text(name, header, netlist, devices):
    body = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)[1]
    analysis = re.search(r"^\.tran .*$", body, flags=re.MULTILINE).group(0)
    states, running = windows(name, body), running_time(name, body)
    body = body.replace(analysis, "").replace(".end\n", "")
    return f"{name}\n{header}\n.include {netlist}\n{body}\n{control(devices, analysis, states, running)}\n.end\n", states


def run(name, header, netlist, devices, folder):
    """Rows of every device in each state of one deck, keyed by the deck and state."""
    deck = folder / f"{name}.sp"
    text, states = deck_text(name, header, netlist, devices)
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            timeout=1800, env={**os.environ, "ROOT": str(ROOT)})
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"device_voltages: ngspice failed on {deck.name} (exit {result.returncode})")
    if name in RUNNING:
        check_running(name, result.stdout)
    rows = {state: {} for state in range(len(states))}
    for kind, index, state, values in re.findall(r"^(mos|isolbox) (\d+) (\d+) (.*)$", result.stdout, flags=re.MULTILINE):
        rows[int(state)][int(index)] = [float(number) for number in values.split()]
    found = {}
    for state, (label, _, _) in enumerate(states):
        if len(rows[state]) != len(devices):
            raise SystemExit(f"device_voltages: {deck.name} printed {len(rows[state])} of {len(devices)} devices in {label}")
        found[name if len(states) == 1 else f"{name} ({label})"] = rows[state]
    return found


def worst(devices, results):
    """Worst figure over both decks, with the device and deck it came from."""
    figures = {}

    def keep(figure, value, where, lowest=False):
        if figure not in figures or (value < figures[figure][0] if lowest else value > figures[figure][0]):
            figures[figure] = (value, where)

    for deck, rows in results.items():
        for index, device in enumerate(devices):
            values = rows[index]
            where = f"{device['name']} in {deck}"
            if device["model"] == "isolbox":
                keep("isolated_well_forward_v", values[0], where)
                keep("well_min_v", values[1], where, lowest=True)
                continue
            kind, polarity = MOS[device["model"]]
            for (pair, _, _), value in zip(PAIRS, values[:3]):
                keep(f"{kind}_{pair}_max_v", value, where)
            if device["model"] in RATED_LENGTH:
                short = device["length"] < RATED_LENGTH[device["model"]] * 0.999
                keep("hv_short_max_v", max(values[:3]) if short else 0.0, where if short else "no short hv device")
            if polarity == "p":
                keep("well_min_v", values[5], where, lowest=True)
            elif device["isolated"]:
                keep("isolated_junction_forward_v", values[5] - min(values[3], values[4]), where)
            elif device["nodes"][3] == "0":
                keep("well_min_v", min(values[3], values[4]), where, lowest=True)
    return figures


def write_table(devices, results, path):
    lines = ["device model deck gs gd ds drain_min source_min bulk_min"]
    for deck, rows in results.items():
        for index, device in enumerate(devices):
            values = " ".join(f"{value:.4g}" for value in rows[index])
            lines.append(f"{device['name']} {device['model']} {deck} {values}")
    path.write_text("\n".join(lines) + "\n")


def main():
    try:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SystemExit(f"device_voltages: {missing} is not set; run this through the sign-off command")
    devices = macro_devices(netlist.read_text())
    results = {}
    for name in DECKS:
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        results.update(run(name, header, netlist, devices, folder))
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        print(f"# {name}: {len(devices)} devices, {cpu / 60:.1f} CPU minutes")
    write_table(devices, results, folder / "devices.txt")
    figures = worst(devices, results)
    for figure in FIGURES:
        if figure not in figures:
            raise SystemExit(f"device_voltages: no device gives {figure}")
    for figure in FIGURES:
        value, where = figures[figure]
        print(f"# {figure}: {where}")
        print(f"{figure} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

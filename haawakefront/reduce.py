"""Magic's capacitance-only extraction of a block, reduced for the whole-macro benches."""

import re
import sys
from collections import defaultdict

# One rhigh head (rzspec / w) in length of body, from the kit's model card
RHIGH_RZSPEC = 80e-6       # ohm m
RHIGH_RSH = 1360.0         # ohm per square
RHIGH_DW = 0.04e-6         # m

# A wiring coupling under this between two nets neither of which is ground becomes a capacitor
# to ground at each end: 709 of the demodulator's 981 couplings between nets, 9 fF of its
# 2550 fF. The largest charge that such a coupling carries is 0.1 fF times the carrier's 3 V
# swing, 0.3 fC, against the femtofarads to picofarads on the nets it joins; each net keeps its
# total capacitance.
COUPLING_FLOOR = 0.1e-15   # F

# A chain keeps a piece of one and of two segments at each end, where an edge reaches into the
# line, and one piece between. The long chains are the averaging and precharge resistors, whose
# nodes move over tens of microseconds; each piece keeps its capacitance and first moment.
PIECE_LEVELS = 2
GROUND = "vss"

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class ReduceError(Exception):
    """The netlist is not one that this reduction understands."""


def value(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ReduceError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def fmt(number):
    return f"{number:.8g}"


class Device:
    def __init__(self, name, nodes, model, params):
        self.name, self.nodes, self.model, self.params = name, nodes, model, params

    def line(self):
        words = [self.name, *self.nodes, self.model]
        words += [f"{key}={val}" for key, val in self.params.items()]
        return " ".join(words)


def parse(text):
    """Split a flat .subckt into its header, devices, capacitors and float resistors."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise ReduceError("a continuation line opens the netlist")
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    header, devices, caps, floats, subckts = None, [], [], [], 0
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            subckts += 1
            header = words
        elif head == ".ends":
            continue
        elif head.startswith("x"):
            params = {}
            nodes = []
            for word in words[1:]:
                if "=" in word:
                    key, val = word.split("=", 1)
                    params[key] = val
                else:
                    nodes.append(word)
            if len(nodes) < 2:
                raise ReduceError(f"device {words[0]} has no model")
            devices.append(Device(words[0], nodes[:-1], nodes[-1], params))
        elif head.startswith("c") and len(words) == 4:
            caps.append([words[0], words[1], words[2], value(words[3])])
        elif head.startswith("rfloat") and len(words) == 4:
            floats.append(words)
        else:
            raise ReduceError(f"unread line: {line}")
    if subckts != 1 or header is None:
        raise ReduceError(f"expected one .subckt, found {subckts}")
    return header, devices, caps, floats


def drop_dummies(devices):
    """Shorted dummies carry no current and only cost model evaluations."""
    kept = []
    for dev in devices:
        if dev.model in MOS_MODELS and len(set(dev.nodes)) == 1:
            continue
        if dev.model == "rhigh" and dev.nodes[0] == dev.nodes[1]:
            continue
        kept.append(dev)
    return kept


def merge_fingers(devices):
    """One device for each set of parallel MOS fingers."""
    groups, order, others = defaultdict(list), [], []
    for dev in devices:
        if dev.model not in MOS_MODELS:
            others.append(dev)
            continue
        d, g, s, b = dev.nodes
        key = (dev.model, g, b, min(d, s), max(d, s), dev.params.get("l"))
        if key not in groups:
            order.append(key)
        groups[key].append((dev, d > s))
    merged = []
    for key in order:
        members = groups[key]
        first = members[0][0]
        if len(members) == 1:
            merged.append(first)
            continue
        model, g, b, low, high, length = key
        total = defaultdict(float)
        ng = 0
        for dev, drain_high in members:
            p = dev.params
            # The merged device's drain is the higher-named net, so a finger drawn the other
            # way round gives its drain area to the merged source.
            src, drn = ("as", "ad") if drain_high else ("ad", "as")
            psrc, pdrn = ("ps", "pd") if drain_high else ("pd", "ps")
            total["w"] += value(p["w"])
            total["as"] += value(p[src])
            total["ad"] += value(p[drn])
            total["ps"] += value(p[psrc])
            total["pd"] += value(p[pdrn])
            ng += int(p.get("ng", 1))
        params = dict(first.params)
        params.update({"w": fmt(total["w"]), "ng": str(ng), "as": fmt(total["as"]),
                       "ad": fmt(total["ad"]), "ps": fmt(total["ps"]), "pd": fmt(total["pd"])})
        merged.append(Device(first.name, [high, g, low, b], model, params))
    return others + merged


def pieces(count, levels=PIECE_LEVELS):
    """Piece sizes for a chain of segments, doubling from each end toward the middle for levels steps."""
    left, right, size = [], [], 1
    for _ in range(levels):
        for side in (left, right):
            take = min(size, count)
            if take:
                side.append(take)
                count -= take
        size *= 2
    middle = [count] if count else []
    return left + middle + right[::-1]


def merge_chains(devices, caps, floats, ports):
    """Fewer rhigh devices for each chain of segments joined only through inner nodes.

    A chain is cut into pieces whose sizes double from each end toward the middle, so each
    end, and an edge that reaches only a few segments into a long line, still sees the line
    as drawn. A piece keeps its resistance, heads included. A capacitor on the inner node k
    of a piece of n segments is shared between the piece's ends as (n - k) / n and k / n,
    which keeps the piece's capacitance and its first moment.
    """
    resistors = [dev for dev in devices if dev.model == "rhigh"]
    touch = defaultdict(list)
    for dev in devices:
        for node in dev.nodes[:2] if dev.model == "rhigh" else dev.nodes:
            touch[node].append(dev)
    # Bulk terminals count as touches too, so a node that is any device's bulk stays.
    for dev in resistors:
        touch[dev.nodes[2]].append(dev)
    inner = {node for node, devs in touch.items()
             if node not in ports and len(devs) == 2
             and all(d.model == "rhigh" for d in devs) and devs[0] is not devs[1]
             and devs[0].nodes[2] == devs[1].nodes[2]}
    seen, chains = set(), []
    for dev in resistors:
        if id(dev) in seen:
            continue
        a, b = dev.nodes[:2]
        if a in inner and b in inner:
            continue
        # Walk from the chain's outer end through its inner nodes to the other end.
        node, current = (a if a not in inner else b), dev
        chain_devs, chain_nodes = [], [node]
        while True:
            seen.add(id(current))
            chain_devs.append(current)
            node = current.nodes[1] if current.nodes[0] == node else current.nodes[0]
            chain_nodes.append(node)
            if node not in inner:
                break
            current = next(d for d in touch[node] if d is not current)
        if len(chain_devs) > 1:
            chains.append((chain_devs, chain_nodes))
    loose = [dev.name for dev in resistors if id(dev) not in seen]
    if loose:
        raise ReduceError(f"rhigh segments in a closed loop: {' '.join(loose)}")
    if not chains:
        return devices, caps, floats
    moved = {}
    removed = set()
    new_devices = []
    for chain_devs, nodes in chains:
        widths = {d.params.get("w") for d in chain_devs}
        bulks = {d.nodes[2] for d in chain_devs}
        if len(widths) != 1 or len(bulks) != 1:
            raise ReduceError(f"chain from {nodes[0]} mixes widths or bulks")
        w = value(widths.pop())
        bulk = bulks.pop()
        head_um = RHIGH_RZSPEC / w * (w - RHIGH_DW) / RHIGH_RSH
        first = 0
        for size in pieces(len(chain_devs)):
            if size > 1:
                part = chain_devs[first:first + size]
                ends = nodes[first], nodes[first + size]
                removed.update(id(d) for d in part)
                length = sum(value(d.params["l"]) for d in part) + 2 * (size - 1) * head_um
                params = dict(part[0].params)
                params["l"] = fmt(length)
                new_devices.append(Device(part[0].name, [ends[0], ends[1], bulk], "rhigh", params))
                for k in range(1, size):
                    moved[nodes[first + k]] = ((ends[0], 1 - k / size), (ends[1], k / size))
            first += size
    kept = [d for d in devices if id(d) not in removed] + new_devices
    summed = defaultdict(float)
    for name, a, b, c in caps:
        for end_a, share_a in moved.get(a, ((a, 1.0),)):
            for end_b, share_b in moved.get(b, ((b, 1.0),)):
                if end_a == end_b:
                    continue
                key = (min(end_a, end_b), max(end_a, end_b))
                summed[key] += c * share_a * share_b
    new_caps = [[f"Cw{k}", key[0], key[1], c] for k, (key, c) in enumerate(summed.items())]
    new_floats = [f for f in floats if f[1] not in moved]
    return kept, new_caps, new_floats


def merge_parallel_caps(devices):
    """One cap_cmim with m for each set of equal MIM capacitors on the same two nets."""
    groups, order, others = defaultdict(list), [], []
    for dev in devices:
        if dev.model != "cap_cmim":
            others.append(dev)
            continue
        key = (dev.nodes[0], dev.nodes[1], dev.params.get("w"), dev.params.get("l"))
        if key not in groups:
            order.append(key)
        groups[key].append(dev)
    merged = []
    for key in order:
        members = groups[key]
        first = members[0]
        count = sum(int(value(d.params.get("m", "1"))) for d in members)
        params = {k: v for k, v in first.params.items() if k != "m"}
        if count > 1:
            params["m"] = str(count)
        merged.append(Device(first.name, list(first.nodes), "cap_cmim", params))
    return others + merged


def lump_small_couplings(caps, floor=COUPLING_FLOOR, ground=GROUND):
    """Couplings under the floor go to ground at both ends; parallel capacitors are summed."""
    summed = defaultdict(float)
    lumped = 0
    for _, a, b, c in caps:
        if a == b:
            continue
        if c < floor and ground not in (a, b):
            summed[(min(a, ground), max(a, ground))] += c
            summed[(min(b, ground), max(b, ground))] += c
            lumped += 1
        else:
            summed[(min(a, b), max(a, b))] += c
    return [[f"Cw{k}", key[0], key[1], c] for k, (key, c) in enumerate(summed.items())], lumped


def reduce_text(text):
    header, devices, caps, floats = parse(text)
    total_before = sum(c[3] for c in caps)
    ports = set(header[2:])
    devices = drop_dummies(devices)
    devices = merge_fingers(devices)
    devices, caps, floats = merge_chains(devices, caps, floats, ports)
    devices = merge_parallel_caps(devices)
    couplings_before = sum(1 for c in caps if GROUND not in c[1:3])
    caps, lumped = lump_small_couplings(caps)
    total_after = sum(c[3] for c in caps)
    out = [f"* {header[1]}, Magic's extraction reduced by haawakefront.reduce (generated, do not edit)",
           f"* wiring capacitance {total_before * 1e15:.1f} fF before, {total_after * 1e15:.1f} fF after",
           f"* {lumped} of {couplings_before} couplings under {COUPLING_FLOOR * 1e15:g} fF taken to {GROUND} at both ends",
           " ".join(header)]
    out += [dev.line() for dev in devices]
    out += [f"{name} {a} {b} {c:.6g}" for name, a, b, c in caps]
    out += [" ".join(f) for f in floats]
    out.append(f".ends {header[1]}")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m haawakefront.reduce IN.spice OUT.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text = handle.read()
        reduced = reduce_text(text)
    except (OSError, ReduceError) as err:
        print(f"reduce: {err}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(reduced)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Simulation netlist of the extracted canceller."""

import argparse
import collections
import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
MIM = "sky130_fd_pr__cap_mim_m3_1"
VALUE = re.compile(r"(\w+)=(\S+)")
GROUND = "vss"
# couplings under this go to ground on both sides
SMALL_COUPLING = 1e-15


class NetlistError(Exception):
    pass


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise NetlistError(f"{where}: {text!r} is not a number") from None


def joined(lines):
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def net_of(node):
    """Magic's RC extraction names a net's nodes NET__SUFFIX."""
    return node.split("__", 1)[0]


def terminals(fields):
    """Positions of an element's nodes among its fields."""
    kind = fields[0][0].upper()
    if kind in "RC":
        return [1, 2]
    if kind == "X":
        nodes = [index for index, field in enumerate(fields) if index and "=" not in field]
        return nodes[:-1]
    return []


def collapse(lines, kept):
    """Lines of an RC extraction with only the resistors of the kept nets.

    Every other net becomes one node named as the net, and its resistors go. The kept nets' networks are
    then thinned without changing them: resistors in parallel are combined, a resistor to a node that
    touches nothing else goes, and two resistors in series through such a node become one.
    """
    lines = joined(lines)
    ports = set()
    out = []
    resistors = {}
    for number_of_line, line in enumerate(lines, 1):
        fields = line.split()
        where = f"line {number_of_line}"
        if fields and fields[0].lower() == ".subckt":
            ports.update(fields[2:])
        if not fields or fields[0][0] in "*.+":
            out.append(line)
            continue
        kind = fields[0][0].upper()
        if kind not in "RCX":
            raise NetlistError(f"{where}: {fields[0]} is not a resistor, capacitor or subcircuit")
        if kind in "RC" and len(fields) < 4:
            raise NetlistError(f"{where}: {fields[0]} needs two nets and a value")
        for place in terminals(fields):
            if net_of(fields[place]) not in kept:
                fields[place] = net_of(fields[place])
        if kind != "R":
            if kind == "C" and fields[1] == fields[2]:
                continue
            out.append(" ".join(fields))
            continue
        first, second = fields[1], fields[2]
        value = number(fields[3], where)
        if value <= 0:
            raise NetlistError(f"{where}: {fields[0]} has no positive resistance")
        if net_of(first) != net_of(second):
            raise NetlistError(f"{where}: {fields[0]} joins nets {net_of(first)} and {net_of(second)}")
        if net_of(first) not in kept or first == second:
            continue
        resistors[len(out)] = [fields[0], first, second, value]
        out.append(None)

    # nodes that anything but a kept resistor touches
    touched = collections.Counter(ports)
    for line in out:
        fields = line.split() if line else []
        for place in terminals(fields) if fields else []:
            touched[fields[place]] += 1
    thin(resistors, touched)

    for place, (name, first, second, value) in resistors.items():
        out[place] = f"{name} {first} {second} {value:.6g}"
    return [line for line in out if line is not None]


def thin(resistors, touched):
    """Combine parallel and series resistors and drop dangling ones, in place."""
    at = collections.defaultdict(set)
    for key, (_, first, second, _) in resistors.items():
        at[first].add(key)
        at[second].add(key)

    def other(key, node):
        _, first, second, _ = resistors[key]
        return second if first == node else first

    def drop(key):
        _, first, second, _ = resistors.pop(key)
        at[first].discard(key)
        at[second].discard(key)

    waiting = list(at)
    while waiting:
        node = waiting.pop()
        # parallel resistors to the same node become one
        by_end = collections.defaultdict(list)
        for key in sorted(at[node]):
            by_end[other(key, node)].append(key)
        for end, keys in by_end.items():
            if len(keys) > 1:
                resistors[keys[0]][3] = 1.0 / sum(1.0 / resistors[key][3] for key in keys)
                for key in keys[1:]:
                    drop(key)
                waiting.append(end)
        if touched[node]:
            continue
        keys = sorted(at[node])
        if len(keys) == 1:
            end = other(keys[0], node)
            drop(keys[0])
            waiting.append(end)
        elif len(keys) == 2:
            first, second = (other(key, node) for key in keys)
            name = resistors[keys[0]][0]
            total = resistors[keys[0]][3] + resistors[keys[1]][3]
            drop(keys[1])
            drop(keys[0])
            resistors[keys[0]] = [name, first, second, total]
            at[first].add(keys[0])
            at[second].add(keys[0])
            waiting += [first, second]


def reduce(lines):
    """Lines of a flat extracted subcircuit, ready to simulate.

    Fingers that share model, length, gate, bulk and the same pair of diffusion nets become one device
    with their widths, areas and perimeters summed and nf set to their count, as the schematic writes a
    multi-finger switch. A MIM with both plates on one net carries no charge and goes. A coupling under
    1 fF goes to ground at both of its nets, which keeps every net's total capacitance. Where a net has
    several nodes, the coupling of two nets is their nodes' couplings summed.
    """
    lines = joined(lines)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")
    coupled = collections.Counter()
    for number_of_line, line in enumerate(lines, 1):
        fields = line.split()
        if fields and fields[0][0].upper() == "C" and len(fields) >= 4:
            first, second = net_of(fields[1]), net_of(fields[2])
            if GROUND not in (first, second):
                coupled[frozenset((first, second))] += number(fields[3], f"line {number_of_line}")
    out = []
    groups = collections.OrderedDict()
    grounded = collections.OrderedDict()
    for number_of_line, line in enumerate(lines, 1):
        fields = line.split()
        where = f"line {number_of_line}"
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            out.append(line)
            continue
        kind = fields[0][0].upper()
        if kind == "C":
            if len(fields) < 4:
                raise NetlistError(f"{where}: a capacitor needs two nets and a value")
            first, second, value = fields[1], fields[2], number(fields[3], where)
            pair = frozenset((net_of(first), net_of(second)))
            if GROUND not in (first, second) and coupled[pair] < SMALL_COUPLING:
                for net in (first, second):
                    grounded[net] = grounded.get(net, 0.0) + value
                continue
            out.append(line)
            continue
        if kind != "X":
            out.append(line)
            continue
        values = dict(VALUE.findall(line))
        nodes = [field for field in fields[1:] if "=" not in field]
        if len(nodes) < 2:
            raise NetlistError(f"{where}: {fields[0]} has no nets")
        model = nodes.pop()
        if model == MIM and len(nodes) == 2 and nodes[0] == nodes[1]:
            continue
        if not MOS.match(model):
            out.append(line)
            continue
        if len(nodes) != 4:
            raise NetlistError(f"{where}: {fields[0]} is a transistor with {len(nodes)} nets")
        missing = [name for name in ("w", "l", "ad", "as", "pd", "ps") if name not in values]
        if missing:
            raise NetlistError(f"{where}: {fields[0]} has no {', '.join(missing)}")
        if any(name in values for name in ("nf", "m", "mult")):
            raise NetlistError(f"{where}: {fields[0]} already carries nf or m")
        drain, gate, source, bulk = nodes
        ends = tuple(sorted((drain, source)))
        key = (model, values["l"], gate, bulk, ends)
        if key not in groups:
            groups[key] = {"name": fields[0], "count": 0, "w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0,
                           "ps": 0.0, "position": len(out)}
            out.append(None)
        group = groups[key]
        group["count"] += 1
        group["w"] += number(values["w"], where)
        # areas and perimeters follow the diffusion nets as the merged device names them
        near, far = ("ad", "pd"), ("as", "ps")
        if drain != ends[0]:
            near, far = far, near
        group["ad"] += number(values[near[0]], where)
        group["pd"] += number(values[near[1]], where)
        group["as"] += number(values[far[0]], where)
        group["ps"] += number(values[far[1]], where)

    for (model, length, gate, bulk, ends), group in groups.items():
        out[group["position"]] = (
            f"{group['name']} {ends[0]} {gate} {ends[1]} {bulk} {model} ad={group['ad']:.6g} "
            f"pd={group['pd']:.6g} as={group['as']:.6g} ps={group['ps']:.6g} w={group['w']:.6g} l={length} "
            f"nf={group['count']}")
    ends_at = [index for index, line in enumerate(out) if line.lower().startswith(".ends")]
    if not ends_at:
        raise NetlistError("no .ends in the netlist")
    lumped = [f"Cg{index} {net} {GROUND} {value:.6g}" for index, (net, value) in enumerate(grounded.items())]
    return out[:ends_at[0]] + lumped + out[ends_at[0]:]


def devices(lines):
    return sum(1 for line in lines if line.split() and line.split()[0][0].upper() == "X")


def resistors(lines):
    return sum(1 for line in lines if line.split() and line.split()[0][0].upper() == "R")


def nodes(lines):
    found = set()
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] not in "*.+":
            found.update(fields[place] for place in terminals(fields))
    return len(found)


def main(source, target, kept=()):
    print(f"reduce: reading {source}", flush=True)
    with open(source) as handle:
        lines = handle.read().splitlines()
    try:
        if kept:
            print(f"reduce: keeping the resistors of {', '.join(kept)}", flush=True)
            merged = reduce(collapse(lines, set(kept)))
        else:
            merged = reduce(lines)
    except NetlistError as error:
        print(f"reduce: {source}: {error}", file=sys.stderr)
        return 1
    with open(target, "w") as handle:
        handle.write(f"* generated by layout/reduce.py from {source}: fingers merged, shorted dummies dropped,\n"
                     f"* couplings under {SMALL_COUPLING * 1e15:g} fF grounded at both nets\n")
        if kept:
            handle.write(f"* wire resistance kept on {' '.join(kept)} only\n")
        handle.write("\n".join(merged) + "\n")
    print(f"reduce: {devices(lines)} devices, {resistors(lines)} resistors and {nodes(lines)} nodes in, "
          f"{devices(merged)}, {resistors(merged)} and {nodes(merged)} out, written to {target}", flush=True)
    return 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Reduce the canceller's extraction for simulation.")
    parser.add_argument("source", metavar="EXTRACTED.spice")
    parser.add_argument("target", metavar="SIMULATED.spice")
    parser.add_argument("--keep", default="", metavar="NET,NET",
                        help="nets of an RC extraction whose resistors stay; every other net is one node")
    arguments = parser.parse_args()
    sys.exit(main(arguments.source, arguments.target, [net for net in arguments.keep.split(",") if net]))

"""Simulation netlist of the extracted canceller."""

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


def reduce(lines):
    """Lines of a flat extracted subcircuit, ready to simulate.

    Fingers that share model, length, gate, bulk and the same pair of diffusion nets become one device
    with their widths, areas and perimeters summed and nf set to their count, as the schematic writes a
    multi-finger switch. A MIM with both plates on one net carries no charge and goes. A coupling under
    1 fF goes to ground at both of its nets, which keeps every net's total capacitance.
    """
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    lines = joined
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")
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
            if GROUND not in (first, second) and value < SMALL_COUPLING:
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


def main(source, target):
    print(f"reduce: reading {source}", flush=True)
    with open(source) as handle:
        lines = handle.read().splitlines()
    try:
        merged = reduce(lines)
    except NetlistError as error:
        print(f"reduce: {source}: {error}", file=sys.stderr)
        return 1
    with open(target, "w") as handle:
        handle.write(f"* generated by layout/reduce.py from {source}: fingers merged, shorted dummies dropped,\n"
                     f"* couplings under {SMALL_COUPLING * 1e15:g} fF grounded at both nets\n")
        handle.write("\n".join(merged) + "\n")
    print(f"reduce: {devices(lines)} devices in, {devices(merged)} out, written to {target}", flush=True)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: python3 layout/reduce.py EXTRACTED.spice SIMULATED.spice", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))

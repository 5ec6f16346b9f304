"""Simulation netlist of the extracted canceller with its channel's resistance lumped.

Each channel net of the RC extraction becomes a star: a hub that carries the net's wiring
capacitance and one resistor from the hub to each switch, capacitor or resistor on the net,
with the switch's fingers on one node so that they merge into one device as in the
capacitance-only netlist. An arm's resistance is the effective resistance of the extracted
network from the net's root to that terminal, the switch's own contacts included, because
they add to its on-resistance as the wire does. On the LO phases the wire matters by its
delay, so each gate's arm is the delay from the pin to its fingers divided by their gate
capacitance, and the star drives each gate as late as the drawn network does. Every other
net becomes one node, as in layout/reduce.py, whose finger merge then runs on the result.
"""

import argparse
import collections
import sys

import reduce as reducer
import wiring

LO_NETS = wiring.LO_NETS
# no arm below this: a terminal at the root sits on the hub
SMALL_OHM = 1e-3


class LumpError(Exception):
    pass


def terminal_groups(netlist, net):
    """Terminals of one net, keyed by the device they belong to once fingers merge: a
    transistor's fingers share model, length, bulk net and the nets of their other two
    terminals. Each value is the set of the net's nodes that the group touches."""
    groups = collections.defaultdict(set)
    for ((drain, gate, source, bulk), params), model in zip(netlist.mos, netlist.models):
        nets = [wiring.net_of(node) for node in (drain, gate, source, bulk)]
        for role, node in (("d", drain), ("g", gate), ("d", source)):
            if wiring.net_of(node) != net:
                continue
            if role == "g":
                others = tuple(sorted((nets[0], nets[2])))
            else:
                other = nets[2] if node == drain else nets[0]
                others = (nets[1], other)
            key = ("mos", role, model, params.get("l"), nets[3], others)
            groups[key].add(node)
    for index, (nodes, model) in enumerate(netlist.other_devices):
        for position, node in enumerate(nodes):
            if wiring.net_of(node) == net:
                groups[(model, index, position)].add(node)
    return groups


def gate_capacitance(netlist, nodes):
    return sum(wiring.gate_farad(params) for (drain, gate, source, bulk), params in netlist.mos if gate in nodes)


def root_of(netlist, net, groups):
    """The node or nodes each arm is measured from: the pin for a port, else the net's
    capacitor (Cs) or resistor (Rx) terminal."""
    if net in netlist.ports:
        return net, None
    roots = [key for key in groups if key[0] != "mos"]
    if len(roots) != 1:
        raise LumpError(f"{net} has no pin and {len(roots)} capacitor or resistor terminals, not one")
    return sorted(groups[roots[0]]), roots[0]


def arms(netlist, net):
    """Resistance of each terminal group's arm, keyed as terminal_groups keys them."""
    groups = terminal_groups(netlist, net)
    if not groups:
        raise LumpError(f"no device on {net}")
    source, root_key = root_of(netlist, net, groups)
    targets = {key: nodes for key, nodes in groups.items() if key != root_key}
    ohms = {root_key: 0.0} if root_key else {}
    if net in LO_NETS:
        gates = {key: nodes for key, nodes in targets.items() if key[0] == "mos" and key[1] == "g"}
        if len(gates) != len(targets):
            raise LumpError(f"{net} drives more than gates")
        late = wiring.delays(netlist, net, source, sorted(set().union(*gates.values())))
        for key, nodes in gates.items():
            delay = max(0.0, max(late[node] for node in nodes))
            ohms[key] = delay / gate_capacitance(netlist, nodes)
    else:
        ohms.update(wiring.resistances(netlist, net, source, targets))
    return groups, ohms


def lump(lines, nets):
    """Lines of the RC extraction with each of nets as a star and every other net as one node."""
    netlist = wiring.Netlist(lines)
    node_of = {}
    arm_lines = []
    for net in nets:
        groups, ohms = arms(netlist, net)
        for number, key in enumerate(sorted(groups, key=str)):
            ohm = ohms[key]
            if ohm < SMALL_OHM:
                node = net
            else:
                node = f"{net}__arm{number}"
                arm_lines.append(f"Rarm_{net}_{number} {net} {node} {ohm:.6g}")
            for member in groups[key]:
                node_of[member] = node
    out = []
    for line in reducer.joined(lines):
        fields = line.split()
        if not fields or fields[0][0] in "*.+":
            out.append(line)
            continue
        kind = fields[0][0].upper()
        if kind == "R":
            continue
        for place in reducer.terminals(fields):
            node = fields[place]
            fields[place] = node_of.get(node, wiring.net_of(node))
        if kind == "C" and fields[1] == fields[2]:
            continue
        out.append(" ".join(fields))
    ends = [index for index, line in enumerate(out) if line.lower().startswith(".ends")]
    if not ends:
        raise LumpError("no .ends in the netlist")
    return out[:ends[0]] + arm_lines + out[ends[0]:], netlist


def main(source, target, nets):
    print(f"lump: reading {source}", flush=True)
    with open(source) as handle:
        lines = handle.read().splitlines()
    try:
        starred, netlist = lump(lines, nets)
        merged = reducer.reduce(starred)
    except (LumpError, wiring.WiringError, reducer.NetlistError) as error:
        print(f"lump: {source}: {error}", file=sys.stderr)
        return 1
    with open(target, "w") as handle:
        handle.write(f"* generated by layout/lump.py from {source}: the resistance of {' '.join(nets)}\n"
                     f"* lumped into one arm a terminal, fingers merged, couplings under "
                     f"{reducer.SMALL_COUPLING * 1e15:g} fF grounded at both nets\n")
        handle.write("\n".join(merged) + "\n")
    arms_out = sum(1 for line in merged if line.startswith("Rarm_"))
    print(f"lump: {len(netlist.resistors)} resistors in, {arms_out} arms and {reducer.devices(merged)} devices "
          f"out, written to {target}", flush=True)
    return 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Lump the canceller's channel resistance for simulation.")
    parser.add_argument("source", metavar="RC_EXTRACTED.spice")
    parser.add_argument("target", metavar="SIMULATED.spice")
    parser.add_argument("--nets", required=True, metavar="NET,NET", help="channel nets to lump")
    arguments = parser.parse_args()
    sys.exit(main(arguments.source, arguments.target, [net for net in arguments.nets.split(",") if net]))

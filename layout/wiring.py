"""Wiring report of the drawn canceller."""

import os
import re
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# budget of each figure, and its unit
BUDGETS = {
    "lo_sample_delay_ps": 6.0,
    "lo_sample_spread_ps": 2.0,
    "lo_other_delay_ps": 20.0,
    "xs_ohm": 3.0,
    "summing_ohm": 10.0,
    "cs_ohm": 10.0,
    "vref_ohm": 10.0,
}
LO_NETS = ["lo0", "lo1", "lo2", "lo3"]
SUMMING_NETS = ["vg_ip", "vg_in", "vg_qp", "vg_qn"]
CS_NETS = ["cs0", "cs1", "cs2", "cs3"]
BANKS = ["xbia", "xbqa", "xbib", "xbqb"]
# conductance that ties the fingers of one switch, or one bank's switches, together
TIE = 1e6

# LO drive: a 50 ps ramp at the pin through 15 ohm
RAMP = 50e-12
SOURCE_OHM = 15.0
STEP = 0.05e-12
# Gate charge of an LVT switch finger of 0.15 um swept from 0 to 1.8 V with its source and
# drain at ground, per um of width (ngspice, tt): 1.28 fF/um. Longer gates scale with length.
GATE_F_PER_UM = 1.28e-15
GATE_LENGTH = 0.15

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
RESISTOR = re.compile(r"sky130_fd_pr__res_\w+$")
PARAMETER = re.compile(r"(\w+)=(\S+)$")


class WiringError(Exception):
    pass


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise WiringError(f"{where}: {text!r} is not a number") from None


def net_of(node):
    return node.split("__")[0]


class Netlist:
    """Ports, resistors, capacitors and devices of one flat extracted subcircuit."""

    def __init__(self, lines):
        self.ports = None
        self.resistors = []
        self.capacitors = []
        self.mos = []
        self.models = []
        self.res_devices = []
        self.other_devices = []
        joined = []
        for line in lines:
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:].strip()
            else:
                joined.append(line.strip())
        for count, line in enumerate(joined, 1):
            where = f"line {count}"
            if not line or line.startswith("*"):
                continue
            fields = line.split()
            head = fields[0].lower()
            if head == ".subckt":
                self.ports = fields[2:]
            elif head == ".ends":
                continue
            elif head[0] == "r":
                if len(fields) != 4:
                    raise WiringError(f"{where}: a resistor needs two nodes and a value: {line!r}")
                self.resistors.append((fields[1], fields[2], number(fields[3], where)))
            elif head[0] == "c":
                if len(fields) != 4:
                    raise WiringError(f"{where}: a capacitor needs two nodes and a value: {line!r}")
                self.capacitors.append((fields[1], fields[2], number(fields[3], where)))
            elif head[0] == "x":
                self.device(fields, where)
            else:
                raise WiringError(f"{where}: unknown line {line!r}")
        if self.ports is None:
            raise WiringError("no .subckt line")

    def device(self, fields, where):
        params = {}
        position = len(fields)
        while position > 1 and PARAMETER.match(fields[position - 1]):
            key, value = PARAMETER.match(fields[position - 1]).groups()
            params[key] = number(value, where)
            position -= 1
        model = fields[position - 1]
        nodes = fields[1:position - 1]
        if MOS.match(model):
            if len(nodes) != 4 or "w" not in params:
                raise WiringError(f"{where}: a transistor needs four nodes and w: {' '.join(fields)!r}")
            self.mos.append((nodes, params))
            self.models.append(model)
        else:
            self.other_devices.append((nodes, model))
            if RESISTOR.match(model):
                self.res_devices.append(nodes[:2])

    def nodes_of(self, net):
        nodes = {node for a, b, _ in self.resistors for node in (a, b) if net_of(node) == net}
        for nodes_of_device, _ in self.mos:
            nodes.update(node for node in nodes_of_device if net_of(node) == net)
        if net in self.ports:
            nodes.add(net)
        if not nodes:
            raise WiringError(f"net {net} is not in the netlist")
        return sorted(nodes)


def conductance(netlist, net):
    """Node list and conductance matrix of the resistors inside one net."""
    nodes = netlist.nodes_of(net)
    index = {node: i for i, node in enumerate(nodes)}
    matrix = numpy.zeros((len(nodes), len(nodes)))
    for a, b, ohm in netlist.resistors:
        if a in index and b in index:
            if ohm <= 0:
                raise WiringError(f"resistor of {ohm} ohm between {a} and {b}")
            i, j = index[a], index[b]
            g = 1.0 / ohm
            matrix[i, i] += g
            matrix[j, j] += g
            matrix[i, j] -= g
            matrix[j, i] -= g
    return nodes, index, matrix


def resistances(netlist, net, source, targets):
    """Effective resistance from the source to each target of one net. The source is a node or
    a set of nodes, and each target a set of nodes, each set tied together as one terminal."""
    nodes, index, matrix = conductance(netlist, net)
    sources = [source] if isinstance(source, str) else sorted(source)
    for node in sources + [node for group in targets.values() for node in group]:
        if node not in index:
            raise WiringError(f"node {node} is not on net {net}")

    # Tie the source nodes to ground and each target's nodes together.
    ground = {index[node] for node in sources}
    keep = [i for i in range(len(nodes)) if i not in ground]
    position = {i: k for k, i in enumerate(keep)}
    reduced = matrix[numpy.ix_(keep, keep)]
    result = {}
    for name, group in targets.items():
        members = [index[node] for node in sorted(group)]
        if all(i in ground for i in members):
            result[name] = 0.0
            continue
        tie = numpy.zeros(len(keep))
        system = reduced.copy()
        first = None
        for i in members:
            if i in ground:
                continue
            if first is None:
                first = position[i]
                continue
            k = position[i]
            system[first, first] += TIE
            system[k, k] += TIE
            system[first, k] -= TIE
            system[k, first] -= TIE
        tie[first] = 1.0
        try:
            voltage = numpy.linalg.solve(system, tie)
        except numpy.linalg.LinAlgError:
            raise WiringError(f"net {net} is not connected by resistors to its source") from None
        if not numpy.isfinite(voltage[first]) or voltage[first] > 1e9:
            raise WiringError(f"net {net} is not connected by resistors to its source")
        result[name] = voltage[first]
    return result


def gate_farad(params):
    """Gate capacitance of one transistor finger, scaled from the 0.15 um switch."""
    return GATE_F_PER_UM * params["w"] * params.get("l", GATE_LENGTH) / GATE_LENGTH


def delays(netlist, net, source, targets):
    """Delay from the source node's half-supply crossing to each target's, in seconds, for a
    RAMP driven through SOURCE_OHM, with every capacitor that touches the net taken to ground
    and every gate on the net loading its node."""
    nodes, index, matrix = conductance(netlist, net)
    capacitance = numpy.zeros((len(nodes), len(nodes)))
    for a, b, farad in netlist.capacitors:
        inside = [node for node in (a, b) if node in index]
        if len(inside) == 2:
            i, j = index[a], index[b]
            capacitance[i, j] -= farad
            capacitance[j, i] -= farad
        for node in inside:
            capacitance[index[node], index[node]] += farad
    for (drain, gate, source_node, bulk), params in netlist.mos:
        if gate in index:
            capacitance[index[gate], index[gate]] += gate_farad(params)
    for node in [source] + list(targets):
        if node not in index:
            raise WiringError(f"node {node} is not on net {net}")

    # Step the network by backward Euler until every target is past half supply.
    drive = numpy.zeros(len(nodes))
    drive[index[source]] = 1.0 / SOURCE_OHM
    system = capacitance / STEP + matrix + numpy.diag(drive)
    inverse = numpy.linalg.inv(system)
    watch = [index[source]] + [index[node] for node in targets]
    crossing = {}
    voltage = numpy.zeros(len(nodes))
    previous = voltage[watch].copy()
    time = 0.0
    limit = 200 * RAMP
    while len(crossing) < len(watch):
        time += STEP
        if time > limit:
            raise WiringError(f"net {net} did not reach half supply within {limit * 1e12:.0f} ps")
        ramp = min(time / RAMP, 1.0)
        voltage = inverse @ (capacitance @ voltage / STEP + drive * ramp)
        now = voltage[watch]
        for k in range(len(watch)):
            if k not in crossing and now[k] >= 0.5:
                fraction = (0.5 - previous[k]) / (now[k] - previous[k])
                crossing[k] = time - STEP + fraction * STEP
        previous = now.copy()
    return {node: crossing[k + 1] - crossing[0] for k, node in enumerate(targets)}


def figures(netlist):
    """Worst figure of each net class, with the place that sets it."""
    result = {}

    # LO phases, sampler input switches and the other gates
    sample_worst = {}
    other_worst = (0.0, "")
    for net in LO_NETS:
        sample, other = set(), set()
        for (drain, gate, source, bulk), _ in netlist.mos:
            if net_of(gate) != net:
                continue
            if "xs" in (net_of(drain), net_of(source)):
                sample.add(gate)
            else:
                other.add(gate)
        if not sample:
            raise WiringError(f"no sampler switch gate on {net}")
        found = delays(netlist, net, net, sorted(sample | other))
        latest = max(sample, key=lambda node: found[node])
        sample_worst[net] = (found[latest], latest)
        if other:
            node = max(other, key=lambda node: found[node])
            if found[node] > other_worst[0]:
                other_worst = (found[node], node)
    late = max(sample_worst.values())
    early = min(sample_worst.values())
    result["lo_sample_delay_ps"] = (late[0] * 1e12, late[1])
    result["lo_sample_spread_ps"] = ((late[0] - early[0]) * 1e12, f"{late[1]} against {early[1]}")
    result["lo_other_delay_ps"] = (other_worst[0] * 1e12, other_worst[1])

    # xs, from Rx to each sampler switch
    rx = [node for nodes in netlist.res_devices for node in nodes if net_of(node) == "xs"]
    if len(rx) != 1:
        raise WiringError(f"expected one resistor terminal on xs, found {len(rx)}")
    result["xs_ohm"] = worst(wiring_resistances(netlist, "xs", rx[0], switches(netlist, "xs")))

    # summing nodes, from their pins to each bank's select switches
    found = {}
    for net in SUMMING_NETS:
        if net not in netlist.ports:
            raise WiringError(f"{net} is not a port")
        found.update(wiring_resistances(netlist, net, [net], by_bank(switches(netlist, net), net)))
    result["summing_ohm"] = worst(found)

    # vref, from its pin to each sampler's reset switch and each bank's unit resets
    if "vref" not in netlist.ports:
        raise WiringError("vref is not a port")
    result["vref_ohm"] = worst(wiring_resistances(netlist, "vref", ["vref"],
                                                  by_bank(switches(netlist, "vref"), "vref")))

    # Cs nets, from the sampler switch to each bank's share switches
    found = {}
    for net in CS_NETS:
        groups = switches(netlist, net)
        sampler = [name for name in groups if "xs" in name[1]]
        if len(sampler) != 1:
            raise WiringError(f"expected one sampler switch on {net}, found {len(sampler)}")
        start = groups.pop(sampler[0])
        banks = {name: nodes for name, nodes in by_bank(groups, net).items() if name.startswith("bank")}
        if not banks:
            raise WiringError(f"no bank switch on {net}")
        found.update(wiring_resistances(netlist, net, start, banks))
    result["cs_ohm"] = worst(found)
    return result


def wiring_resistances(netlist, net, source, targets):
    """Resistance of the wiring from the source to each target. Each switch's own contacts
    (diffusion, li1 and the via stack of its columns) scale with its width as its on-resistance
    does and belong to it, so the resistance from each terminal to the rest of the net, with
    that rest tied together, is taken off, and so is the source's own when it is a switch.
    Returns the wiring figure and, for the report, the total with the contacts."""
    total = resistances(netlist, net, source, targets)
    terminals = set().union(*targets.values())
    source_is_switch = not isinstance(source, str) and set(source) <= set(diffusion_nodes(netlist, net))
    if source_is_switch:
        terminals |= set(source)
    rest = [node for node in netlist.nodes_of(net) if node not in terminals]
    if not rest:
        raise WiringError(f"net {net} has no wiring between its terminals")
    own = resistances(netlist, net, rest, targets)
    own_source = 0.0
    if source_is_switch:
        own_source = resistances(netlist, net, rest, {"source": set(source)})["source"]
    return {name: (max(0.0, total[name] - own[name] - own_source), total[name]) for name in targets}


def worst(found):
    """The largest wiring figure of (wiring, total) pairs, with its place and the total."""
    name = max(found, key=lambda key: found[key][0])
    wiring, total = found[name]
    return wiring, f"{name} ({total:.2f} ohm with the switches' own contacts)"


def switches(netlist, net):
    """Terminals on one net of each switch, a switch being the fingers that share a gate net
    and a pair of diffusion nets; keyed by (gate net, the two diffusion nets)."""
    result = {}
    for (drain, gate, source, bulk), _ in netlist.mos:
        for here, there in ((drain, source), (source, drain)):
            if net_of(here) == net:
                key = (net_of(gate), tuple(sorted((net_of(here), net_of(there)))))
                result.setdefault(key, set()).add(here)
    if not result:
        raise WiringError(f"no switch terminal on {net}")
    return result


def by_bank(groups, net):
    """A bank's switches on one net act together, so they form one group; a switch outside
    the banks stands alone. Keyed by a readable name."""
    result = {}
    for (gate, pair), nodes in groups.items():
        bank = [b for b in BANKS for n in pair if n.startswith(b + "_")]
        if bank:
            result.setdefault(f"bank {bank[0]} on {net}", set()).update(nodes)
        else:
            result[f"switch {'/'.join(pair)} gated by {gate}"] = set(nodes)
    return result


def diffusion_nodes(netlist, net):
    nodes = sorted({nodes[k] for nodes, _ in netlist.mos for k in (0, 2) if net_of(nodes[k]) == net})
    if not nodes:
        raise WiringError(f"no switch terminal on {net}")
    return nodes


def listed_misses(path):
    """Figures of this report that signoff/pending lists, as wiring_<figure> rows."""
    listed = set()
    if not os.path.exists(path):
        return listed
    with open(path) as handle:
        for line in handle:
            key = line.split()[0] if line.strip() else ""
            if key.startswith("wiring_") and key[len("wiring_"):] in BUDGETS:
                listed.add(key[len("wiring_"):])
    return listed


def report(values, listed):
    """Lines of the report and whether it passes."""
    lines, passed = [], True
    for key, budget in BUDGETS.items():
        value, where = values[key]
        over = value > budget
        if over and key in listed:
            verdict = "over budget, listed miss (signoff/pending)"
        elif over:
            verdict = "OVER BUDGET"
            passed = False
        elif key in listed:
            verdict = "met, but listed in signoff/pending: remove the row"
            passed = False
        else:
            verdict = "met"
        lines.append(f"{key} = {value:.2f} (budget {budget:g}) {verdict}, at {where}")
    return lines, passed


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: wiring.py RC_EXTRACTED_NETLIST")
    path = argv[1]
    print(f"wiring: reading {path}")
    try:
        with open(path) as handle:
            netlist = Netlist(handle.readlines())
        print(f"wiring: {len(netlist.resistors)} resistors, {len(netlist.mos)} transistors")
        values = figures(netlist)
    except (OSError, WiringError) as error:
        print(f"wiring: FAILED: {error}")
        return 1
    lines, passed = report(values, listed_misses(os.path.join(ROOT, "signoff/pending")))
    for line in lines:
        print(f"wiring: {line}")
    print("wiring: every figure inside its budget or listed" if passed else "wiring: FAILED")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))

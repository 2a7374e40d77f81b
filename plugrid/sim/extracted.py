import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
TERMINALS = ("d", "g", "s", "b")
GEOMETRY = ("ad", "as", "pd", "ps")
PER_FINGER = GEOMETRY + ("m",)
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$",
                    re.IGNORECASE)


class NetlistError(ValueError):
    """A netlist that cannot be read or merged."""


def number(text):
    """A SPICE number such as 3.8p, 20.38u or 1e15, as a float."""
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError("%r is not a number" % text)
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def root(node):
    """The net of a node: Magic's "rc" netlist names a net's pieces NET__*."""
    return node.split("__", 1)[0]


@dataclass
class Mos:
    name: str
    nodes: dict
    model: str
    params: dict

    def value(self, key, default=None):
        if key not in self.params:
            if default is None:
                raise NetlistError("%s has no %s" % (self.name, key))
            return default
        return number(self.params[key])


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    kept: list = field(default_factory=list)
    path: str = ""


# READING
def logical_lines(text, path):
    lines = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError("%s:%d: a continuation line opens the file" % (path, number_))
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        elif line and not line.startswith("*"):
            lines.append((number_, line))
    return lines


def read(path):
    """Read one flat subcircuit as Magic writes it, refusing any line it cannot read."""
    path = Path(path)
    if not path.exists():
        raise NetlistError("netlist %s is missing" % path)
    netlist = None
    ended = False
    for line_number, line in logical_lines(path.read_text(), path):
        where = "%s:%d" % (path, line_number)
        words = line.split()
        head = words[0].lower()
        if ended:
            raise NetlistError("%s: %r after .ends" % (where, line[:60]))
        if head == ".subckt":
            if netlist is not None or len(words) < 2:
                raise NetlistError("%s: only one .subckt with a name is read" % where)
            netlist = Netlist(words[1], words[2:], path=str(path))
            continue
        if netlist is None:
            raise NetlistError("%s: %r outside a .subckt" % (where, line[:60]))
        if head == ".ends":
            ended = True
        elif head[0] == "x":
            read_instance(netlist, words, where)
        elif head[0] in "rc":
            if len(words) != 4:
                raise NetlistError("%s: a resistor or capacitor needs two nodes and a value: %r"
                                   % (where, line[:60]))
            value = number(words[3])
            if head[0] == "r":
                netlist.resistors.append((words[0], words[1], words[2], value))
            netlist.kept.append(line)
        else:
            raise NetlistError("%s: unknown line %r" % (where, line[:60]))
    if netlist is None or not ended:
        raise NetlistError("%s holds no whole .subckt" % path)
    return netlist


def read_instance(netlist, words, where):
    model_at = next((k for k, word in enumerate(words) if "=" in word), len(words)) - 1
    if model_at < 2:
        raise NetlistError("%s: an instance without nodes: %r" % (where, " ".join(words)[:60]))
    model = words[model_at]
    params = {}
    for word in words[model_at + 1:]:
        key, sep, value = word.partition("=")
        if not sep or not key or not value:
            raise NetlistError("%s: %r is not a parameter" % (where, word))
        params[key.lower()] = value
    if model not in MOS_MODELS:
        netlist.kept.append(" ".join(words))
        return
    if model_at != 5:
        raise NetlistError("%s: a MOS instance needs four nodes: %r" % (where, " ".join(words)[:60]))
    device = Mos(words[0], dict(zip(TERMINALS, words[1:5])), model, params)
    for key in ("w", "l") + PER_FINGER:
        if key in params:
            number(params[key])
    multiplier = device.value("m", 1.0)
    if multiplier < 1 or multiplier != int(multiplier):
        raise NetlistError("%s: m=%s is not a positive whole number" % (where, params["m"]))
    netlist.devices.append(device)


# MERGING
def group_key(device):
    """Equal keys mark parallel fingers: model, w, l, other parameters, gate, bulk, drain and source unordered."""
    others = tuple(sorted((k, v) for k, v in device.params.items() if k not in PER_FINGER + ("w", "l")))
    pair = tuple(sorted((root(device.nodes["d"]), root(device.nodes["s"]))))
    return (device.model, round(device.value("w"), 15), round(device.value("l"), 15),
            root(device.nodes["g"]), root(device.nodes["b"]), pair, others)


@dataclass
class Group:
    key: tuple
    fingers: list
    ports: list

    @property
    def drain(self):
        """Of the two nets, the one first in the port list, so that the schematic's order comes back."""
        def rank(net):
            return (self.ports.index(net) if net in self.ports else len(self.ports), net)
        return min(self.key[5], key=rank)

    @property
    def source(self):
        pair = list(self.key[5])
        pair.remove(self.drain)
        return pair[0]

    def oriented(self, finger):
        """The finger's terminal nodes and geometry seen from the group's drain and source."""
        nodes = dict(finger.nodes)
        params = dict(finger.params)
        if root(finger.nodes["d"]) != self.drain:
            nodes["d"], nodes["s"] = finger.nodes["s"], finger.nodes["d"]
            params = {SWAPPED.get(k, k): v for k, v in finger.params.items()}
        return nodes, params

    def multiplier(self):
        return sum(finger.value("m", 1.0) for finger in self.fingers)


def merge(netlist):
    """Group the MOS instances of a netlist into parallel fingers, in the order of their first finger."""
    if not netlist.devices:
        raise NetlistError("%s holds no MOS instance to merge" % (netlist.path or netlist.name))
    groups = {}
    for device in netlist.devices:
        key = group_key(device)
        groups.setdefault(key, Group(key, [], netlist.ports)).fingers.append(device)
    return list(groups.values())


def merged_geometry(group):
    """Per-finger ad, as, pd and ps: the m-weighted mean, which keeps every junction's total area and perimeter."""
    totals = {}
    weight = group.multiplier()
    for finger in group.fingers:
        _, params = group.oriented(finger)
        m = finger.value("m", 1.0)
        for key in GEOMETRY:
            if key in params:
                totals[key] = totals.get(key, 0.0) + m * number(params[key])
            elif key in totals:
                raise NetlistError("%s has no %s while its parallel fingers do" % (finger.name, key))
    return {key: total / weight for key, total in totals.items()}


# WIRING
def lumped_resistance(resistors, port, taps):
    """Series resistance from a port to taps that each draw an equal share of the current.

    resistors are (a, b, ohms) of one net's wiring and taps the nodes where the fingers connect,
    repeated for each finger. The result is the mean tap voltage for 1 A into the port, which
    dissipates the same power as the network under uniform finger currents.
    """
    if all(tap == port for tap in taps):
        return 0.0
    nodes = sorted({port, *taps, *(a for a, _, _ in resistors), *(b for _, b, _ in resistors)})
    index, conductance = conductance_matrix(nodes, resistors)
    current = np.zeros(len(nodes))
    for tap in taps:
        current[index[tap]] += 1.0 / len(taps)
    keep = [k for k in range(len(nodes)) if k != index[port]]
    reduced = conductance[np.ix_(keep, keep)]
    reach = connected(nodes, resistors, port)
    lost = sorted(set(taps) - reach)
    if lost:
        raise NetlistError("taps %s have no wiring to port %s" % (", ".join(lost[:3]), port))
    voltage = np.zeros(len(nodes))
    # Pieces of the net with no path to the port carry no current; a unit diagonal keeps them at 0 V.
    floating = np.diag([0.0 if nodes[k] in reach else 1.0 for k in keep])
    voltage[keep] = np.linalg.solve(reduced + floating, current[keep])
    return float(sum(voltage[index[tap]] for tap in taps) / len(taps))


def connected(nodes, resistors, start):
    links = {node: set() for node in nodes}
    for a, b, _ in resistors:
        links[a].add(b)
        links[b].add(a)
    seen, todo = {start}, [start]
    while todo:
        for other in links[todo.pop()] - seen:
            seen.add(other)
            todo.append(other)
    return seen


def conductance_matrix(nodes, resistors):
    index = {node: k for k, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for a, b, ohms in resistors:
        if ohms <= 0:
            raise NetlistError("wiring resistor %s to %s of %g ohm" % (a, b, ohms))
        i, j = index[a], index[b]
        matrix[i, i] += 1.0 / ohms
        matrix[j, j] += 1.0 / ohms
        matrix[i, j] -= 1.0 / ohms
        matrix[j, i] -= 1.0 / ohms
    return index, matrix


def between(resistors, first, second):
    """Resistance from one set of taps to another, each tap drawing an equal share of 1 A.

    The result is the mean tap voltage of the first set less that of the second, the form that
    lumped_resistance takes from a port.
    """
    nodes = sorted({*first, *second, *(a for a, _, _ in resistors), *(b for _, b, _ in resistors)})
    reach = connected(nodes, resistors, second[0])
    lost = sorted((set(first) | set(second)) - reach)
    if lost:
        raise NetlistError("taps %s have no wiring to the rest of their net" % ", ".join(lost[:3]))
    index, matrix = conductance_matrix(nodes, resistors)
    current = np.zeros(len(nodes))
    for tap in first:
        current[index[tap]] += 1.0 / len(first)
    for tap in second:
        current[index[tap]] -= 1.0 / len(second)
    keep = [k for k in range(len(nodes)) if k != index[second[0]]]
    floating = np.diag([0.0 if nodes[k] in reach else 1.0 for k in keep])
    voltage = np.zeros(len(nodes))
    voltage[keep] = np.linalg.solve(matrix[np.ix_(keep, keep)] + floating, current[keep])
    return float(np.mean([voltage[index[t]] for t in first]) - np.mean([voltage[index[t]] for t in second]))


def star(resistors, tap_sets):
    """Lumps from a net's star point to each set of taps, for a net that no port feeds.

    The current of such a net flows from one set of taps to another, never through the node that
    Magic names after the net, so each pair of lumps must add up to the resistance between its two
    sets. Two sets share their resistance equally, the T model of a uniform wire, since Magic puts
    the named node at a different place from one extraction of the same layout to the next. Three
    or more take the least-squares fit to every pair.
    """
    count = len(tap_sets)
    pairs = [(i, j) for i in range(count) for j in range(i + 1, count)]
    ohms = {pair: between(resistors, tap_sets[pair[0]], tap_sets[pair[1]]) if resistors else 0.0
            for pair in pairs}
    if count == 2:
        return [ohms[(0, 1)] / 2, ohms[(0, 1)] / 2]
    system = np.zeros((len(pairs), count))
    for row, (i, j) in enumerate(pairs):
        system[row, i] = system[row, j] = 1.0
    fitted, *_ = np.linalg.lstsq(system, np.array([ohms[pair] for pair in pairs]), rcond=None)
    return [max(0.0, float(value)) for value in fitted]


def wiring(rc_netlist):
    """Lumped series resistance of each terminal of each merged group of an "rc" netlist, by group key.

    A terminal on a port net takes its lump from the port. The terminals on a net that no port feeds,
    such as a driver's output with the gates it drives, share the resistance between each other
    (see star).
    """
    by_net = {}
    for _, a, b, ohms in rc_netlist.resistors:
        if root(a) == root(b):
            by_net.setdefault(root(a), []).append((a, b, ohms))
    result = {}
    users = {}
    for group in merge(rc_netlist):
        ohms = {}
        for terminal in TERMINALS:
            taps = []
            for finger in group.fingers:
                nodes, _ = group.oriented(finger)
                taps += [nodes[terminal]] * int(round(finger.value("m", 1.0)))
            net = root(taps[0])
            ohms[terminal] = lumped_resistance(by_net.get(net, []), net, taps)
            users.setdefault(net, []).append((group.key, terminal, taps))
        result[group.key] = ohms
    for net, found in users.items():
        if net in rc_netlist.ports or len(found) < 2:
            continue
        lumps = star(by_net.get(net, []), [taps for _, _, taps in found])
        for (key, terminal, _), value in zip(found, lumps):
            result[key][terminal] = value
    return result


# WRITING
def format_value(value):
    return "%.6g" % value


def merged_netlist(c_path, rc_path=None):
    """The text of the project's netlist from Magic's "c" netlist and, where given, its "rc" netlist."""
    netlist = read(c_path)
    groups = merge(netlist)
    lumped = {}
    if rc_path:
        rc_netlist = read(rc_path)
        if rc_netlist.name != netlist.name or rc_netlist.ports != netlist.ports:
            raise NetlistError("%s and %s are not the same subcircuit" % (c_path, rc_path))
        lumped = wiring(rc_netlist)
        counts = {group.key: group.multiplier() for group in merge(rc_netlist)}
        for group in groups:
            if counts.get(group.key) != group.multiplier():
                raise NetlistError("the fingers of %s in %s and %s differ"
                                   % (group.fingers[0].name, c_path, rc_path))
    lines = ["* %s: Magic's extraction with parallel fingers merged%s, written by plugrid.sim.extracted"
             % (netlist.name, " and the wiring of its rc extraction lumped" if rc_path else ""),
             ".subckt %s %s" % (netlist.name, " ".join(netlist.ports))]
    resistors = []
    for number_, group in enumerate(groups, 1):
        name = "XM%d" % number_
        nets = {"d": group.drain, "g": group.key[3], "s": group.source, "b": group.key[4]}
        nodes = {}
        for terminal in TERMINALS:
            ohms = lumped.get(group.key, {}).get(terminal, 0.0)
            nodes[terminal] = nets[terminal]
            if ohms > 0:
                nodes[terminal] = "%s__%s" % (nets[terminal], name)
                resistors.append("R%s_%s %s %s %s"
                                 % (name, terminal, nets[terminal], nodes[terminal], format_value(ohms)))
        first = group.fingers[0]
        params = {k: v for k, v in first.params.items() if k not in PER_FINGER}
        params.update({k: format_value(v) for k, v in merged_geometry(group).items()})
        params["m"] = format_value(group.multiplier())
        lines.append("%s %s %s %s" % (name, " ".join(nodes[t] for t in TERMINALS), first.model,
                                      " ".join("%s=%s" % item for item in params.items())))
    lines += resistors + netlist.kept + [".ends %s" % netlist.name]
    return "\n".join(lines) + "\n", groups, lumped


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m plugrid.sim.extracted",
        description="Magic's extracted netlist with parallel fingers merged and the wiring lumped per terminal.")
    parser.add_argument("c_netlist", help="Magic's netlist with parasitics \"c\"")
    parser.add_argument("--rc", default=None, help="Magic's netlist of the same cell with parasitics \"rc\"")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        text, groups, lumped = merged_netlist(args.c_netlist, args.rc)
    except NetlistError as error:
        sys.stderr.write("extracted: %s\n" % error)
        return 1
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    for number_, group in enumerate(groups, 1):
        ohms = lumped.get(group.key, {})
        print("%s XM%d: %d fingers of %s, wiring %s" % (
            output, number_, len(group.fingers), group.key[0],
            ", ".join("%s %.4g ohm" % (t, ohms.get(t, 0.0)) for t in TERMINALS)))
    return 0


if __name__ == "__main__":
    sys.exit(main())

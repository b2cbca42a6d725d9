"""The column's power by block, from the table of the column bench run on a copy of the column.

In the copy, each block instance draws VDD through the net of its group (VDD_QUADS, VDD_MASTER,
VDD_SLAVE, VDD_BIAS, VDD_DRIVERS), fed from VDD by a 0 V source inside the column subcircuit
(vsupply_<group>). The table then holds, beside the columns that measure/column.py reads, the
current of each group as ivdd_<group>, positive when drawn. That name keeps the i_ prefix free,
so the column's own power figure still sums the supply and the pins alone.

Over the frame that measure/column.py averages, with V the supply:

    group line  = V x mean(ivdd_<group>)
    pin line    = V x |mean(i_<pin>)|, the VRST line less the sixteen detector currents
    total       = V x (|mean(i_vdd)| + sum of |mean(i_<pin>)| - detector currents)

The detector currents come off the VRST line so that the lines add up to the total, although
their charge is drawn partly through VRST while a pixel rests in reset and partly through the
master at each transfer. The lines must add up to the total within 0.1%, which also shows that
every block of the copy drew its supply through a group.

    python3 -m measure.power TABLE CURRENTS
"""

import math
import os
import re
import sys

from measure import bench, split
from measure.column import MeasureError, READS, average, column, frame_window, read_currents, read_table

GROUPS = {"quad": "quads", "master": "master", "slave": "slave", "bias": "bias", "line_driver": "drivers"}
PINS = ("vrst", "vref", "vcol", "ibias", "itest")
DETECTOR_PIN = "vrst"
SUPPLY = "vdd"
TOLERANCE = 1e-3


class PowerError(Exception):
    pass


def supply_net(group):
    return f"VDD_{group.upper()}"


def probe(group):
    return f"vsupply_{group}"


def table_name(group):
    return f"ivdd_{group}"


# the copy of the column

def read_netlist(text):
    try:
        cards = split.read_cards(text.splitlines())
        subckts, _, _, _ = split.find_subckts(cards)
    except split.SplitError as error:
        raise PowerError(str(error)) from None
    return cards, subckts


def cell_ports(text):
    """Port lists of the subcircuits in a netlist, lower case, by lower-case name."""
    _, subckts = read_netlist(text)
    return {name: [port.lower() for port in subckt.ports] for name, subckt in subckts.items()}


def nodes_of(card):
    """The node names of an element, lower case, with the brackets of XSPICE vectors stripped."""
    positions = split.node_positions(card.tokens, card.line)
    if positions is None:
        positions = [k for k in range(1, len(card.tokens)) if not split.is_parameter(card.tokens[k])]
    return [card.tokens[k].strip("[]").lower() for k in positions]


def move_block(card, ports, group):
    """The card's tokens with the instance's supply pin on its group's net."""
    nodes, master, _ = split.instance_parts(card.tokens, card.line)
    pins = ports.get(master.lower())
    if pins is None:
        raise PowerError(f"line {card.line}: the cells netlist has no .subckt {master}")
    if len(pins) != len(nodes):
        raise PowerError(f"line {card.line}: {card.name} has {len(nodes)} nodes but {master} has {len(pins)} ports")
    if pins.count(SUPPLY) != 1:
        raise PowerError(f".subckt {master} has no single port {SUPPLY.upper()}")
    pin = pins.index(SUPPLY)
    if nodes[pin].lower() != SUPPLY:
        raise PowerError(f"line {card.line}: the {SUPPLY.upper()} pin of {card.name} is on {nodes[pin]}")
    others = [port for port, node in zip(pins, nodes) if node.lower() == SUPPLY and port != SUPPLY]
    if others:
        raise PowerError(f"line {card.line}: {card.name} also has its pin {others[0].upper()} on "
                         f"{SUPPLY.upper()}, which would bypass its group")
    tokens = list(card.tokens)
    tokens[1 + pin] = supply_net(group)
    return tokens


def group_of(card):
    if card.is_dot or card.kind != "x":
        return None
    _, master, _ = split.instance_parts(card.tokens, card.line)
    return GROUPS.get(master.lower())


def split_supply(text, ports, cell="column"):
    """The netlist with every block of .subckt cell on its group's supply net, and the instances by group."""
    cards, subckts = read_netlist(text)
    top = subckts.get(cell.lower())
    if top is None:
        raise PowerError(f"no .subckt {cell} in the netlist")
    supply = [port for port in top.ports if port.lower() == SUPPLY]
    if not supply:
        raise PowerError(f".subckt {top.name} has no port {SUPPLY.upper()}")

    instances = {group: [] for group in GROUPS.values()}
    changed = {}
    try:
        used = set()
        for position in top.body:
            card = cards[position]
            if not card.is_dot:
                used.update(token.strip("[]").lower() for token in card.tokens)
        taken = [name for group in GROUPS.values() for name in (supply_net(group), probe(group)) if name.lower() in used]
        if taken:
            raise PowerError(f".subckt {top.name} already uses the name {taken[0]}")

        for position in top.body:
            card = cards[position]
            if card.is_dot:
                continue
            group = group_of(card)
            if group is not None:
                changed[card.first] = (card.last, " ".join(move_block(card, ports, group)))
                instances[group].append(card.name)
            elif SUPPLY in nodes_of(card):
                raise PowerError(f"line {card.line}: {card.name} is on {SUPPLY.upper()} but belongs to no group")
    except split.SplitError as error:
        raise PowerError(str(error)) from None
    empty = [group for group, names in instances.items() if not names]
    if empty:
        raise PowerError(f".subckt {top.name} holds no instance of the group {empty[0]}")

    lines = text.splitlines()
    end = cards[top.end].first
    copy = []
    index = 0
    while index < len(lines):
        if index == end:
            copy.append("* each group of blocks fed from VDD through its own 0 V source")
            copy += [f"{probe(group)} {supply[0]} {supply_net(group)} 0" for group in GROUPS.values()]
        if index in changed:
            last, line = changed[index]
            copy.append(line)
            index = last + 1
        else:
            copy.append(lines[index])
            index += 1
    return "\n".join(copy) + "\n", instances


def check_split(copy, instances, cell="column"):
    """The number of instances of each group, once the copy is read again and every block instance
    is found on its group's net with nothing but the probes left on VDD."""
    cards, subckts = read_netlist(copy)
    top = subckts.get(cell.lower())
    if top is None:
        raise PowerError(f"the copy has no .subckt {cell}")
    moved = {group: [] for group in GROUPS.values()}
    on_supply = []
    try:
        for position in top.body:
            card = cards[position]
            if card.is_dot:
                continue
            nodes = nodes_of(card)
            group = group_of(card)
            if group is not None:
                if supply_net(group).lower() not in nodes:
                    raise PowerError(f"in the copy, {card.name} is not on {supply_net(group)}")
                moved[group].append(card.name)
            if SUPPLY in nodes:
                on_supply.append(card.name.lower())
    except split.SplitError as error:
        raise PowerError(f"the copy of the column cannot be read again: {error}") from None
    probes = sorted(probe(group) for group in GROUPS.values())
    if sorted(on_supply) != probes:
        extra = sorted(set(on_supply) - set(probes)) or ["too few probes"]
        raise PowerError(f"in the copy, {SUPPLY.upper()} feeds {' '.join(extra)}")
    if any(sorted(moved[group]) != sorted(names) for group, names in instances.items()):
        raise PowerError("the copy of the column holds other block instances than were moved")
    return {group: len(names) for group, names in moved.items()}


# the copy of the deck

def power_deck(text, header, netlist, column_copy, bench_folder):
    """The column deck on the copied column, with the group currents saved and written to its table."""
    try:
        body = bench.column_deck(text, header, netlist, column_copy, bench_folder)
    except bench.BenchError as error:
        raise PowerError(str(error)) from None

    found = [line.split()[0] for line in body
             if re.match(r"x\S*\s", line, re.IGNORECASE) and line.split()[-1].lower() == "column"]
    if len(found) != 1:
        raise PowerError(f"the deck has {len(found)} instances of column")
    currents = [f"i(v.{found[0].lower()}.{probe(group)})" for group in GROUPS.values()]

    saves = [k for k, line in enumerate(body) if re.match(r"\s*save\b.*\bi\(vvdd\)", line, re.IGNORECASE)]
    writes = [k for k, line in enumerate(body) if re.match(r"\s*wrdata\s", line, re.IGNORECASE)]
    if len(saves) != 1 or len(writes) != 1:
        raise PowerError(f"the deck has {len(saves)} saves of i(vvdd) and {len(writes)} wrdata lines, not one each")
    if writes[0] < saves[0]:
        raise PowerError("the deck writes its table before it saves the supply current")
    names = [table_name(group) for group in GROUPS.values()]
    body[writes[0]] += " " + " ".join(names)
    body[writes[0]:writes[0]] = [f"let {name} = {current}" for name, current in zip(names, currents)]
    body[saves[0] + 1:saves[0] + 1] = ["save " + " ".join(currents)]
    return "\n".join(body) + "\n"


# the figures

def breakdown(table, currents):
    """Each line in uW per column, then power_total_uw and power_per_pixel_uw."""
    start, stop = frame_window(table)
    time = table["time"]
    drawn = sorted(name[2:] for name in table if name.startswith("i_"))
    expected = sorted((SUPPLY,) + PINS)
    if drawn != expected:
        raise MeasureError(f"the table draws current from {' '.join(drawn) or 'nothing'}, "
                           f"not from {' '.join(expected)}")

    def mean(name):
        return average(time, column(table, name), start, stop)

    supply = mean("vdd")
    figures = {}
    for group in GROUPS.values():
        figures[f"power_{group}_uw"] = supply * mean(table_name(group)) * 1e6
    for pin in PINS:
        current = abs(mean(f"i_{pin}"))
        if pin == DETECTOR_PIN:
            current -= sum(currents)
        figures[f"power_{pin}_uw"] = supply * current * 1e6

    total = supply * (abs(mean(f"i_{SUPPLY}")) + sum(abs(mean(f"i_{pin}")) for pin in PINS) - sum(currents)) * 1e6
    if not all(math.isfinite(value) for value in [*figures.values(), total]):
        raise MeasureError("a power figure is not finite")
    if total <= 0:
        raise MeasureError(f"the total power is {total:.4g} uW")
    lines = sum(figures.values())
    if abs(lines - total) > TOLERANCE * total:
        raise MeasureError(f"the lines add up to {lines:.6g} uW, not to the total of {total:.6g} uW")
    figures["power_total_uw"] = total
    figures["power_per_pixel_uw"] = total / READS
    return figures


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m measure.power TABLE CURRENTS", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    paths = [path if os.path.isabs(path) else os.path.join(folder, path) for path in arguments]
    try:
        figures = breakdown(read_table(paths[0]), read_currents(paths[1]))
    except MeasureError as error:
        print(f"measure.power: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

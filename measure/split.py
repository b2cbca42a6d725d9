"""Break one injection loop of the quad at the gate of its Mint, in a copy of a netlist.

The input holds `.subckt quad`, either as drawn in xschem (four instances x1..x4 of pixel) or
as a flat extracted netlist in which devices are renumbered and nets keep their schematic
names with the hierarchy written as underscore (x1/AMP is x1_AMP). A hierarchical quad is
flattened first, with the same naming, so both forms give the same nets: pixel N's injection
device connects DETN, xN_INT and, at its gate, xN_AMP.

Mint is found by its connections alone: every NMOS in the quad with its gate on xN_AMP, one
diffusion on DETN and the other on xN_INT. Its fingers all move onto the new net xN_LOOP, and
a 0 V source (Vloop by default, `dc 0 ac 0`) joins xN_LOOP (+) to xN_AMP (-) inside the quad,
which is the probe convention of measure/loop.py. Everything outside the quad is copied as it
stands.

    python3 -m measure.split NETLIST COPY --pixel N [--cell quad] [--source Vloop]
"""

import argparse
import re
import sys


class SplitError(Exception):
    pass


GROUNDS = {"0", "gnd"}

# nodes of the elements that can be read and flattened
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "j": 3, "z": 3, "m": 4, "e": 4, "g": 4,
               "f": 2, "h": 2}
BEHAVIOURAL = ("poly", "value", "vol", "cur", "table", "laplace", "freq")


class Card:
    """One logical line: its physical lines first..last (0-based) and its tokens."""

    def __init__(self, first, last, tokens):
        self.first = first
        self.last = last
        self.tokens = tokens

    @property
    def line(self):
        return self.first + 1

    @property
    def name(self):
        return self.tokens[0]

    @property
    def kind(self):
        return self.tokens[0][0].lower()

    @property
    def is_dot(self):
        return self.tokens[0].startswith(".")


class Subckt:
    def __init__(self, name, header, body, end, ports, has_params):
        self.name = name
        self.header = header
        self.body = body
        self.end = end
        self.ports = ports
        self.has_params = has_params


# reading

def strip_comment(text):
    """Text without its inline comment (;, or $ and // after a blank), outside quotes and braces."""
    depth = 0
    quote = None
    for k, char in enumerate(text):
        if quote:
            if char == quote:
                quote = None
            continue
        if char in "'\"":
            quote = char
        elif char in "{(":
            depth += 1
        elif char in "})":
            depth -= 1
        elif depth == 0:
            blank_before = k == 0 or text[k - 1] in " \t"
            if char == ";" or (blank_before and (char == "$" or text.startswith("//", k))):
                return text[:k]
    return text


def tokenize(text, line):
    tokens = []
    current = ""
    closing = []
    quote = None
    for char in text:
        if quote:
            current += char
            if char == quote:
                quote = None
            continue
        if char in "'\"":
            quote = char
            current += char
        elif char in "{(":
            closing.append("}" if char == "{" else ")")
            current += char
        elif char in "})":
            if not closing or closing.pop() != char:
                raise SplitError(f"line {line}: unbalanced '{char}'")
            current += char
        elif char in " \t," and not closing:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += char
    if quote:
        raise SplitError(f"line {line}: unterminated quote {quote}")
    if closing:
        raise SplitError(f"line {line}: unclosed '{closing[-1]}'")
    if current:
        tokens.append(current)

    # glue "w = 1", "w= 1" and "w =1" into "w=1"
    glued = []
    for token in tokens:
        if glued and (token.startswith("=") or glued[-1].endswith("=")):
            glued[-1] += token
        else:
            glued.append(token)
    for token in glued:
        if token.startswith("=") or token.endswith("="):
            raise SplitError(f"line {line}: parameter without name or value near '{token}'")
    return glued


def read_cards(lines):
    """Logical lines, tokenized inside subcircuits and for dot cards (a title line is left alone)."""
    joined = []
    for index, raw in enumerate(lines):
        if "\x00" in raw:
            raise SplitError(f"line {index + 1}: not text")
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        text = strip_comment(text).strip()
        if not text:
            continue
        if text.startswith("+"):
            if not joined:
                raise SplitError(f"line {index + 1}: continuation line with nothing to continue")
            joined[-1][1] = index
            joined[-1][2] += " " + text[1:]
        else:
            joined.append([index, index, text])

    cards = []
    depth = 0
    for first, last, text in joined:
        keyword = text.split()[0].lower() if text.split() else ""
        if depth or keyword.startswith("."):
            tokens = tokenize(text, first + 1)
        else:
            tokens = text.split()
        if not tokens:
            raise SplitError(f"line {first + 1}: empty continuation")
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth = max(depth - 1, 0)
        cards.append(Card(first, last, tokens))
    return cards


def is_parameter(token):
    return "=" in token or token.lower() == "params:"


def subckt_header(card):
    words = card.tokens[1:]
    if not words or is_parameter(words[0]):
        raise SplitError(f"line {card.line}: .subckt without a name")
    ports = []
    for word in words[1:]:
        if is_parameter(word):
            return words[0], ports, True
        ports.append(word)
    return words[0], ports, False


def find_subckts(cards):
    found = {}
    globals_ = set(GROUNDS)
    nmos_models = set()
    pmos_models = set()
    open_ = None
    depth = 0
    for position, card in enumerate(cards):
        if not card.is_dot:
            continue
        keyword = card.name.lower()
        if keyword == ".subckt":
            depth += 1
            if depth == 1:
                name, ports, has_params = subckt_header(card)
                open_ = (name, position, ports, has_params)
            else:
                found_name = open_[0]
                raise SplitError(f"line {card.line}: .subckt inside .subckt {found_name} is not supported")
        elif keyword == ".ends":
            if depth == 0:
                raise SplitError(f"line {card.line}: .ends without .subckt")
            depth -= 1
            name, start, ports, has_params = open_
            if name.lower() in found:
                raise SplitError(f"line {card.line}: .subckt {name} is defined twice")
            found[name.lower()] = Subckt(name, start, list(range(start + 1, position)), position, ports,
                                         has_params)
            open_ = None
        elif keyword == ".global":
            globals_.update(word.lower() for word in card.tokens[1:])
        elif keyword == ".model" and len(card.tokens) >= 3:
            if card.tokens[2].lower().startswith("nmos"):
                nmos_models.add(card.tokens[1].lower())
            elif card.tokens[2].lower().startswith("pmos"):
                pmos_models.add(card.tokens[1].lower())
    if depth:
        raise SplitError(f".subckt {open_[0]} (line {cards[open_[1]].line}) has no .ends")
    return found, globals_, nmos_models, pmos_models


# elements

def instance_parts(tokens, line):
    """(nodes, subcircuit or model, has parameters) of an X line."""
    words = tokens[1:]
    end = next((k for k, word in enumerate(words) if is_parameter(word)), len(words))
    if end < 2:
        raise SplitError(f"line {line}: {tokens[0]} has no nodes")
    return words[:end - 1], words[end - 1], end < len(words)


def node_positions(tokens, line):
    """Token positions of an element's nodes, or None for an element this module can't read."""
    kind = tokens[0][0].lower()
    if kind == "x":
        nodes, _, _ = instance_parts(tokens, line)
        return list(range(1, 1 + len(nodes)))
    count = NODE_COUNTS.get(kind)
    if count is None or (kind in "eg" and any(word.lower().startswith(BEHAVIOURAL) for word in tokens[3:])):
        return None
    if len(tokens) < count + 1:
        raise SplitError(f"line {line}: {tokens[0]} needs {count} nodes")
    for token in tokens[1:count + 1]:
        if is_parameter(token) or token[0] in "'\"{(":
            raise SplitError(f"line {line}: {tokens[0]} has '{token}' where a node should be")
    return list(range(1, count + 1))


class Element:
    """An element of the quad once flattened, with the card it is copied from when unchanged."""

    def __init__(self, tokens, line, card=None):
        self.tokens = tokens
        self.line = line
        self.card = card
        self.anchor = card

    @property
    def name(self):
        return self.tokens[0]

    @property
    def is_dot(self):
        return self.tokens[0].startswith(".")

    def nets(self):
        if self.is_dot:
            return []
        return [self.tokens[k] for k in node_positions(self.tokens, self.line) or []]


# flattening

def inner_name(name, prefix):
    """x1_XMint for XMint in x1, as extracted; other elements keep their letter (Cx1_Cdet)."""
    if name[0].lower() == "x":
        return prefix + name
    return name[0] + prefix + name


class Netlist:
    def __init__(self, text):
        self.lines = text.splitlines()
        self.cards = read_cards(self.lines)
        self.subckts, self.globals, self.nmos_models, self.pmos_models = find_subckts(self.cards)
        self.inner_nets = set()

    def master(self, tokens, line):
        _, name, _ = instance_parts(tokens, line)
        return self.subckts.get(name.lower())

    def net(self, node, prefix, ports):
        lower = node.lower()
        if lower in ports:
            return ports[lower]
        if lower in self.globals:
            return node
        self.inner_nets.add((prefix + node).lower())
        return prefix + node

    def expand(self, card, subckt, prefix, nodes, trail):
        if subckt.name.lower() in trail:
            raise SplitError(f"line {card.line}: .subckt {subckt.name} instantiates itself")
        _, _, has_params = instance_parts(card.tokens, card.line)
        if has_params or subckt.has_params:
            raise SplitError(f"line {card.line}: cannot flatten {card.name}, "
                             f"because .subckt {subckt.name} takes parameters")
        if len(nodes) != len(subckt.ports):
            raise SplitError(f"line {card.line}: {card.name} has {len(nodes)} nodes "
                             f"but .subckt {subckt.name} has {len(subckt.ports)} ports")
        ports = {port.lower(): node for port, node in zip(subckt.ports, nodes)}
        prefix += card.name + "_"
        trail = trail | {subckt.name.lower()}

        elements = []
        for position in subckt.body:
            inner = self.cards[position]
            if inner.is_dot:
                raise SplitError(f"line {inner.line}: cannot flatten {inner.name} inside .subckt {subckt.name}")
            kind = inner.kind
            if kind == "x":
                deeper = self.master(inner.tokens, inner.line)
                if deeper is not None:
                    inner_nodes, _, _ = instance_parts(inner.tokens, inner.line)
                    elements += self.expand(inner, deeper, prefix,
                                            [self.net(node, prefix, ports) for node in inner_nodes], trail)
                    continue
            positions = node_positions(inner.tokens, inner.line)
            if positions is None:
                raise SplitError(f"line {inner.line}: cannot flatten {inner.name} inside .subckt {subckt.name}")
            tokens = list(inner.tokens)
            tokens[0] = inner_name(inner.name, prefix)
            for k in positions:
                tokens[k] = self.net(tokens[k], prefix, ports)
            if kind in "fh":
                tokens[3] = inner_name(tokens[3], prefix)
            elements.append(Element(tokens, inner.line))
        return elements

    def flat(self, quad):
        elements = []
        for position in quad.body:
            card = self.cards[position]
            if not card.is_dot and card.kind == "x":
                subckt = self.master(card.tokens, card.line)
                if subckt is not None:
                    nodes, _, _ = instance_parts(card.tokens, card.line)
                    for element in self.expand(card, subckt, "", nodes, {quad.name.lower()}):
                        element.anchor = card
                        elements.append(element)
                    continue
            elements.append(Element(list(card.tokens), card.line, card))

        names = set()
        outer_nets = set()
        for element in elements:
            if element.is_dot:
                continue
            if element.name.lower() in names:
                raise SplitError(f"two elements named {element.name} in .subckt {quad.name} once flattened")
            names.add(element.name.lower())
            if element.card is not None:
                outer_nets.update(node.lower() for node in element.nets())
        clash = sorted(outer_nets & self.inner_nets)
        if clash:
            raise SplitError(f"net {clash[0]} of .subckt {quad.name} clashes with a flattened inner net")
        return elements, names


# the break

def transistor(element, netlist, polarity="n"):
    """(drain, gate, source, body, model) of an NMOS (polarity n) or a PMOS (p), else None."""
    tokens = element.tokens
    kind = tokens[0][0].lower()
    if kind == "m":
        if len(tokens) < 6:
            raise SplitError(f"line {element.line}: {element.name} needs 4 nodes and a model")
        nodes, model = tokens[1:5], tokens[5]
    elif kind == "x":
        nodes, model, _ = instance_parts(tokens, element.line)
        if model.lower() in netlist.subckts or len(nodes) != 4:
            return None
    else:
        return None
    lower = model.lower()
    is_nmos = "nfet" in lower or "nmos" in lower or lower in netlist.nmos_models
    is_pmos = "pfet" in lower or "pmos" in lower or lower in netlist.pmos_models
    if (polarity == "n" and is_nmos) or (polarity == "p" and is_pmos):
        return (*nodes, model)
    return None


def open_quad(text, cell, source):
    """The netlist, its quad flattened, and each net's spelling by its lower-case name."""
    if not re.fullmatch(r"[vV]\w*", source):
        raise SplitError(f"source name {source} must start with V")
    netlist = Netlist(text)
    quad = netlist.subckts.get(cell.lower())
    if quad is None:
        raise SplitError(f"no .subckt {cell} in the netlist")
    elements, names = netlist.flat(quad)
    if source.lower() in names:
        raise SplitError(f".subckt {quad.name} already holds an element named {source}")
    spelling = {}
    for element in elements:
        for node in element.nets():
            spelling.setdefault(node.lower(), node)
    return netlist, quad, elements, spelling


def split(text, pixel, cell="quad", source="Vloop"):
    """The copy of text with pixel's loop broken, and a dict of what was done."""
    netlist, quad, elements, spelling = open_quad(text, cell, source)
    amp, integrator, detector = f"x{pixel}_amp", f"x{pixel}_int", f"det{pixel}"
    missing = [name for name in (f"x{pixel}_AMP", f"x{pixel}_INT", f"DET{pixel}") if name.lower() not in spelling]
    if missing:
        hint = ""
        for position in quad.body:
            card = netlist.cards[position]
            if card.name.lower() == f"x{pixel}" and netlist.master(card.tokens, card.line) is None:
                _, master, _ = instance_parts(card.tokens, card.line)
                hint = f" ({card.name} is an instance of {master}, which the netlist does not define)"
        raise SplitError(f"pixel {pixel} not found in .subckt {quad.name}: no net {' or '.join(missing)}{hint}")

    # its Mint, in one or more fingers
    candidates = []
    for element in elements:
        found = transistor(element, netlist)
        if found is None:
            continue
        drain, gate, source_node, body, model = found
        if gate.lower() == amp and {drain.lower(), source_node.lower()} == {detector, integrator}:
            candidates.append((element, body.lower(), model.lower()))
    if not candidates:
        raise SplitError(f"Mint of pixel {pixel} not found: no NMOS in .subckt {quad.name} with its gate on "
                         f"{spelling[amp]} and its diffusions on {spelling[detector]} and {spelling[integrator]}")
    if len({(body, model) for _, body, model in candidates}) > 1:
        listed = ", ".join(f"{element.name} (body {body}, {model})" for element, body, model in candidates)
        raise SplitError(f"pixel {pixel} has more than one candidate for Mint and they are not parallel: {listed}")

    loop_net = f"x{pixel}_LOOP"
    if loop_net.lower() in spelling:
        raise SplitError(f"net {loop_net} already exists in .subckt {quad.name}")
    for element, _, _ in candidates:
        element.tokens[2] = loop_net
        element.card = None
    probe = f"{source} {loop_net} {spelling[amp]} dc 0 ac 0"

    return assemble(netlist, quad, elements, probe), {
        "cell": quad.name,
        "ports": list(quad.ports),
        "source": source,
        "plus": loop_net,
        "minus": spelling[amp],
        "devices": [element.name for element, _, _ in candidates],
    }


def split_tail(text, cell="quad", source="Vtail"):
    """The copy of text with the tail regulator's loop broken at the drain of the reference input."""
    netlist, quad, elements, spelling = open_quad(text, cell, source)
    missing = [name for name in ("VREF", "TAIL") if name.lower() not in spelling]
    if missing:
        raise SplitError(f"no net {' or '.join(missing)} in .subckt {quad.name}")

    # the reference input, in one or more fingers: gate on VREF, one diffusion on TAIL
    candidates = []
    for element in elements:
        found = transistor(element, netlist, "p")
        if found is None:
            continue
        drain, gate, source_node, body, model = found
        if gate.lower() != "vref" or "tail" not in (drain.lower(), source_node.lower()):
            continue
        position = 1 if source_node.lower() == "tail" else 3
        candidates.append((element, element.tokens[position].lower(), position, body.lower(), model.lower()))
    if not candidates:
        raise SplitError(f"the reference input of .subckt {quad.name} not found: no PMOS with its gate on "
                         f"{spelling['vref']} and a diffusion on {spelling['tail']}")
    if len({(output, body, model) for _, output, _, body, model in candidates}) > 1:
        listed = ", ".join(f"{element.name} (output {output}, body {body}, {model})"
                           for element, output, _, body, model in candidates)
        raise SplitError(f"more than one candidate for the reference input and they are not parallel: {listed}")

    output = candidates[0][1]
    break_net = f"{spelling[output]}_BREAK"
    if break_net.lower() in spelling:
        raise SplitError(f"net {break_net} already exists in .subckt {quad.name}")
    for element, _, position, _, _ in candidates:
        element.tokens[position] = break_net
        element.card = None
    probe = f"{source} {spelling[output]} {break_net} dc 0 ac 0"

    return assemble(netlist, quad, elements, probe), {
        "cell": quad.name,
        "ports": list(quad.ports),
        "source": source,
        "plus": spelling[output],
        "minus": break_net,
        "devices": [element.name for element, _, _, _, _ in candidates],
    }


def assemble(netlist, quad, elements, probe):
    """quad's unchanged cards and comments as written, flattened and broken cards on one line each."""
    lines = netlist.lines
    header = netlist.cards[quad.header]
    end = netlist.cards[quad.end]
    groups = {}
    for element in elements:
        groups.setdefault(element.anchor.first, []).append(element)
    body_cards = {netlist.cards[position].first: netlist.cards[position] for position in quad.body}

    copy = lines[:header.last + 1]
    index = header.last + 1
    while index < end.first:
        card = body_cards.get(index)
        if card is None:
            copy.append(lines[index])
            index += 1
            continue
        group = groups.get(index, [])
        if len(group) == 1 and group[0].card is card:
            copy.extend(lines[card.first:card.last + 1])
        else:
            if not group or group[0].name != card.name:
                copy.append(f"* {card.name} flattened")
            copy.extend(" ".join(element.tokens) for element in group)
        index = card.last + 1
    copy.append(probe)
    copy.extend(lines[end.first:])
    return "\n".join(copy) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.split",
                                     description="Break one injection loop of the quad in a copy of a netlist.")
    parser.add_argument("netlist")
    parser.add_argument("copy")
    parser.add_argument("--pixel", type=int, required=True, choices=range(1, 5))
    parser.add_argument("--cell", default="quad")
    parser.add_argument("--source", default="Vloop")
    options = parser.parse_args(arguments)
    try:
        with open(options.netlist, encoding="utf-8") as stream:
            text = stream.read()
    except (OSError, UnicodeDecodeError) as error:
        print(f"error: {options.netlist}: {error}", file=sys.stderr)
        return 1
    try:
        copy, done = split(text, options.pixel, options.cell, options.source)
    except SplitError as error:
        print(f"error: {options.netlist}: {error}", file=sys.stderr)
        return 1
    try:
        with open(options.copy, "w", encoding="utf-8") as stream:
            stream.write(copy)
    except OSError as error:
        print(f"error: {options.copy}: {error}", file=sys.stderr)
        return 1
    print(f"{done['source']} {done['plus']} {done['minus']}, gate of {' '.join(done['devices'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

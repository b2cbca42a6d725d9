import re

UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
SCALAR = set("01xzXZ")
HEADER_ONLY = {"$scope", "$upscope", "$var", "$timescale", "$enddefinitions"}


class VcdError(ValueError):
    pass


class Signal:
    def __init__(self, name, width, msb, lsb, changes):
        self.name = name
        self.width = width
        self.msb = msb
        self.lsb = lsb
        self.changes = changes

    def value_at(self, time):
        """Level at time, as a string of width characters, most significant bit first."""
        level = "x" * self.width
        for when, value in self.changes:
            if when > time:
                break
            level = value
        return level

    def bit(self, index):
        """Changes of one bit, numbered as the declaration numbers them."""
        low, high = sorted((self.msb, self.lsb))
        if not low <= index <= high:
            raise VcdError(f"{self.name} has no bit {index}")
        position = self.msb - index if self.msb >= self.lsb else index - self.msb
        changes = []
        for when, value in self.changes:
            if not changes or changes[-1][1] != value[position]:
                changes.append((when, value[position]))
        return changes

    def steps(self, start, stop, index=None):
        """Changes within [start, stop], led by the level at start."""
        changes = self.bit(index) if index is not None else self.changes
        level = "x" * (1 if index is not None else self.width)
        inside = []
        for when, value in changes:
            if when <= start:
                level = value
            elif when <= stop:
                inside.append((when, value))
        return [(start, level)] + inside


class Dump:
    def __init__(self, timescale, signals, end):
        self.timescale = timescale
        self.signals = signals
        self.end = end

    def signal(self, name):
        """A signal by its full name or by a tail of it that only one signal ends with."""
        if name in self.signals:
            return self.signals[name]
        found = [full for full in self.signals if full.endswith("." + name)]
        if len(found) != 1:
            raise VcdError(f"{len(found)} signals named {name}")
        return self.signals[found[0]]


def widen(value, width, where):
    if len(value) > width:
        raise VcdError(f"{where}: {len(value)} bits into a {width}-bit signal")
    fill = value[0] if value[0] in "xz" else "0"
    return fill * (width - len(value)) + value


def parse_timescale(words):
    text = "".join(words).strip()
    match = re.fullmatch(r"(1|10|100)\s*([munpf]?s)", text)
    if not match:
        raise VcdError(f"timescale '{text}' not understood")
    return int(match.group(1)) * UNITS[match.group(2)]


def parse_range(words, width, where):
    if not words:
        return (width - 1, 0)
    match = re.fullmatch(r"\[(\d+)(?::(\d+))?\]", "".join(words))
    if not match:
        raise VcdError(f"{where}: range {' '.join(words)} not understood")
    msb = int(match.group(1))
    lsb = int(match.group(2)) if match.group(2) is not None else msb
    if abs(msb - lsb) + 1 != width:
        raise VcdError(f"{where}: range {' '.join(words)} does not span {width} bits")
    return (msb, lsb)


def parse(text):
    tokens = text.split()
    position = 0

    def until_end(keyword):
        nonlocal position
        words = []
        while position < len(tokens) and tokens[position] != "$end":
            words.append(tokens[position])
            position += 1
        if position == len(tokens):
            raise VcdError(f"{keyword} has no $end")
        position += 1
        return words

    # header
    timescale = None
    scope = []
    by_code = {}
    signals = {}
    while True:
        if position == len(tokens):
            raise VcdError("no $enddefinitions")
        keyword = tokens[position]
        position += 1
        if keyword == "$enddefinitions":
            until_end(keyword)
            break
        if not keyword.startswith("$"):
            raise VcdError(f"'{keyword}' in the header")
        words = until_end(keyword)
        if keyword == "$timescale":
            timescale = parse_timescale(words)
        elif keyword == "$scope":
            if len(words) != 2:
                raise VcdError(f"$scope {' '.join(words)} not understood")
            scope.append(words[1])
        elif keyword == "$upscope":
            if not scope:
                raise VcdError("$upscope outside every scope")
            scope.pop()
        elif keyword == "$var":
            where = "$var " + " ".join(words)
            if len(words) < 4 or not words[1].isdigit() or int(words[1]) < 1:
                raise VcdError(f"{where} not understood")
            width = int(words[1])
            code = words[2]
            msb, lsb = parse_range(words[4:], width, where)
            name = ".".join(scope + [words[3]])
            if code in by_code:
                changes = by_code[code][0].changes
                if by_code[code][0].width != width:
                    raise VcdError(f"{where}: code {code} is already {by_code[code][0].width} bits wide")
            else:
                changes = []
            signal = Signal(name, width, msb, lsb, changes)
            by_code.setdefault(code, []).append(signal)
            signals[name] = signal
    if timescale is None:
        raise VcdError("no $timescale")
    if not signals:
        raise VcdError("no signals")

    # value changes
    time = 0
    while position < len(tokens):
        token = tokens[position]
        position += 1
        if token.startswith("#"):
            if not token[1:].isdigit():
                raise VcdError(f"time '{token}' not understood")
            if int(token[1:]) < time:
                raise VcdError(f"time goes back to {token[1:]} from {time}")
            time = int(token[1:])
            continue
        if token in ("$dumpvars", "$dumpall", "$dumpon", "$dumpoff", "$end"):
            continue
        if token == "$comment":
            until_end(token)
            continue
        if token in HEADER_ONLY:
            raise VcdError(f"{token} after $enddefinitions")
        if token[0] in SCALAR:
            value, code = token[0].lower(), token[1:]
        elif token[0] in "bB":
            if position == len(tokens):
                raise VcdError(f"'{token}' has no signal code")
            value, code = token[1:].lower(), tokens[position]
            position += 1
            if not value or set(value) - set("01xz"):
                raise VcdError(f"vector value '{token}' not understood")
        elif token[0] in "rR":
            if position == len(tokens):
                raise VcdError(f"'{token}' has no signal code")
            try:
                float(token[1:])
            except ValueError:
                raise VcdError(f"real value '{token}' not understood") from None
            value, code = token[1:], tokens[position]
            position += 1
        else:
            raise VcdError(f"'{token}' at time {time} not understood")
        if code not in by_code:
            raise VcdError(f"unknown signal code '{code}' at time {time}")
        signal = by_code[code][0]
        if token[0] not in "rR":
            value = widen(value, signal.width, f"{signal.name} at time {time}")
        changes = signal.changes
        if changes and changes[-1][0] == time:
            changes[-1] = (time, value)
            if len(changes) > 1 and changes[-2][1] == value:
                changes.pop()
        elif not changes or changes[-1][1] != value:
            changes.append((time, value))

    return Dump(timescale, signals, time)


def read(path):
    with open(path) as stream:
        return parse(stream.read())

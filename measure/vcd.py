"""VCD reader."""

import re
from bisect import bisect_left, bisect_right
from pathlib import Path

from measure import MeasureError

UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
LOGIC = set("01xz")


class Trace:
    """Value changes of one signal, as integer ticks and value strings (most significant bit first)."""

    def __init__(self, name, width, scale):
        self.name = name
        self.width = width
        self.scale = scale
        self.ticks = []
        self.values = []

    @property
    def events(self):
        return [(tick * self.scale, value) for tick, value in zip(self.ticks, self.values)]

    def record(self, tick, value):
        if self.ticks and self.ticks[-1] == tick:
            self.values[-1] = value
        elif not self.values or self.values[-1] != value:
            self.ticks.append(tick)
            self.values.append(value)

    def tick_of(self, seconds):
        return round(seconds / self.scale)

    def before(self, tick):
        """Value held just before tick, as a flip-flop clocked at tick would see it."""
        index = bisect_left(self.ticks, tick)
        return self.values[index - 1] if index else None

    def at(self, tick):
        """Value held at tick, counting changes at tick itself."""
        index = bisect_right(self.ticks, tick)
        return self.values[index - 1] if index else None


class Vcd:
    def __init__(self, path, scale):
        self.path = path
        self.scale = scale
        self.traces = {}
        self.names = []
        self.end_tick = 0

    def find(self, name):
        """Trace whose full or leaf name is name (any case), or None."""
        key = name.lower()
        found = {}
        for full, leaf, code in self.names:
            if key in (full.lower(), leaf.lower()):
                found[code] = full
        if len(found) > 1:
            raise MeasureError(f"{self.path}: {name} names more than one signal ({', '.join(found.values())})")
        return self.traces[next(iter(found))] if found else None

    def signal(self, name):
        trace = self.find(name)
        if trace is None:
            listed = ", ".join(full for full, _, _ in self.names)
            raise MeasureError(f"{self.path}: no signal {name} (has {listed})")
        return trace


def extend(bits, width):
    fill = bits[0] if bits[0] in "xz" else "0"
    return fill * (width - len(bits)) + bits


def read_vcd(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: VCD file not found")
    tokens = path.read_text(errors="replace").split()
    if not tokens:
        raise MeasureError(f"{path}: empty VCD file")
    position = 0

    def take():
        nonlocal position
        if position >= len(tokens):
            raise MeasureError(f"{path}: file ends inside a command or value change")
        position += 1
        return tokens[position - 1]

    def body():
        words = []
        while True:
            word = take()
            if word == "$end":
                return words
            words.append(word)

    # read the declarations
    scale = None
    scopes = []
    declared = []
    while True:
        if position >= len(tokens):
            raise MeasureError(f"{path}: no $enddefinitions")
        word = take()
        if word == "$enddefinitions":
            body()
            break
        if word == "$timescale":
            text = "".join(body())
            match = re.fullmatch(r"(1|10|100)(s|ms|us|ns|ps|fs)", text)
            if not match:
                raise MeasureError(f"{path}: timescale {text!r} not understood")
            scale = int(match.group(1)) * UNITS[match.group(2)]
        elif word == "$scope":
            words = body()
            if len(words) != 2:
                raise MeasureError(f"{path}: $scope {' '.join(words)} not understood")
            scopes.append(words[1])
        elif word == "$upscope":
            body()
            if not scopes:
                raise MeasureError(f"{path}: $upscope outside any scope")
            scopes.pop()
        elif word == "$var":
            words = body()
            if len(words) not in (4, 5) or not words[1].isdigit() or int(words[1]) < 1:
                raise MeasureError(f"{path}: $var {' '.join(words)} not understood")
            name = re.sub(r"\[\d+:\d+\]$", "", words[3])
            if len(words) == 5 and ":" not in words[4]:
                name += words[4]
            declared.append((".".join(scopes + [name]), name, words[2], int(words[1])))
        elif word in ("$date", "$version", "$comment"):
            body()
        else:
            raise MeasureError(f"{path}: unexpected {word!r} among the declarations")
    if scale is None:
        raise MeasureError(f"{path}: no $timescale")
    if not declared:
        raise MeasureError(f"{path}: no $var declarations")

    # give every identifier one trace, shared by its aliases
    vcd = Vcd(path, scale)
    for full, leaf, code, width in declared:
        trace = vcd.traces.setdefault(code, Trace(full, width, scale))
        if trace.width != width:
            raise MeasureError(f"{path}: identifier {code} declared with widths {trace.width} and {width}")
        vcd.names.append((full, leaf, code))

    def trace_of(code, word):
        if code not in vcd.traces:
            raise MeasureError(f"{path}: value change {word!r} names undeclared identifier {code!r}")
        return vcd.traces[code]

    # read the value changes
    tick = 0
    while position < len(tokens):
        word = take()
        head = word[0].lower()
        if head == "#":
            if not word[1:].isdigit():
                raise MeasureError(f"{path}: timestamp {word!r} not understood")
            if int(word[1:]) < tick:
                raise MeasureError(f"{path}: time goes back from #{tick} to {word}")
            tick = int(word[1:])
        elif word in ("$dumpvars", "$dumpall", "$dumpon", "$dumpoff", "$end"):
            continue
        elif word == "$comment":
            body()
        elif head in LOGIC:
            trace = trace_of(word[1:], word)
            if trace.width != 1:
                raise MeasureError(f"{path}: scalar change {word!r} on {trace.width}-bit {trace.name}")
            trace.record(tick, head)
        elif head == "b":
            bits = word[1:].lower()
            code = take()
            trace = trace_of(code, f"{word} {code}")
            if not bits or not set(bits) <= LOGIC or len(bits) > trace.width:
                raise MeasureError(f"{path}: vector change {word!r} does not fit {trace.width}-bit {trace.name}")
            trace.record(tick, extend(bits, trace.width))
        elif head == "r":
            code = take()
            trace = trace_of(code, f"{word} {code}")
            try:
                float(word[1:])
            except ValueError:
                raise MeasureError(f"{path}: real change {word!r} not understood") from None
            trace.record(tick, word.lower())
        else:
            raise MeasureError(f"{path}: {word!r} is not a timestamp or value change")
    vcd.end_tick = tick
    return vcd

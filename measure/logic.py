"""Logic signals in co-simulation dumps."""

from measure import MeasureError
from measure.vcd import Trace

# Bits of the co-simulation wrapper's packed ports:
# out[22:0] = {count_data[15:0], overflow, direction, code[2:0], strobe, mux_sel}
# in[16:0] = {count_en, count_addr[3:0], therm[7:0], bias_ok, test_en, rst_n, clk}
PORT_WIDTHS = {"in": 17, "out": 23}
SIGNALS = {
    "clk": ("in", 0, 0),
    "rst_n": ("in", 1, 1),
    "test_en": ("in", 2, 2),
    "bias_ok": ("in", 3, 3),
    "therm": ("in", 11, 4),
    "count_addr": ("in", 15, 12),
    "count_en": ("in", 16, 16),
    "mux_sel": ("out", 0, 0),
    "strobe": ("out", 1, 1),
    "code": ("out", 4, 2),
    "direction": ("out", 5, 5),
    "overflow": ("out", 6, 6),
    "count_data": ("out", 22, 7),
}
DEFAULT_VECTORS = {"in": "in", "out": "out"}


def find_bit(vcd, name, index):
    found = {}
    for candidate in (f"{name}[{index}]", f"{name}{index}", f"{name}_{index}"):
        trace = vcd.find(candidate)
        if trace is not None:
            found[id(trace)] = trace
    if len(found) > 1:
        names = ", ".join(trace.name for trace in found.values())
        raise MeasureError(f"{vcd.path}: bit {index} of {name} is ambiguous ({names})")
    return next(iter(found.values()), None)


def join_bits(vcd, name, msb, lsb):
    """Trace assembled from one-bit signals, or None when no bit is there."""
    indices = list(range(msb, lsb - 1, -1))
    bits = [find_bit(vcd, name, index) for index in indices]
    if all(bit is None for bit in bits):
        return None
    missing = [str(index) for index, bit in zip(indices, bits) if bit is None]
    if missing:
        raise MeasureError(f"{vcd.path}: {name} lacks bit(s) {', '.join(missing)}")
    wide = [bit.name for bit in bits if bit.width != 1]
    if wide:
        raise MeasureError(f"{vcd.path}: {', '.join(wide)} should be one bit wide")

    # bits not yet driven read as unknown
    joined = Trace(f"{name}[{msb}:{lsb}]", len(bits), vcd.scale)
    for tick in sorted({tick for bit in bits for tick in bit.ticks}):
        joined.record(tick, "".join(bit.at(tick) or "x" for bit in bits))
    return joined


def slice_bits(vector, msb, lsb):
    part = Trace(f"{vector.name}[{msb}:{lsb}]", msb - lsb + 1, vector.scale)
    for tick, value in zip(vector.ticks, vector.values):
        if value.startswith("r"):
            part.record(tick, value)
        else:
            part.record(tick, value[vector.width - 1 - msb:vector.width - lsb])
    return part


def logic_trace(vcd, name, vectors=None):
    """Trace of a logic signal, by its own name, by its bits, or as a slice of the packed port."""
    vectors = {**DEFAULT_VECTORS, **(vectors or {})}
    port, msb, lsb = SIGNALS[name]
    width = msb - lsb + 1

    # look for the signal under its own name
    trace = vcd.find(name)
    if trace is not None:
        if trace.width != width:
            raise MeasureError(f"{vcd.path}: {trace.name} is {trace.width} bits wide, not {width}")
        return trace
    if width > 1:
        trace = join_bits(vcd, name, width - 1, 0)
        if trace is not None:
            return trace

    # fall back on the packed port
    vector = vectors[port]
    trace = vcd.find(vector)
    if trace is not None:
        if trace.width != PORT_WIDTHS[port]:
            raise MeasureError(
                f"{vcd.path}: {trace.name} is {trace.width} bits wide, not {PORT_WIDTHS[port]}"
            )
        return slice_bits(trace, msb, lsb)
    trace = join_bits(vcd, vector, msb, lsb)
    if trace is not None:
        return trace
    raise MeasureError(f"{vcd.path}: no signal {name}, neither by name nor as {vector}[{msb}:{lsb}]")


def binary(trace, value, tick):
    """Integer of a sampled value; unknown, floating or missing values raise."""
    when = f"{tick * trace.scale * 1e9:.4f} ns"
    if value is None:
        raise MeasureError(f"{trace.name} has no value yet at {when}")
    if not set(value) <= set("01"):
        raise MeasureError(f"{trace.name} reads {value} at {when}")
    return int(value, 2)

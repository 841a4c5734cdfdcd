"""Phase sources of slice benches, from the phase table of the design file."""


class PhaseError(Exception):
    pass


def windows(design: dict, name: str) -> list[tuple[float, float]]:
    """On and off times of a control line within one conversion, in cycles, wrapping past the end."""
    if name not in design["signals"]:
        raise PhaseError(f"no signal {name!r} in the design file (has {', '.join(design['signals'])})")
    cycles = design["converter"]["cycles"]
    result = []
    for window in design["signals"][name]:
        start = design["phases"][window["on"]]["from"] + window["on_delay"]
        off = design["phases"][window["off"]]
        end = off["to"] + off["fraction"]
        if end <= start:
            end += cycles
        result.append((start, end))
    return result


def levels(design: dict, name: str, start_cycle: float, stop_cycle: float) -> list[tuple[float, float, int]]:
    """The line's windows that overlap [start_cycle, stop_cycle], over as many conversions as needed."""
    cycles = design["converter"]["cycles"]
    found = []
    first = int(start_cycle // cycles) - 1
    last = int(stop_cycle // cycles) + 1
    for conversion in range(first, last + 1):
        for on, off in windows(design, name):
            on += conversion * cycles
            off += conversion * cycles
            if off > start_cycle and on < stop_cycle:
                found.append((on, off))
    return sorted(found)


def pwl(design: dict, name: str, vdd: float, start_cycle: float, stop_cycle: float,
        inverted: bool = False) -> str:
    """A PWL voltage source body; time 0 is start_cycle. Rising edges wait the nonoverlap time."""
    period = 1.0 / design["converter"]["clock"]
    edge = design["timing"]["edge"]
    gap = design["timing"]["nonoverlap"]
    high, low = (0.0, vdd) if inverted else (vdd, 0.0)
    spans = levels(design, name, start_cycle, stop_cycle)
    on_at_start = any(on <= start_cycle < off for on, off in spans)
    points = [(0.0, high if on_at_start else low)]
    for on, off in spans:
        rise = (on - start_cycle) * period + gap
        fall = (off - start_cycle) * period
        if rise > 0:
            points += [(rise, low), (rise + edge, high)]
        if fall > 0 and off < stop_cycle:
            points += [(fall, high), (fall + edge, low)]
    points.sort()
    cleaned = [points[0]]
    for time, value in points[1:]:
        if time <= cleaned[-1][0]:
            time = cleaned[-1][0] + 1e-12
        cleaned.append((time, value))
    return "PWL(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in cleaned) + ")"


def sources(design: dict, vdd: float, start_cycle: float, stop_cycle: float, lines: dict) -> str:
    """Voltage sources for the given nets: {net: (signal, inverted)}."""
    text = []
    for net, (signal, inverted) in lines.items():
        text.append(f"V{net} {net} 0 {pwl(design, signal, vdd, start_cycle, stop_cycle, inverted)}")
    return "\n".join(text)


def event_time(design: dict, name: str, start_cycle: float, which: str = "on", index: int = 0) -> float:
    """Time of a window's on or off edge, seconds after start_cycle (the last window at or after it)."""
    period = 1.0 / design["converter"]["clock"]
    spans = [span for span in levels(design, name, start_cycle, start_cycle + design["converter"]["cycles"])
             if span[0] >= start_cycle]
    if index >= len(spans):
        raise PhaseError(f"signal {name} has no window {index} after cycle {start_cycle}")
    on, off = spans[index]
    return ((on if which == "on" else off) - start_cycle) * period

"""fifo4 reference FIFO"""

import sys
from dataclasses import dataclass, field

WIDTH = 4
DEPTH = 4
HANDSHAKES = ("rin", "ain", "rout", "aout")
DATA = ("din", "dout")
CHANNELS = {
    "input": {"request": "rin", "acknowledge": "ain", "data": "din"},
    "output": {"request": "rout", "acknowledge": "aout", "data": "dout"},
}


class TraceError(Exception):
    """The trace cannot be read: missing, empty or garbled."""


class ProtocolError(Exception):
    """The first violation found in a trace, with its time and channel."""

    def __init__(self, time, channel, what):
        super().__init__(f"{time} ps, {channel} channel: {what}")
        self.time = time
        self.channel = channel
        self.what = what


@dataclass(frozen=True)
class Event:
    time: int
    signal: str
    value: str


@dataclass
class Summary:
    sent: list = field(default_factory=list)
    received: list = field(default_factory=list)
    greatest_held: int = 0

    @property
    def transfers(self):
        return len(self.received)


@dataclass
class _Channel:
    name: str
    request: str
    acknowledge: str
    data: str
    request_level: str = "0"
    acknowledge_level: str = "0"
    data_value: str = "x" * WIDTH
    pending_since: int = None
    acknowledged: int = 0


def parse_trace(lines, source="trace"):
    """Read trace records from lines of text; raise TraceError on the first bad line."""
    events = []
    last_time = None
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 3:
            raise TraceError(f"{source}:{number}: expected TIME SIGNAL VALUE, got {text!r}")
        time_text, signal, value = fields

        # Check the time
        if not time_text.isdigit():
            raise TraceError(f"{source}:{number}: time {time_text!r} is not a whole number of picoseconds")
        time = int(time_text)
        if last_time is not None and time < last_time:
            raise TraceError(f"{source}:{number}: time {time} ps goes back from {last_time} ps")
        last_time = time

        # Check the signal and its value
        if signal in HANDSHAKES:
            if value not in ("0", "1", "x"):
                raise TraceError(f"{source}:{number}: {signal} value {value!r} is not 0, 1 or x")
        elif signal in DATA:
            if len(value) != WIDTH or any(bit not in "01x" for bit in value):
                raise TraceError(f"{source}:{number}: {signal} value {value!r} is not {WIDTH} binary digits")
        else:
            raise TraceError(f"{source}:{number}: unknown signal {signal!r}")
        events.append(Event(time, signal, value))
    if not events:
        raise TraceError(f"{source}: the trace has no records")
    return events


def read_trace(path):
    """Read a trace file; raise TraceError if it is missing or garbled."""
    try:
        with open(path, encoding="ascii") as trace:
            lines = trace.readlines()
    except FileNotFoundError:
        raise TraceError(f"no trace file {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TraceError(f"cannot read trace file {path}: {error}") from None
    return parse_trace(lines, str(path))


def _describe_mismatch(number, word, sent):
    """Say what a received word that differs from the one due most likely is."""
    expected_time, expected = sent[number - 1]
    text = f"word {number} received as {word}, expected {expected} (sent at {expected_time} ps)"
    if number >= 2 and sent[number - 2][1] == word:
        return text + f": it repeats word {number - 1}"
    for later in range(number, len(sent)):
        if sent[later][1] == word:
            return text + f": it is word {later + 1}, so word {number} was dropped or the order changed"
    return text


def check(events, drained=True, depth=DEPTH):
    """Check a trace; return its Summary or raise ProtocolError at the first violation.

    drained asks that every request be acknowledged and every word sent be received by
    the end of the trace. depth is the greatest number of words the FIFO may hold: words
    acknowledged on the input and not yet acknowledged on the output.
    """
    channels = {name: _Channel(name, **wires) for name, wires in CHANNELS.items()}
    by_signal = {}
    for channel in channels.values():
        by_signal[channel.request] = (channel, "request")
        by_signal[channel.acknowledge] = (channel, "acknowledge")
        by_signal[channel.data] = (channel, "data")
    summary = Summary()
    last_time = None
    for event in events:
        if last_time is not None and event.time < last_time:
            raise TraceError(f"event at {event.time} ps comes after one at {last_time} ps")
        last_time = event.time
        channel, role = by_signal[event.signal]
        time = event.time

        # Hold data from request to acknowledge
        if role == "data":
            if channel.pending_since is not None and event.value != channel.data_value:
                raise ProtocolError(
                    time, channel.name,
                    f"{channel.data} changed from {channel.data_value} to {event.value} while the "
                    f"request of {channel.pending_since} ps was unacknowledged")
            channel.data_value = event.value
            continue

        # Refuse unknown and unchanged levels
        wire = getattr(channel, role)
        level = getattr(channel, role + "_level")
        if event.value == "x":
            raise ProtocolError(time, channel.name, f"{wire} went unknown")
        if event.value == level:
            raise ProtocolError(time, channel.name, f"{wire} recorded at {level} without a change")
        setattr(channel, role + "_level", event.value)

        # Take a request
        if role == "request":
            if channel.pending_since is not None:
                raise ProtocolError(
                    time, channel.name,
                    f"{wire} event while the request of {channel.pending_since} ps is unacknowledged")
            channel.pending_since = time
            word = channel.data_value
            if "x" in word:
                raise ProtocolError(time, channel.name, f"{channel.data} is {word} at the request")
            if channel.name == "input":
                summary.sent.append((time, word))
                continue
            number = len(summary.received) + 1
            if number > len(summary.sent):
                raise ProtocolError(
                    time, channel.name, f"word {number} received as {word} but only {len(summary.sent)} were sent")
            if summary.sent[number - 1][1] != word:
                raise ProtocolError(time, channel.name, _describe_mismatch(number, word, summary.sent))
            summary.received.append((time, word))
            continue

        # Take an acknowledge
        if channel.pending_since is None:
            raise ProtocolError(time, channel.name, f"{wire} event without a request")
        channel.pending_since = None
        channel.acknowledged += 1
        held = channels["input"].acknowledged - channels["output"].acknowledged
        if held > depth:
            raise ProtocolError(
                time, channel.name, f"{held} words held, more than the depth of {depth}")
        summary.greatest_held = max(summary.greatest_held, held)

    # Check the drained end
    if drained:
        for channel in channels.values():
            if channel.pending_since is not None:
                raise ProtocolError(
                    last_time, channel.name,
                    f"the request of {channel.pending_since} ps was never acknowledged")
        if len(summary.received) < len(summary.sent):
            number = len(summary.received) + 1
            time, word = summary.sent[number - 1]
            raise ProtocolError(
                last_time, "output", f"word {number}, {word}, sent at {time} ps, was never received")
    return summary


def main(arguments):
    if len(arguments) != 1:
        print("usage: reference.py TRACE", file=sys.stderr)
        return 2
    try:
        summary = check(read_trace(arguments[0]))
    except (TraceError, ProtocolError) as error:
        print(f"reference: {error}", file=sys.stderr)
        return 1
    words = " ".join(word for _, word in summary.sent)
    print(f"reference: {summary.transfers} transfers checked, in order and value: {words}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""fifo4 reference FIFO tests"""

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "fifo4"))
import reference  # noqa: E402
from reference import Event, ProtocolError, TraceError, check, parse_trace, read_trace  # noqa: E402

CASES = Path(__file__).parent / "cases" / "fifo4"


def grouped_trace(groups, received=None, step=1000):
    """Build a trace that sends each group of words with the receiver stalled, then drains it.

    received, if given, lists the words the output channel shows instead of the sent ones.
    """
    sent = [word for group in groups for word in group]
    received = list(sent if received is None else received)
    events = []
    time = 0
    levels = {"in": 0, "out": 0}
    for group in groups:
        for word in group:
            levels["in"] ^= 1
            events += [Event(time, "din", word), Event(time + step, "rin", str(levels["in"])),
                       Event(time + 2 * step, "ain", str(levels["in"]))]
            time += 3 * step
        for _ in group:
            if not received:
                break
            levels["out"] ^= 1
            events += [Event(time, "dout", received.pop(0)),
                       Event(time + step, "rout", str(levels["out"])),
                       Event(time + 2 * step, "aout", str(levels["out"]))]
            time += 3 * step
    return events


def serial_trace(sent, received=None):
    """Build a trace in which each word passes through the FIFO before the next is sent."""
    return grouped_trace([[word] for word in sent], received)


def filled_trace(count):
    """Build a trace that sends count words with the receiver stalled, then drains them."""
    return grouped_trace([[format(index, "04b") for index in range(count)]])


def violation(events, **options):
    with pytest.raises(ProtocolError) as caught:
        check(events, **options)
    return str(caught.value)


# Correct traces

def test_correct_trace_passes():
    words = ["0000", "1111", "0000", "0101", "1010"]
    summary = check(serial_trace(words))
    assert [word for _, word in summary.received] == words
    assert summary.transfers == 5


def test_correct_trace_file_passes():
    summary = check(read_trace(CASES / "good.trace"))
    assert [word for _, word in summary.sent] == ["0101", "1010"]
    assert summary.transfers == 2


def test_repeated_value_sent_twice_passes():
    assert check(serial_trace(["0110", "0110", "1001"])).transfers == 3


# Words

def test_dropped_word_fails():
    message = violation(grouped_trace([["0001", "0010", "0011"]], ["0001", "0011"]))
    assert "output channel" in message
    assert "word 2 received as 0011, expected 0010" in message
    assert "dropped" in message


def test_dropped_last_word_fails():
    message = violation(serial_trace(["0001", "0010"], ["0001"]))
    assert "word 2, 0010" in message and "never received" in message


def test_repeated_word_fails():
    message = violation(serial_trace(["0001", "0010", "0011"], ["0001", "0001", "0010"]))
    assert "word 2 received as 0001, expected 0010" in message
    assert "repeats word 1" in message


def test_word_out_of_order_fails():
    message = violation(grouped_trace([["0001", "0010", "0011"]], ["0001", "0011", "0010"]))
    assert "word 2 received as 0011, expected 0010" in message
    assert "it is word 3" in message


def test_word_changed_in_value_fails():
    message = violation(serial_trace(["0001", "0010"], ["0001", "0110"]))
    assert "word 2 received as 0110, expected 0010" in message


def test_word_received_before_sent_fails():
    events = [Event(0, "dout", "0001"), Event(1000, "rout", "1")]
    message = violation(events)
    assert "word 1 received as 0001 but only 0 were sent" in message


# Protocol

def test_request_while_unacknowledged_on_input_fails():
    events = [Event(0, "din", "0001"), Event(1000, "rin", "1"), Event(2000, "rin", "0")]
    message = violation(events)
    assert message.startswith("2000 ps, input channel")
    assert "rin event while the request of 1000 ps is unacknowledged" in message


def test_request_while_unacknowledged_on_output_fails():
    events = serial_trace(["0001"])
    events += [Event(7000, "rout", "0")]
    events = [event for event in events if not (event.signal == "aout")]
    message = violation(events)
    assert "output channel" in message
    assert "rout event while the request of 4000 ps is unacknowledged" in message


def test_data_change_before_acknowledge_on_input_fails():
    events = [Event(0, "din", "0001"), Event(1000, "rin", "1"), Event(1500, "din", "0011"),
              Event(2000, "ain", "1")]
    message = violation(events)
    assert message.startswith("1500 ps, input channel")
    assert "din changed from 0001 to 0011" in message


def test_data_change_before_acknowledge_on_output_fails():
    events = serial_trace(["0001"])
    events.insert(5, Event(4500, "dout", "0000"))
    message = violation(events)
    assert message.startswith("4500 ps, output channel")
    assert "dout changed from 0001 to 0000" in message


def test_data_change_at_acknowledge_time_after_it_passes():
    events = [Event(0, "din", "0001"), Event(1000, "rin", "1"), Event(2000, "ain", "1"),
              Event(2000, "din", "0011"), Event(2000, "dout", "0001"), Event(3000, "rout", "1"),
              Event(4000, "aout", "1")]
    assert check(events).transfers == 1


def test_acknowledge_without_request_fails():
    message = violation([Event(0, "din", "0001"), Event(1000, "ain", "1")])
    assert "ain event without a request" in message


def test_unknown_handshake_fails():
    message = violation([Event(0, "din", "0001"), Event(1000, "rin", "x")])
    assert "rin went unknown" in message


def test_unchanged_level_fails():
    message = violation([Event(0, "din", "0001"), Event(1000, "rin", "0")])
    assert "rin recorded at 0 without a change" in message


def test_unknown_word_at_request_fails():
    message = violation([Event(0, "din", "01x1"), Event(1000, "rin", "1")])
    assert "din is 01x1 at the request" in message


def test_unacknowledged_request_at_end_fails():
    message = violation([Event(0, "din", "0001"), Event(1000, "rin", "1")])
    assert "the request of 1000 ps was never acknowledged" in message


def test_unacknowledged_request_at_end_passes_when_not_drained():
    events = [Event(0, "din", "0001"), Event(1000, "rin", "1")]
    assert check(events, drained=False).transfers == 0


# Depth

def test_depth_filled_passes():
    summary = check(filled_trace(4))
    assert summary.greatest_held == 4
    assert summary.transfers == 4


def test_depth_just_past_limit_fails():
    message = violation(filled_trace(5))
    assert "5 words held, more than the depth of 4" in message


def test_greatest_held_either_order():
    large, small = ["0001", "0010", "0011"], ["0100"]
    assert check(grouped_trace([large, small])).greatest_held == 3
    assert check(grouped_trace([small, large])).greatest_held == 3


# Trace input

def test_missing_trace_fails():
    with pytest.raises(TraceError, match="no trace file .*absent.trace"):
        read_trace(CASES / "absent.trace")


def test_garbled_trace_file_fails():
    with pytest.raises(TraceError, match=r"garbled.trace:3: expected TIME SIGNAL VALUE"):
        read_trace(CASES / "garbled.trace")


@pytest.mark.parametrize("line, message", [
    ("10 rin 2", "rin value '2' is not 0, 1 or x"),
    ("10 din 101", "din value '101' is not 4 binary digits"),
    ("10 din 10201", "din value '10201' is not 4 binary digits"),
    ("10 req 1", "unknown signal 'req'"),
    ("1.5 rin 1", "time '1.5' is not a whole number"),
    ("-5 rin 1", "time '-5' is not a whole number"),
    ("10 rin 1 extra", "expected TIME SIGNAL VALUE"),
])
def test_garbled_line_fails(line, message):
    with pytest.raises(TraceError) as caught:
        parse_trace(["0 din 0000", line], "case")
    assert message in str(caught.value)
    assert "case:2" in str(caught.value)


def test_time_going_back_fails():
    with pytest.raises(TraceError, match="time 500 ps goes back from 1000 ps"):
        parse_trace(["1000 din 0000", "500 rin 1"], "case")


def test_empty_trace_fails():
    with pytest.raises(TraceError, match="the trace has no records"):
        parse_trace(["# only a comment", ""], "case")


def test_script_reports_and_fails():
    script = Path(reference.__file__)
    good = subprocess.run([sys.executable, script, CASES / "good.trace"],
                          capture_output=True, text=True)
    assert good.returncode == 0
    assert "2 transfers checked" in good.stdout
    bad = subprocess.run([sys.executable, script, CASES / "garbled.trace"],
                         capture_output=True, text=True)
    assert bad.returncode == 1
    assert "expected TIME SIGNAL VALUE" in bad.stderr

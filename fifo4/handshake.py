"""fifo4 handshake test"""

import os
import random
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import ReadOnly, Timer, with_timeout
from cocotb.utils import get_sim_time

sys.path.insert(0, str(Path(__file__).parent))
import annotation  # noqa: E402
import reference  # noqa: E402

SEED = 20261221
LEAD_PS = 1000
RESPONSE_PS = 200
ACKNOWLEDGE_LIMIT_NS = 200
FULL_WAIT_NS = 100
CLEAR_HOLD_NS = 30
SETTLE_NS = 10
DRAIN_POLLS = 2000
DRAIN_POLL_NS = 5
PATH_TOLERANCE_PS = 5
RANDOM_WORDS = 48

# Handshake nets of the stages, by their names in the routed netlist
STAGE_NETS = (
    ["capture_1", "capture_2", "capture_3", "capture_4"]
    + ["ain", "capture_done_2", "capture_done_3", "capture_done_4"]
    + ["pass_done_1", "pass_done_2", "pass_done_3", "pass_done_4"]
    + ["request_2", "request_3", "request_4", "rout"]
)


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set; run the test through fifo4/run_handshake.py")
    return value


def now_ps():
    return int(get_sim_time("ps"))


def net_handle(top, name):
    """Find a net of the routed fifo4 by name: a port, a scalar wire or one bit of a bus."""
    design = top.fifo4
    if "[" in name:
        bus, index = name[:-1].split("[")
        return getattr(design, bus)[int(index)]
    return getattr(design, name)


class Trace:
    """Record every change of the six channel signals, in time order."""

    def __init__(self, top):
        self.top = top
        self.records = []

    def start(self):
        for name in ("din", "dout"):
            self.records.append((now_ps(), name, str(getattr(self.top, name).value).lower()))
        for name in ("rin", "ain", "rout", "aout", "din", "dout"):
            cocotb.start_soon(self.follow(name))

    async def follow(self, name):
        signal = getattr(self.top, name)
        while True:
            await signal.value_change
            self.records.append((now_ps(), name, str(signal.value).lower()))

    def write(self, path):
        with open(path, "w", encoding="ascii") as trace:
            trace.write("# fifo4 trace, written by fifo4/handshake.py\n")
            for time, name, value in self.records:
                trace.write(f"{time} {name} {value}\n")


class Sender:
    """Send words on the input channel: din, a bundling lead, rin, then wait for ain."""

    def __init__(self, top):
        self.top = top
        self.level = 0
        self.words = []
        self.first_delay_ps = None

    async def send(self, word, gap_ps=0):
        self.top.din.value = int(word, 2)
        await Timer(LEAD_PS, "ps")
        self.level ^= 1
        self.top.rin.value = self.level
        start = now_ps()
        self.words.append(word)
        await with_timeout(self.top.ain.value_change, ACKNOWLEDGE_LIMIT_NS, "ns")
        if self.first_delay_ps is None and self.level == 1:
            self.first_delay_ps = now_ps() - start
        if str(self.top.ain.value) != str(self.level):
            raise AssertionError(f"ain went to {self.top.ain.value} after rin went to {self.level}")
        if gap_ps:
            await Timer(gap_ps, "ps")


class Receiver:
    """Take words on the output channel: read dout on each rout toggle, then toggle aout."""

    def __init__(self, top):
        self.top = top
        self.level = 0
        self.words = []
        self.acknowledged = 0
        self.held = False
        self.stalls = {}
        self.rng = None

    def start(self):
        cocotb.start_soon(self.run())

    async def run(self):
        while True:
            await self.top.rout.value_change
            await ReadOnly()
            self.words.append(str(self.top.dout.value))
            number = len(self.words)
            await Timer(RESPONSE_PS, "ps")

            # Stall as told
            while self.held:
                await Timer(DRAIN_POLL_NS, "ns")
            stall_ps = self.stalls.get(number, 0)
            if self.rng is not None:
                stall_ps += self.rng.randrange(0, 8000, 250)
            if stall_ps:
                await Timer(stall_ps, "ps")
            self.level ^= 1
            self.top.aout.value = self.level
            self.acknowledged += 1

    async def wait_for(self, count, what):
        for _ in range(DRAIN_POLLS):
            if self.acknowledged >= count:
                await Timer(DRAIN_POLL_NS, "ns")
                return
            await Timer(DRAIN_POLL_NS, "ns")
        raise AssertionError(
            f"{what}: {self.acknowledged} of {count} words received and acknowledged after {DRAIN_POLLS} polls")


def check_trace(trace, run, corner, log, final=False):
    """Write the trace and have the reference FIFO check it, drained."""
    path = run / "trace.txt"
    trace.write(path)
    summary = reference.check(reference.read_trace(path))
    if final:
        log.info("%s: reference checked %d transfers from %s", corner, summary.transfers, path)
    return summary


@cocotb.test()
async def handshake(top):
    corner = setting("FIFO4_CORNER")
    run = Path(setting("FIFO4_RUN"))
    log = top._log
    log.info("%s: SDF %s", corner, setting("FIFO4_SDF"))

    # Read the routed netlist and the SDF
    netlist = annotation.read_netlist(setting("FIFO4_NETLIST"))
    sdf = annotation.read_sdf(setting("FIFO4_SDF"))
    shared = annotation.check_instances(netlist, sdf)
    path, path_ns = annotation.rise_path(netlist, sdf, "rin", "ain")
    log.info("%s: SDF has entries for %d of %d instances, %d IOPATH and %d INTERCONNECT entries",
             corner, len(shared), len(netlist.instances), len(sdf.iopaths),
             len(sdf.interconnects))
    missing = [name for name in STAGE_NETS if name not in netlist.nets]
    if missing:
        raise AssertionError(f"the routed netlist has no net {', '.join(missing)}")

    # Start unknown under clear
    top.clr.value = 1
    top.rin.value = 0
    top.aout.value = 0
    top.din.value = 0
    await Timer(1, "ps")
    await ReadOnly()
    known = [name for name in STAGE_NETS if net_handle(top, name).value.is_resolvable]
    if known:
        raise AssertionError(f"stage nets known before clr took effect: {', '.join(known)}")
    log.info("%s: at 1 ps all %d stage nets are X: %s", corner, len(STAGE_NETS), " ".join(STAGE_NETS))

    # Hold clear until it has settled
    await Timer(CLEAR_HOLD_NS, "ns")
    await ReadOnly()
    stage_levels = {name: str(net_handle(top, name).value) for name in STAGE_NETS}
    high = {name: level for name, level in stage_levels.items() if level != "0"}
    if high:
        raise AssertionError(f"stage nets not 0 after {CLEAR_HOLD_NS} ns of clr: {high}")
    unknown = sorted(name for name in netlist.nets
                     if not net_handle(top, name).value.is_resolvable)
    if unknown:
        raise AssertionError(f"nets still unknown after {CLEAR_HOLD_NS} ns of clr: {', '.join(unknown)}")
    log.info("%s: after %d ns of clr every stage net is 0 and all %d nets are known",
             corner, CLEAR_HOLD_NS, len(netlist.nets))

    # Release clear
    await Timer(1, "ns")
    top.clr.value = 0
    await Timer(SETTLE_NS, "ns")
    await ReadOnly()
    high = {name: str(net_handle(top, name).value) for name in STAGE_NETS
            if str(net_handle(top, name).value) != "0"}
    if high:
        raise AssertionError(f"stage nets left 0 after clr fell: {high}")
    log.info("%s: %d ns after clr fell every stage net is still 0", corner, SETTLE_NS)
    await Timer(1, "ns")

    # Start the environment
    trace = Trace(top)
    trace.start()
    sender = Sender(top)
    receiver = Receiver(top)
    receiver.start()

    # Fill to four words with the receiver stalled
    receiver.held = True
    fill = ["0001", "0010", "0100", "1000"]
    for word in fill:
        await sender.send(word)
    log.info("%s: fill: %d words acknowledged with the receiver stalled", corner, len(fill))
    fifth = cocotb.start_soon(sender.send("1001"))
    await Timer(FULL_WAIT_NS, "ns")
    if fifth.done():
        raise AssertionError("a fifth word was acknowledged while four were held")
    if len(receiver.words) != 1:
        raise AssertionError(f"{len(receiver.words)} rout events while stalled, expected 1")
    log.info("%s: fill: fifth word unacknowledged after %d ns, one word at the output",
             corner, FULL_WAIT_NS)

    # Drain
    receiver.held = False
    await fifth
    await receiver.wait_for(len(sender.words), "drain")
    summary = check_trace(trace, run, corner, log)
    log.info("%s: drain: %d words received, greatest held %d", corner, summary.transfers,
             summary.greatest_held)
    if summary.greatest_held != reference.DEPTH:
        raise AssertionError(f"the FIFO held at most {summary.greatest_held} words, not {reference.DEPTH}")

    # Prove the annotation
    measured_ps = sender.first_delay_ps
    expected_ps = round(path_ns * 1000)
    log.info("%s: rin to ain rise: measured %d ps, SDF path %d ps (%s)", corner, measured_ps,
             expected_ps, ", ".join(f"{label} {delay:.4f}" for label, delay in path))
    if abs(measured_ps - expected_ps) > PATH_TOLERANCE_PS:
        raise AssertionError(
            f"rin to ain took {measured_ps} ps, the SDF gives {expected_ps} ps: the annotation did not take")
    (run / "rin_to_ain_ps").write_text(f"{measured_ps}\n")

    # Toggle every bit both ways
    toggles = ["0000", "1111", "0000", "1111", "0101", "1010", "0101", "1010", "0000"]
    for word in toggles:
        await sender.send(word)
    await receiver.wait_for(len(sender.words), "toggles")
    summary = check_trace(trace, run, corner, log)
    log.info("%s: toggles: %d words received", corner, summary.transfers)

    # Stall the receiver mid-stream
    receiver.stalls = {len(receiver.words) + 6: 60000}
    stream = [format(value, "04b") for value in (3, 12, 6, 9, 7, 14, 13, 11, 2, 4, 8, 1, 15, 0, 10, 5)]
    for word in stream:
        await sender.send(word)
    await receiver.wait_for(len(sender.words), "stall")
    summary = check_trace(trace, run, corner, log)
    log.info("%s: stall: %d words received, greatest held %d", corner, summary.transfers,
             summary.greatest_held)

    # Send random words from a fixed seed
    rng = random.Random(SEED)
    receiver.stalls = {}
    receiver.rng = random.Random(SEED + 1)
    for _ in range(RANDOM_WORDS):
        await sender.send(format(rng.randrange(16), "04b"), rng.randrange(0, 4000, 250))
    await receiver.wait_for(len(sender.words), "random")

    # Check every word with the reference
    summary = check_trace(trace, run, corner, log, final=True)
    sent = [word for _, word in summary.sent]
    received = [word for _, word in summary.received]
    if sent != sender.words or received != receiver.words:
        raise AssertionError("the trace's words differ from the sender's or the receiver's")
    log.info("%s: sent %d words: %s", corner, len(sent), " ".join(sent))
    log.info("%s: received %d words: %s", corner, len(received), " ".join(received))
    log.info("%s: %d transfers checked in order and value, greatest held %d, seed %d",
             corner, summary.transfers, summary.greatest_held, SEED)
    (run / "transfers").write_text(f"{summary.transfers}\n")

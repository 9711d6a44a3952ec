"""fifo4 annotation proof"""

import re
from dataclasses import dataclass, field


class AnnotationError(Exception):
    """A netlist or SDF that cannot be read, or a path that cannot be traced."""


@dataclass
class Netlist:
    module: str
    ports: dict = field(default_factory=dict)
    wires: set = field(default_factory=set)
    instances: dict = field(default_factory=dict)

    @property
    def nets(self):
        return self.wires | set(self.ports)


@dataclass
class Sdf:
    cells: dict = field(default_factory=dict)
    iopaths: dict = field(default_factory=dict)
    interconnects: dict = field(default_factory=dict)


def _expand(name, bounds):
    """List the bits of a declaration: a scalar name, or name[i] over its range."""
    if not bounds:
        return [name]
    high, low = (int(bound) for bound in bounds)
    step = 1 if high >= low else -1
    return [f"{name}[{index}]" for index in range(low, high + step, step)]


def read_netlist(path):
    """Read a flat structural Verilog netlist of one module; raise AnnotationError if unparsed."""
    try:
        with open(path, encoding="ascii") as source:
            text = source.read()
    except FileNotFoundError:
        raise AnnotationError(f"no netlist {path}") from None
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    netlist = None
    statements = text.split(";")
    for statement in statements:
        body = " ".join(statement.split())
        if not body:
            continue
        if body == "endmodule":
            break
        header = re.fullmatch(r"module (\w+) \(([\w\s,]*)\)", body)
        declaration = re.fullmatch(r"(input|output|wire) (?:\[(\d+):(\d+)\] )?(\w+)", body)
        instance = re.fullmatch(r"(\w+) (\w+) \((.*)\)", body)
        if header:
            netlist = Netlist(header.group(1))
        elif netlist is None:
            raise AnnotationError(f"{path}: statement before the module header: {body!r}")
        elif declaration:
            kind, high, low, name = declaration.groups()
            bits = _expand(name, (high, low) if high is not None else None)
            if kind == "wire":
                netlist.wires.update(bits)
            else:
                netlist.ports.update((bit, kind) for bit in bits)
        elif instance:
            cell, name, connections = instance.groups()
            pins = dict(re.findall(r"\.(\w+)\(\s*([\w\[\]]*)\s*\)", connections))
            if name in netlist.instances:
                raise AnnotationError(f"{path}: instance {name} is declared twice")
            if not pins:
                raise AnnotationError(f"{path}: instance {name} has no pin connections")
            netlist.instances[name] = (cell, pins)
        else:
            raise AnnotationError(f"{path}: unparsed statement {body!r}")
    if netlist is None:
        raise AnnotationError(f"{path}: no module")
    return netlist


# Take the maximum of a triple
# The simulation is compiled to take the maximum of each SDF triple, so the sums take it too.
def _maximum(triple, where):
    values = [value for value in triple.split(":") if value]
    if not values:
        raise AnnotationError(f"{where}: empty delay triple ({triple})")
    return max(float(value) for value in values)


def _delays(text, where):
    """Read the rise and fall maxima of one or two SDF triples; one triple serves both."""
    triples = re.findall(r"\(([-0-9.:]*)\)", text)
    if len(triples) not in (1, 2):
        raise AnnotationError(f"{where}: expected one or two delay triples, got {text!r}")
    values = [_maximum(triple, where) for triple in triples]
    return (values[0], values[-1])


def read_sdf(path):
    """Read the CELL, IOPATH and INTERCONNECT entries of an SDF from fifo4/sdf.tcl."""
    try:
        with open(path, encoding="ascii") as source:
            lines = source.readlines()
    except FileNotFoundError:
        raise AnnotationError(f"no SDF {path}") from None
    sdf = Sdf()
    celltype = None
    instance = None
    for number, line in enumerate(lines, start=1):
        where = f"{path}:{number}"
        text = line.strip()
        if match := re.fullmatch(r'\(CELLTYPE "(\w+)"\)', text):
            celltype = match.group(1)
            instance = None
        elif match := re.fullmatch(r"\(INSTANCE\s*([\w\[\]]*)\)", text):
            if celltype is None:
                raise AnnotationError(f"{where}: INSTANCE without CELLTYPE")
            instance = match.group(1)
            if instance:
                if instance in sdf.cells:
                    raise AnnotationError(f"{where}: instance {instance} has two CELL entries")
                sdf.cells[instance] = celltype
        elif match := re.fullmatch(r"\(IOPATH (\S+) (\S+) (.*)\)", text):
            if not instance:
                raise AnnotationError(f"{where}: IOPATH outside an instance's CELL entry")
            key = (instance, match.group(1), match.group(2))
            if key in sdf.iopaths:
                raise AnnotationError(
                    f"{where}: IOPATH {key[1]} {key[2]} of {instance} is given twice, and Icarus keeps only the last")
            sdf.iopaths[key] = _delays(match.group(3), where)
        elif match := re.fullmatch(r"\(INTERCONNECT (\S+) (\S+) (.*)\)", text):
            key = (match.group(1), match.group(2))
            if key in sdf.interconnects:
                raise AnnotationError(f"{where}: INTERCONNECT {key[0]} {key[1]} is given twice")
            sdf.interconnects[key] = _delays(match.group(3), where)
    if not sdf.cells:
        raise AnnotationError(f"{path}: no CELL entry with an instance")
    return sdf


def check_instances(netlist, sdf):
    """Return the instances the SDF and the netlist share; raise if either has one the other lacks."""
    extra = sorted(set(sdf.cells) - set(netlist.instances))
    if extra:
        raise AnnotationError(f"the SDF has instances that the netlist lacks: {', '.join(extra)}")
    missing = sorted(set(netlist.instances) - set(sdf.cells))
    if missing:
        raise AnnotationError(f"the SDF has no entry for instances: {', '.join(missing)}")
    for name, celltype in sdf.cells.items():
        if netlist.instances[name][0] != celltype:
            raise AnnotationError(
                f"the SDF gives {name} as {celltype}, the netlist as {netlist.instances[name][0]}")
    return sorted(sdf.cells)


def rise_path(netlist, sdf, source, target, limit=32):
    """Trace the one path of IOPATH arcs from input port source to output port target.

    Returns the path as a list of (entry, delay in ns) and the total, with every arc taken
    at its rise delay, so it holds for a path of positive-unate arcs only.
    """
    if netlist.ports.get(source) != "input":
        raise AnnotationError(f"{source} is not an input port of {netlist.module}")
    if netlist.ports.get(target) != "output":
        raise AnnotationError(f"{target} is not an output port of {netlist.module}")
    loads = {}
    drivers = {}
    for name, (_, pins) in netlist.instances.items():
        for pin, net in pins.items():
            if any(key[0] == name and key[2] == pin for key in sdf.iopaths):
                drivers[net] = f"{name}.{pin}"
            else:
                loads.setdefault(net, []).append((name, pin))
    found = []

    # Walk forward from each net
    # A net already on the path is not entered again, since the handshake closes loops.
    def walk(net, driver, visited, steps):
        if len(steps) > limit:
            raise AnnotationError(f"the path from {source} passes {limit} arcs without reaching {target}")
        if net == target:
            key = (driver, target)
            if key not in sdf.interconnects:
                raise AnnotationError(f"the SDF has no INTERCONNECT {driver} {target}")
            found.append(steps + [(f"INTERCONNECT {driver} {target}", sdf.interconnects[key][0])])
            return
        for name, pin in loads.get(net, []):
            arcs = [key for key in sdf.iopaths if key[0] == name and key[1] == pin]
            for _, _, output in arcs:
                key = (driver, f"{name}.{pin}")
                if key not in sdf.interconnects:
                    raise AnnotationError(f"the SDF has no INTERCONNECT {key[0]} {key[1]}")
                next_net = netlist.instances[name][1].get(output)
                if next_net is None or next_net in visited:
                    continue
                walk(next_net, f"{name}.{output}", visited | {next_net}, steps + [
                    (f"INTERCONNECT {key[0]} {key[1]}", sdf.interconnects[key][0]),
                    (f"IOPATH {name} {pin} {output}", sdf.iopaths[(name, pin, output)][0])])

    walk(source, source, {source}, [])
    if len(found) != 1:
        raise AnnotationError(f"found {len(found)} paths from {source} to {target}, not one")

    path = found[0]
    return path, sum(delay for _, delay in path)

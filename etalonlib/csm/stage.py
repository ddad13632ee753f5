from dataclasses import dataclass

from etalonlib.kit import KitError
from etalonlib.netlist import join_continuations

SUPPLY_NODES = ("VDD", "VSS")


@dataclass(frozen=True)
class Device:
    name: str
    kind: str                     # "n" or "p"
    drain: str
    gate: str
    source: str


@dataclass(frozen=True)
class Axes:
    related_pin: str
    pin: str
    node: str | None              # stack node of the third axis, None for a 2-D table
    reason: str
    stack: tuple = ()             # internal nodes between the stack node and the output, lumped on the node


def read_devices(subckt_text):
    """MOS devices of one cut subcircuit: drain, gate and source by position."""
    devices = []
    for line in join_continuations(subckt_text):
        words = line.split()
        if not words or not words[0][0] in "xXmM" or len(words) < 6:
            continue
        model = words[5].lower()
        if "nmos" in model:
            kind = "n"
        elif "pmos" in model:
            kind = "p"
        else:
            raise KitError(f"device {words[0]}: model {words[5]} is neither nmos nor pmos")
        devices.append(Device(words[0], kind, words[1], words[2], words[3]))
    if not devices:
        raise KitError("no MOS device in the subcircuit")
    return devices


def is_on(device, side, related_pin):
    """Whether a device conducts after the edge: its gate is the switching pin (which turns it on
    in its own network) or a side input at the level that opens it."""
    if device.gate == related_pin:
        return True
    if device.gate not in side:
        raise KitError(f"device {device.name}: gate {device.gate} is neither the switching pin nor "
                       "a side input, so the cell is not a single stage")
    level = side[device.gate]
    return level == 1 if device.kind == "n" else level == 0


def channel_path(start, target, devices, blocked):
    """Nodes of a channel path of the given devices from start to target that passes no supply
    and no blocked node, or None."""
    before, todo = {start: None}, [start]
    while todo:
        node = todo.pop(0)
        if node == target:
            path = [node]
            while before[path[-1]] is not None:
                path.append(before[path[-1]])
            return list(reversed(path))
        if node in SUPPLY_NODES or node in blocked:
            continue
        for device in devices:
            for here, there in ((device.drain, device.source), (device.source, device.drain)):
                if here == node and there not in before:
                    before[there] = node
                    todo.append(there)
    return None


def stage_axes(devices, related_pin, pin, side, input_edge):
    """Axes of a single-stage table. The network that conducts after the edge is the nMOS one for
    a rising input and the pMOS one for a falling input. Where no switching device of that network
    touches the output, its terminal on the output's side (its drain in the stack) is a third
    axis, and the stack between it and the output is lumped on it."""
    if input_edge not in ("rise", "fall"):
        raise KitError(f"input edge {input_edge!r} is neither rise nor fall")
    kind = "n" if input_edge == "rise" else "p"
    network = [device for device in devices if device.kind == kind]
    switching = [device for device in network if device.gate == related_pin]
    if not switching:
        raise KitError(f"no {kind}MOS device has its gate on {related_pin}")
    conducting = [device for device in network if is_on(device, side, related_pin)]

    if any(pin in (device.drain, device.source) for device in switching):
        return Axes(related_pin, pin, None, f"{switching[0].name} touches {pin}")

    paths = {}
    for device in switching:
        others = [other for other in conducting if other is not device]
        for terminal, far in ((device.drain, device.source), (device.source, device.drain)):
            if terminal not in SUPPLY_NODES:
                path = channel_path(terminal, pin, others, blocked={far})
                if path is not None:
                    paths[terminal] = path
    if len(paths) != 1:
        raise KitError(f"{related_pin} {input_edge}: the switching devices reach {pin} through "
                       f"{len(paths)} stack nodes ({', '.join(sorted(paths)) or 'none'}), not one")
    node, path = paths.popitem()
    stack = tuple(path[1:-1])
    return Axes(related_pin, pin, node, f"{switching[0].name} reaches {pin} through {' '.join(path[:-1])}", stack)

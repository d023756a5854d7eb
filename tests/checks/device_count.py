import argparse
import collections
import sys

SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")

DESCRIPTION = """Count the transistors of one cell in a CDL or SPICE netlist, and those of them
that are clocked. A transistor is an X or M device whose model name contains nfet or pfet.
A clocked device is a transistor whose gate is on the clock port (--clock) or on a net the
cell derives from the clock port alone through inverters: a net that is the common drain of
exactly one pfet and one nfet, both gated by the same clock net, with the pfet's source on
VPWR and the nfet's on VGND. Clock nets are found by connectivity, never by their names.
Fails when the netlist cannot be read, when a gate is on a net that no port and no
transistor channel drives, or when --devices or --clocked differ from the counts."""

Device = collections.namedtuple("Device", "line name nodes model")
Transistor = collections.namedtuple("Transistor", "name kind drain gate source")


class NetlistError(Exception):
    pass


# NETLIST
def statements(text):
    """(line number, words) of each statement, with '+' lines joined and comments dropped."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            joined[-1][1].extend(line[1:].split())
        else:
            joined.append((number, line.split()))
    return joined


def read_cell(text, cell):
    """Ports and body statements of .subckt cell."""
    body = None
    for number, words in statements(text):
        keyword = words[0].lower()
        if body is None:
            if keyword == ".subckt" and words[1:2] == [cell]:
                ports, body = words[2:], []
            continue
        if keyword == ".ends":
            if words[1:] not in ([], [cell]):
                raise NetlistError(f"line {number}: text after .ends of {cell}: {' '.join(words[1:])}")
            return ports, body
        body.append((number, words))
    if body is None:
        raise NetlistError(f"no .subckt {cell}")
    raise NetlistError(f"no .ends for {cell}")


def read_device(number, words):
    name, letter = words[0], words[0][0].upper()
    if letter not in "XM":
        raise NetlistError(f"line {number}: unknown element {name}")

    # CDL writes a lone slash between an instance's nets and its cell name
    fields, parameters = [], []
    for word in words[1:]:
        if word == "/" and letter == "X":
            continue
        key, equals, value = word.partition("=")
        if (equals and (not key or not value)) or (parameters and not equals):
            raise NetlistError(f"line {number}: {name} parameter {word!r} is not key=value")
        (parameters if equals else fields).append(word)

    if len(fields) < 2:
        raise NetlistError(f"line {number}: {name} has too few fields")
    *nodes, model = fields
    if (is_transistor(model) or letter == "M") and len(nodes) != 4:
        raise NetlistError(f"line {number}: {name} has {len(nodes)} terminals, not d g s b")
    return Device(number, name, nodes, model)


def is_transistor(model):
    return "nfet" in model.lower() or "pfet" in model.lower()


# CONNECTIVITY
def clock_nets(transistors, clock):
    channels = collections.defaultdict(list)
    for device in transistors:
        channels[device.drain].append((device, device.source))
        channels[device.source].append((device, device.drain))

    found = [clock]
    grown = True
    while grown:
        grown = False
        for net, attached in channels.items():
            if net in found or net in SUPPLIES or len(attached) != 2:
                continue
            (low, low_source), (high, high_source) = sorted(attached, key=lambda pair: pair[0].kind)
            if ((low.kind, high.kind, low_source, high_source) == ("nfet", "pfet", "VGND", "VPWR")
                    and low.gate == high.gate and low.gate in found):
                found.append(net)
                grown = True
    return found


def count(text, cell, clock):
    """Transistors, clocked transistors and clock nets of the cell."""
    ports, body = read_cell(text, cell)
    if clock not in ports:
        raise NetlistError(f"clock {clock} is not a port of {cell} ({' '.join(ports)})")
    devices = [read_device(number, words) for number, words in body]

    # A cut line leaves a net where the model should be, and reads as an instance of that net.
    nets = set(ports).union(*(device.nodes for device in devices))
    for device in devices:
        if device.model in nets:
            raise NetlistError(f"line {device.line}: {device.name} ends in net {device.model}, not a model")

    transistors = [Transistor(device.name, "pfet" if "pfet" in device.model.lower() else "nfet",
                              device.nodes[0], device.nodes[1], device.nodes[2])
                   for device in devices if is_transistor(device.model)]
    driven = set(ports).union(*((device.drain, device.source) for device in transistors))
    undriven = [f"{device.name} on {device.gate}" for device in transistors if device.gate not in driven]
    if undriven:
        raise NetlistError(f"gate on a net that nothing drives: {', '.join(undriven)}")

    clocks = clock_nets(transistors, clock)
    clocked = [device.name for device in transistors if device.gate in clocks]
    return len(transistors), clocked, clocks


def main(argv=None):
    parser = argparse.ArgumentParser(prog="device_count", description=DESCRIPTION)
    parser.add_argument("cdl", help="CDL or SPICE netlist")
    parser.add_argument("--cell", required=True, help="name of the .subckt")
    parser.add_argument("--clock", default="CLK", help="clock port (default CLK)")
    parser.add_argument("--devices", type=int, help="expected number of transistors")
    parser.add_argument("--clocked", type=int, help="expected number of clocked transistors")
    args = parser.parse_args(argv)

    try:
        with open(args.cdl, encoding="utf-8") as stream:
            text = stream.read()
    except OSError as error:
        sys.exit(f"device_count: cannot read {args.cdl}: {error.strerror}")
    try:
        devices, clocked, clocks = count(text, args.cell, args.clock)
    except NetlistError as error:
        sys.exit(f"device_count: {args.cdl}: {error}")

    print(f"devices = {devices}")
    print(f"clocked = {len(clocked)}")
    print(f"clocked_devices = {' '.join(clocked)}")
    print(f"clock_nets = {' '.join(clocks)}")

    wrong = [f"{label} = {found}, expected {expected}"
             for label, found, expected in (("devices", devices, args.devices), ("clocked", len(clocked), args.clocked))
             if expected is not None and found != expected]
    if wrong:
        sys.exit(f"device_count: {args.cell}: {'; '.join(wrong)}")


if __name__ == "__main__":
    main()

"""Wire load and supply meters of the lane netlist"""

import re

from rxlane.spice import subckt_bodies

# Lane nets and the block whose output or input node each one is
NET_OWNERS = {
    "tia_out": "tia", "replica_in": "tia", "replica_out": "tia",
    "s2d_p": "s2d", "s2d_n": "s2d",
    "ctle_p": "ctle", "ctle_n": "ctle",
    "la_p": "la", "la_n": "la",
    "lpf": "dcoc",
    "slice_a_p": "slicer", "slice_a_n": "slicer", "slice_b_p": "slicer", "slice_b_n": "slicer",
    "clk8": "clkbuf", "clk8b": "clkbuf", "clk4a": "clkbuf", "clk2a": "clkbuf", "clk4b": "clkbuf",
    "clk2b": "clkbuf", "sar_clk": "clkbuf",
    "nbias": "bias", "pbias": "bias",
    "sar_level": "sar_dac",
}
WIRE_BLOCKS = ["tia", "fetrim", "s2d", "ctle", "la", "dcoc", "slicer", "demux", "clkbuf", "bias", "sar_dac",
               "sarcmp"]

WIRE_LINE = re.compile(r"^(\s*Cw_\S+\s+(\S+)\s+\S+\s+)\{cwire\}(.*)$", re.IGNORECASE)
SUPPLY = re.compile(r"\b(vdd_[a-z0-9]+)\b", re.IGNORECASE)


def parse_blocks(text):
    """Return the blocks named in a comma list, or all of them for 'all'."""
    if not text:
        return []
    if text.strip() == "all":
        return list(WIRE_BLOCKS)
    blocks = [block.strip().lower() for block in text.split(",") if block.strip()]
    unknown = [block for block in blocks if block not in WIRE_BLOCKS]
    if unknown:
        raise ValueError(f"unknown wire-load blocks: {', '.join(unknown)}")
    return blocks


def double_subckt_wire(netlist, blocks):
    """Return the cell netlist with {cwire} doubled inside the listed subcircuits and every one they place."""
    wanted = {block.lower() for block in blocks}
    bodies, _ = subckt_bodies(netlist)
    missing = wanted - set(bodies)
    if missing:
        raise ValueError(f"the netlist lacks {', '.join(sorted(missing))}")
    placed = {name: placed_subckts(body) for name, body in bodies.items()}

    # Follow the instances down from the listed blocks
    doubled = set()
    pending = sorted(wanted)
    while pending:
        name = pending.pop()
        if name in doubled:
            continue
        if name not in bodies:
            raise ValueError(f"the netlist lacks {name}, which a doubled block places")
        doubled.add(name)
        pending.extend(placed[name])

    # A subcircuit shared with a block at 1x cannot carry both loads
    for name in sorted(set(bodies) - doubled):
        shared = sorted(placed[name] & doubled)
        if shared:
            raise ValueError(f"{', '.join(shared)} is placed by {name} as well, whose wire load is not doubled")

    lines = []
    inside = None
    for line in netlist.splitlines():
        start = re.match(r"^\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
        if start:
            inside = start.group(1).lower()
        elif re.match(r"^\s*\.ends\b", line, re.IGNORECASE):
            inside = None
        if inside in doubled:
            line = line.replace("{cwire}", "{2*cwire}")
        lines.append(line)
    return "\n".join(lines) + "\n"


def double_lane_wire(lane, blocks):
    """Return the lane subcircuit with the wire lines of the listed blocks' nets doubled."""
    wanted = {block.lower() for block in blocks}
    lines = []
    for line in lane.splitlines():
        match = WIRE_LINE.match(line)
        if match:
            net = match.group(2).lower()
            if net not in NET_OWNERS:
                raise ValueError(f"lane wire net {net} has no owning block")
            if NET_OWNERS[net] in wanted:
                line = f"{match.group(1)}{{2*cwire}}{match.group(3)}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def statements(text):
    """Split a netlist into statements, each a list of its physical lines."""
    result = []
    for line in text.splitlines():
        if line.startswith("+") and result:
            result[-1].append(line)
        else:
            result.append([line])
    return result


TOKEN = re.compile(r"[^\s{]*\{[^}]*\}\S*|\S+")


def placed_subckt(statement):
    """Return where an X statement names its subcircuit: (line, start, end, name).

    The name is the last field before the parameters (name=value, name = value or params:).
    """
    fields = []
    for number, line in enumerate(statement):
        code = line.split("$")[0]
        skip = 1 if number and code.startswith("+") else 0
        fields += [(number, found.start() + skip, found.end() + skip, found.group(0))
                   for found in TOKEN.finditer(code[skip:])]
    if not fields or not fields[0][3].lower().startswith("x"):
        raise ValueError(f"not an instance: {statement[0].strip()}")
    end = len(fields)
    for index, field in enumerate(fields):
        text = field[3]
        if text.lower() == "params:" or "=" in text:
            end = index - 1 if text.startswith("=") else index
            break
    if end < 2:
        raise ValueError(f"instance {fields[0][3]} names no subcircuit")
    return fields[end - 1]


def placed_subckts(body):
    """Return the lower-case names of the subcircuits that a netlist text places."""
    return {placed_subckt(statement)[3].lower() for statement in statements(body)
            if statement[0].lstrip()[:1].lower() == "x"}


def meter_supplies(lane):
    """Return the lane with a 0 V meter in every instance's supply, and the meter names.

    Each instance X<name> on vdd_<group> gets its own node vdd_<group>_<name> behind
    Vmeter_<name>, so the current through the meter is that instance's supply current.
    """
    meters = {}
    output = []
    for statement in statements(lane):
        head = statement[0].lstrip()
        if not head[:1].lower() == "x":
            output.extend(statement)
            continue
        name = head.split()[0][1:].lower()
        body = [line.split("$")[0] for line in statement]
        comments = [line[len(code):] for line, code in zip(statement, body)]
        supplies = {match.lower() for code in body for match in SUPPLY.findall(code)}
        if len(supplies) != 1:
            raise ValueError(f"instance X{name} has {len(supplies)} supply nets, expected one")
        supply = supplies.pop()
        node = f"{supply}_{name}"
        body = [SUPPLY.sub(node, code) for code in body]
        output.extend(code + comment for code, comment in zip(body, comments))
        output.append(f"Vmeter_{name} {supply} {node} 0")
        meters[name] = supply
    if not meters:
        raise ValueError("the lane has no instances to meter")
    return "\n".join(output) + "\n", meters

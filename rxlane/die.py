"""A die: one threshold draw for every transistor of every block instance of the lane

ngspice draws agauss values in the order in which it expands a deck, so one seed gives
other draws in a block deck than in the lane. Here each block instance of the lane gets
its own copy of its subcircuit, named <block>_die_<instance>, whose transistors carry
fixed threshold shifts drawn from the seed and the instance's name. A block deck that
places the copy of lane instance Xslice_a therefore holds the same transistors as the
lane of that die. Each subcircuit that a copy places is copied too, once for each
instance path (xdemux_a/xeven_master), with draws from the seed and that path.
"""

import re
import zlib

import numpy as np

from rxlane.spice import subckt_bodies, subckt_names
from rxlane.wiring import placed_subckt, statements

SIGMA_V = 0.015
DEVICE = re.compile(r"^\s*(n\S*)\s", re.IGNORECASE)
INSTANCE = re.compile(r"^\s*x\S*\s", re.IGNORECASE)
SHIFT = re.compile(r"\s+delvtrand\s*=\s*(\{[^}]*\}|\S+)", re.IGNORECASE)


class DieError(ValueError):
    """A lane or netlist that a die cannot be drawn for."""


def lane_instances(lane_text):
    """Return {instance: block} for every X line of the lane subcircuit, names in lower case."""
    instances = {}
    for statement in statements(lane_text):
        if not INSTANCE.match(statement[0]):
            continue
        try:
            instances[statement[0].split()[0].lower()] = placed_subckt(statement)[3].lower()
        except ValueError as error:
            raise DieError(str(error)) from error
    if not instances:
        raise DieError("the lane holds no instance")
    return instances


def copy_name(block, path):
    """Return the name of a block's copy for one instance path, such as xdemux_a/xeven_master."""
    return f"{block}_die_" + re.sub(r"[^0-9a-z_]", "_", path.lower().replace("/", "_"))


def draws(seed, path, count, sigma=SIGMA_V):
    """Return count threshold shifts in volts for one instance path of one die."""
    if seed < 1:
        raise DieError(f"die seed {seed} is not a positive integer")
    generator = np.random.default_rng([seed, zlib.crc32(path.lower().encode())])
    return generator.normal(0.0, sigma, count)


def _copy_tree(bodies, block, path, seed, sigma, copies, above=frozenset()):
    """Append the copies of a block and everything it places; return their transistor count."""
    if len(re.findall(r"^\s*\.subckt\b", bodies[block], re.IGNORECASE | re.MULTILINE)) > 1:
        raise DieError(f"{block} defines a subcircuit inside itself")
    lines = bodies[block].lstrip().splitlines()
    header = re.match(r"^(\s*\.subckt\s+)(\S+)(.*)$", lines[0], re.IGNORECASE)
    if not header or header.group(2).lower() != block:
        raise DieError(f"the body given for {block} does not start with its .subckt line")
    lines[0] = f"{header.group(1)}{copy_name(block, path)}{header.group(3)}"
    above = above | {block}
    parts = statements("\n".join(lines))

    # Draw for the block's own transistors
    devices = [part for part in parts if DEVICE.match(part[0])]
    if any(len(part) > 1 for part in devices):
        raise DieError(f"a transistor of {block} continues on a second line")
    for part, shift in zip(devices, draws(seed, path, len(devices), sigma)):
        code, mark, comment = part[0].partition("$")
        code = SHIFT.sub("", code.rstrip())
        part[0] = f"{code} delvtrand={shift:.6e}" + (f"  ${comment}" if mark else "")

    # Point each instance at the copy for its own path
    children = []
    for part in parts:
        if not INSTANCE.match(part[0]):
            continue
        try:
            number, start, end, subckt = placed_subckt(part)
        except ValueError as error:
            raise DieError(f"{block}: {error}") from error
        subckt = subckt.lower()
        child = f"{path}/{part[0].split()[0].lower()}"
        if subckt not in bodies:
            raise DieError(f"{child} places {subckt}, which the netlist does not define")
        if subckt in above:
            raise DieError(f"{child} places {subckt} inside itself")
        part[number] = part[number][:start] + copy_name(subckt, child) + part[number][end:]
        children.append((subckt, child))

    copies.append("\n".join(line for part in parts for line in part) + "\n")
    count = len(devices)
    for subckt, child in children:
        count += _copy_tree(bodies, subckt, child, seed, sigma, copies, above)
    return count


def block_copy(body, block, instance, seed, sigma=SIGMA_V, subckts=None):
    """Return the .subckt body of a block renamed for one instance, with its transistors' draws.

    subckts holds the bodies by name of the subcircuits that the block may place; each one
    placed is copied for its instance path behind the block's copy. The draws of a block's
    own transistors depend on the seed and instance alone.
    """
    bodies = dict(subckts or {})
    bodies[block] = body
    copies = []
    if not _copy_tree(bodies, block, instance.lower(), seed, sigma, copies):
        raise DieError(f"{block} holds no transistor to draw for")
    return "".join(copies)


def die_netlist(blocks_text, lane_text, seed, sigma=SIGMA_V, wanted=None):
    """Return the block copies of one die and the lane subcircuit that places them.

    blocks_text holds the blocks' .subckt; the originals stay, so a deck may still place
    a block without mismatch. The returned lane names each instance's own copy. wanted
    lists the lane instances to copy, for a block deck that places only some of them;
    each copy's draws are the same whichever others are copied.
    """
    bodies, _ = subckt_bodies(blocks_text)
    instances = lane_instances(lane_text)
    if wanted is not None:
        unknown = sorted(set(wanted) - set(instances))
        if unknown:
            raise DieError(f"the lane has no instance {', '.join(unknown)}")
        instances = {instance: block for instance, block in instances.items() if instance in wanted}
    copies = []
    for instance, block in instances.items():
        if block not in bodies:
            raise DieError(f"the netlist lacks {block}, which lane instance {instance} places")
        copies.append(f"* {instance} of die {seed}\n" + block_copy(bodies[block], block, instance, seed, sigma,
                                                                   bodies))
    netlist = blocks_text.rstrip("\n") + "\n\n* Die " + str(seed) + "\n" + "\n".join(copies)
    names = subckt_names(netlist)
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise DieError(f"the die's netlist defines {', '.join(repeated)} more than once")

    # Place each instance's own copy in the lane
    lines = []
    for statement in statements(lane_text):
        instance = statement[0].split()[0].lower() if INSTANCE.match(statement[0]) else None
        if instance in instances:
            number, start, end, _ = placed_subckt(statement)
            statement[number] = statement[number][:start] + copy_name(instances[instance], instance) + \
                statement[number][end:]
        lines.extend(statement)
    return netlist, "\n".join(lines) + "\n"

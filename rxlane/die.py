"""A die: one threshold draw for every transistor of every block instance of the lane

ngspice draws agauss values in the order in which it expands a deck, so one seed gives
other draws in a block deck than in the lane. Here each block instance of the lane gets
its own copy of its subcircuit, named <block>_die_<instance>, whose transistors carry
fixed threshold shifts drawn from the seed and the instance's name. A block deck that
places the copy of lane instance Xslice_a therefore holds the same transistors as the
lane of that die.
"""

import re
import zlib

import numpy as np

from rxlane.spice import subckt_bodies
from rxlane.wiring import statements

SIGMA_V = 0.015
DEVICE = re.compile(r"^\s*(n\S*)\s", re.IGNORECASE)
SHIFT = re.compile(r"\s+delvtrand\s*=\s*(\{[^}]*\}|\S+)", re.IGNORECASE)


class DieError(ValueError):
    """A lane or netlist that a die cannot be drawn for."""


def lane_instances(lane_text):
    """Return {instance: block} for every X line of the lane subcircuit, names in lower case."""
    instances = {}
    for statement in statements(lane_text):
        code = " ".join(line.split("$")[0].lstrip("+") for line in statement).split()
        if not code or not code[0].lower().startswith("x"):
            continue
        names = [token for token in code[1:] if "=" not in token]
        if not names:
            raise DieError(f"instance {code[0]} names no subcircuit")
        instances[code[0].lower()] = names[-1].lower()
    if not instances:
        raise DieError("the lane holds no instance")
    return instances


def copy_name(block, instance):
    return f"{block}_die_{instance}"


def draws(seed, instance, count, sigma=SIGMA_V):
    """Return count threshold shifts in volts for one instance of one die."""
    if seed < 1:
        raise DieError(f"die seed {seed} is not a positive integer")
    generator = np.random.default_rng([seed, zlib.crc32(instance.lower().encode())])
    return generator.normal(0.0, sigma, count)


def block_copy(body, block, instance, seed, sigma=SIGMA_V):
    """Return the .subckt body of a block renamed for one instance, with its transistors' draws."""
    lines = body.lstrip().splitlines()
    header = re.match(r"^(\s*\.subckt\s+)(\S+)(.*)$", lines[0], re.IGNORECASE)
    if not header or header.group(2).lower() != block:
        raise DieError(f"the body given for {block} does not start with its .subckt line")
    devices = [index for index, line in enumerate(lines) if DEVICE.match(line)]
    if not devices:
        raise DieError(f"{block} holds no transistor to draw for")
    if any(lines[index + 1].startswith("+") for index in devices if index + 1 < len(lines)):
        raise DieError(f"a transistor of {block} continues on a second line")
    shifts = draws(seed, instance, len(devices), sigma)
    lines[0] = f"{header.group(1)}{copy_name(block, instance)}{header.group(3)}"
    for index, shift in zip(devices, shifts):
        body_text, mark, comment = lines[index].partition("$")
        body_text = SHIFT.sub("", body_text.rstrip())
        lines[index] = f"{body_text} delvtrand={shift:.6e}" + (f"  ${comment}" if mark else "")
    return "\n".join(lines) + "\n"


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
        copies.append(f"* {instance} of die {seed}\n" + block_copy(bodies[block], block, instance, seed, sigma))
    lines = []
    for statement in statements(lane_text):
        code = statement[0].split("$")[0].split()
        if code and code[0].lower() in instances:
            block = instances[code[0].lower()]
            pattern = re.compile(rf"(?<=\s){re.escape(block)}(?=\s|$)", re.IGNORECASE)
            # The block name is the last name of the statement, so replace its last occurrence
            for number in range(len(statement) - 1, -1, -1):
                text, mark, comment = statement[number].partition("$")
                found = list(pattern.finditer(text))
                if found:
                    end = found[-1]
                    text = text[:end.start()] + copy_name(block, code[0].lower()) + text[end.end():]
                    statement[number] = text + mark + comment
                    break
        lines.extend(statement)
    return blocks_text.rstrip("\n") + "\n\n* Die " + str(seed) + "\n" + "\n".join(copies), "\n".join(lines) + "\n"

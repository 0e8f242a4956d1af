#!/usr/bin/env python3
"""Run a block deck at a corner"""

import argparse
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lane.limits.toml"


def read_corners():
    """Return the corners of the locked limits, keyed by name."""
    with LIMITS.open("rb") as handle:
        corners = tomllib.load(handle)["corner"]
    return {corner["name"]: corner for corner in corners}


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.I)


def retarget(text, deck, corner, overrides=None):
    """Return the deck text with the corner's models, temperature, supply and passive scales.

    overrides may set vdd, temp, rscale or cscale away from the corner, for crossed corners.
    """
    values = dict(read_corners()[corner])
    scale = {"rscale": values["params"]["rscale"], "cscale": values["params"]["cscale"]}
    for name, value in (overrides or {}).items():
        if name in scale:
            scale[name] = value
        elif name in ("vdd", "temp"):
            values[name] = value
        else:
            raise ValueError(f"a block deck cannot be moved in {name}")
    text = text.replace("7nm_TT.pm", f"7nm_{values['process'].upper()}.pm")
    text = re.sub(r"^\.temp\s+\S+", f".temp {values['temp']}", text, flags=re.M)

    def parameter(match):
        name = match.group(1)
        if name in scale:
            return f"{name}={scale[name]}"
        return f"{name}={values['vdd']}"

    text = re.sub(r"\b(rscale|cscale|supply|vsup)\s*=\s*[0-9.]+", parameter, text)
    folder = deck.resolve().parent
    return re.sub(r"^(\.include\s+)(\.\.?/\S+)",
                  lambda match: match.group(1) + str((folder / match.group(2)).resolve()),
                  text, flags=re.M)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path)
    parser.add_argument("corner", choices=sorted(read_corners()))
    parser.add_argument("--out", type=Path, help="run folder (default: a new temporary folder)")
    parser.add_argument("--at", action="append", default=[], metavar="NAME=VALUE",
                        help="vdd, temp, rscale or cscale away from the corner")
    arguments = parser.parse_args()
    overrides = {}
    for item in arguments.at:
        name, _, value = item.partition("=")
        try:
            overrides[name.strip()] = float(value)
        except ValueError:
            sys.exit(f"cannot read --at {item}")

    # Write the corner's copy of the deck
    out = (arguments.out or Path(tempfile.mkdtemp(prefix="block_"))).resolve()
    out.mkdir(parents=True, exist_ok=True)
    text = arguments.deck.read_text()
    if "7nm_TT.pm" not in text:
        sys.exit(f"{arguments.deck} does not include the typical models, so it cannot be moved to a corner")
    copy = out / f"{arguments.deck.stem}_{arguments.corner}.sp"
    try:
        copy.write_text(retarget(text, arguments.deck, arguments.corner, overrides))
    except ValueError as error:
        sys.exit(str(error))
    print(f"running {copy}", file=sys.stderr)

    # Run it and keep the figures
    result = subprocess.run(["ngspice", "-b", str(copy)], cwd=out, capture_output=True, text=True)
    (out / f"{copy.stem}.log").write_text(result.stdout + result.stderr)
    figures = [line.strip() for line in result.stdout.splitlines() if FIGURE.match(line)]
    failed = result.returncode != 0 or re.search(r"^(Error|.*simulation\(s\) aborted)", result.stdout,
                                                 flags=re.M)
    for line in figures:
        print(line)
    if failed or not figures:
        sys.exit(f"{copy} failed or printed no figure; see {out / (copy.stem + '.log')}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Logic bench."""

import importlib.util
import os
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

LISTED_MISSES = ROOT / "tb" / "logic" / "listed_misses.toml"
CORNERS = {corner: ROOT / "tests" / "cases" / f"corner_parameters_{corner}.json" for corner in ("tt", "slow", "fast")}


def load_runner():
    spec = importlib.util.spec_from_file_location("logic_runner", ROOT / "tb" / "logic" / "runner.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main():
    # Keep bytecode out of the repository
    sys.dont_write_bytecode = True
    os.environ["PYTHONDONTWRITEBYTECODE"] = "1"

    # Work only in the sign-off folder or a temporary one
    given = os.environ.get("SIGNOFF_DIR")
    work_dir = Path(given) if given else Path(tempfile.mkdtemp(prefix="logic_"))
    work_dir.mkdir(parents=True, exist_ok=True)
    os.chdir(work_dir)
    print(f"logic: working in {work_dir}", flush=True)

    # The cases run in Verilator and the reset test in Icarus
    for tool in ("verilator", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"logic: {tool} not found", flush=True)
            return 2
    for tool, flag in (("verilator", "--version"), ("iverilog", "-V")):
        version = subprocess.run([tool, flag], capture_output=True, text=True).stdout.splitlines()
        print(f"logic: {shutil.which(tool)}, {version[0] if version else 'no version'}", flush=True)

    # Stop on a missing input, with no stand-in in its place
    missing = [str(path) for path in CORNERS.values() if not path.exists()]
    if missing:
        print(f"logic: corner parameters missing: {', '.join(missing)}", flush=True)
        return 2

    # Read the listed misses; an unreadable list or an entry without a reason stops the bench
    try:
        listed = tomllib.loads(LISTED_MISSES.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        print(f"logic: cannot read {LISTED_MISSES}: {error}", flush=True)
        return 2
    unreasoned = [name for name, entry in listed.items() if not str(entry.get("reason", "")).strip()]
    if unreasoned:
        print(f"logic: listed misses without a reason: {', '.join(unreasoned)}", flush=True)
        return 2

    runner = load_runner()
    passed, failed, crashed = runner.run_cases(work_dir, CORNERS)
    print(f"logic: {len(passed)} cases passed, {len(failed)} failed, {len(crashed)} crashed", flush=True)
    unknown_names = [name for name in listed if name not in passed + failed + crashed]
    if unknown_names and not os.environ.get("TESTCASE"):
        print(f"logic: listed misses that are no case: {', '.join(unknown_names)}", flush=True)
        return 2
    for name in failed:
        if name in listed:
            print(f"logic: listed miss {name}: {' '.join(listed[name]['reason'].split())}", flush=True)
        else:
            print(f"logic: failed {name}", flush=True)
    for name in passed:
        if name in listed:
            print(f"logic: listed miss {name} passed this run", flush=True)

    # Stop without figures when a case could not run to its checks
    if crashed:
        for name in crashed:
            print(f"logic: crashed or missing {name}", flush=True)
        return 1

    unknown = runner.run_reset(work_dir)

    print(f"failures = {len([name for name in failed if name not in listed])}")
    print(f"listed_misses_failed = {len([name for name in failed if name in listed])}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Run one step of a corner sweep and keep its record"""

import json
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def commit():
    """Return the checked-out commit, marked when the worktree holds changes."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    return head + ("+changes" if changed else "")


def signoff_logs(folder):
    """Return the bench logs that signoff sim left under a run folder, relative to it."""
    logs = sorted(folder.glob("signoff/spec/*/*/command.log")) + sorted(folder.glob("signoff/spec/*/*/run.log"))
    return [str(path.relative_to(folder)) for path in logs]


def run(command, folder, environment=None, signoff=False):
    """Run a command into a folder of its own and write run.json beside its output.

    The record names the command, its exit code, the commit, the CPU seconds of the
    command and its children, and the logs that hold its figures.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("run.json", "stdout.log"):
        (folder / stale).unlink(missing_ok=True)
    print(f"running {' '.join(command)} into {folder}", flush=True)
    started = time.time()
    revision = commit()

    # Wait on this child alone, so that parallel steps keep their own CPU time
    with open(folder / "stdout.log", "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                   env={**os.environ, **(environment or {})})
        _, status, usage = os.wait4(process.pid, 0)
    exit_code = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    logs = ["stdout.log"] if not signoff else signoff_logs(folder)
    record = {"command": " ".join(command), "environment": environment or {}, "exit_code": exit_code,
              "commit": revision, "cpu_s": round(cpu, 1), "wall_s": round(time.time() - started, 1),
              "folder": str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT) else str(folder),
              "logs": logs}
    (folder / "run.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"finished {folder.name} with exit code {exit_code} in {cpu:.0f} CPU s", flush=True)
    return record


if __name__ == "__main__":
    sys.exit("run_step is imported by the sweep scripts")

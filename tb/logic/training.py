"""Training harness of the model and lane benches."""

import json
import multiprocessing
import resource
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))

RESULT_KEYS = ("seed", "finished", "stop_code", "search_time_us", "trims", "ctle_code", "ctle_errors", "flags",
               "train_state", "states", "trace")


# Verilator runs a training about three times faster than Icarus. It has no unknown value, which
# the training does not look for; the reset test, which does, runs in Icarus.
SIMULATOR = "verilator"
BUILD_ARGS = ["--timing"]


def build(work_dir):
    """Build the RTL and the bench top in Verilator in the run folder and return the runner and the build folder."""
    from cocotb_tools.runner import get_runner

    runner = get_runner(SIMULATOR)
    build_dir = Path(work_dir) / "logic_build"
    print(f"logic build: building {len(RTL)} RTL files and the bench top in {build_dir}", flush=True)
    runner.build(sources=RTL + [HERE / "logic_tb.sv"], hdl_toplevel="logic_tb", build_dir=build_dir,
                 build_args=BUILD_ARGS, timescale=("1ps", "1ps"), always=True)
    return runner, build_dir


def run_training(work_dir, params_path, seeds, power_dbm, breakdown=10.0, registers=(), jobs=1):
    """Run the whole training once per seed on the corner parameters and return one dict per seed.

    Each dict holds seed, finished, stop_code, search_time_us, trims (dcoc, front, slicer0, slicer1,
    signed), ctle_code, ctle_errors (slicer A errors that the CTLE step counted at each
    code), flags (locked, no_limit, timeout_dcoc, timeout_front, timeout_slicer0, timeout_slicer1,
    timeout_search, timeout_ctle, search_wait, ctle_unmeasured), train_state, states [(time_us, state)] and
    trace [(time_us, bias_code, reading in quarter LSB)], times from the training start.
    registers is a list of (address, value) written after reset. The PRBS7 checker is on. The seeds run
    in up to jobs simulations at once, each on its own share of the seeds, and every seed gives the same
    result whatever the share.
    A crash, a missing seed or a seed that reaches neither LOCKED nor HALTED
    raises RuntimeError.
    """
    work_dir = Path(work_dir).resolve()
    work_dir.mkdir(parents=True, exist_ok=True)
    params_path = Path(params_path).resolve()
    if not params_path.exists():
        raise FileNotFoundError(f"corner parameters {params_path} not found")
    seeds = [int(seed) for seed in seeds]
    if not seeds:
        raise ValueError("no seeds given")
    jobs = max(1, min(int(jobs), len(seeds)))

    runner, build_dir = build(work_dir)

    # The runner passes this process's module path to the simulator's Python. Put the project
    # root and this folder first, because the benches folder, where the calling script lies,
    # holds a model.py that would hide the model package.
    for path in (str(ROOT), str(HERE)):
        if path in sys.path:
            sys.path.remove(path)
        sys.path.insert(0, path)
    print(f"training: {len(seeds)} seeds at {power_dbm} dBm, V_BR {breakdown} V, on {params_path}, "
          f"{jobs} simulations at once", flush=True)

    # Deal the seeds into shares, each with its own request, results and folder
    shares = [seeds[index::jobs] for index in range(jobs)]
    folders = [work_dir if jobs == 1 else work_dir / f"share{index}" for index in range(jobs)]
    for share, folder in zip(shares, folders):
        folder.mkdir(parents=True, exist_ok=True)
        results_path = folder / "training_results.json"
        if results_path.exists():
            results_path.unlink()
        (folder / "training_request.json").write_text(json.dumps({
            "parameters": str(params_path), "seeds": share, "power_dbm": float(power_dbm),
            "breakdown": float(breakdown), "registers": [[int(a), int(v)] for a, v in registers],
            "results": str(results_path),
        }))

    # Leave the modules unrewritten for assertions, since the training asserts nothing and the
    # rewriting of every imported module costs about a second a simulation
    def simulate(folder):
        runner.test(test_module="training_run", hdl_toplevel="logic_tb", hdl_toplevel_lang="verilog",
                    build_dir=build_dir,
                    test_dir=folder, results_xml=str(folder / "training.xml"), timescale=("1ps", "1ps"),
                    extra_env={"TRAINING_REQUEST": str(folder / "training_request.json"),
                               "COCOTB_REWRITE_ASSERTION_FILES": ""})

    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    if jobs == 1:
        simulate(folders[0])
    else:
        context = multiprocessing.get_context("fork")
        processes = [context.Process(target=simulate, args=(folder,)) for folder in folders]
        for process in processes:
            process.start()
        for process in processes:
            process.join()
    ended = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = ended.ru_utime + ended.ru_stime - started.ru_utime - started.ru_stime
    print(f"training: simulation took {seconds:.1f} CPU seconds", flush=True)

    # Put the shares back in seed order
    results = {}
    for share, folder in zip(shares, folders):
        for result in read_results(folder / "training_results.json", share):
            results[result["seed"]] = result
    ordered = [results[seed] for seed in seeds]
    if jobs > 1:
        (work_dir / "training_results.json").write_text(json.dumps({"parameters": str(params_path),
                                                                     "seeds": ordered}))
    return ordered


def read_results(path, seeds):
    """Read the per-seed results and fail on a missing, garbled or unfinished seed."""
    path = Path(path)
    if not path.exists():
        raise RuntimeError(f"training wrote no results ({path}); the simulation crashed or stopped early")
    try:
        data = json.loads(path.read_text())
        results = data["seeds"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RuntimeError(f"training results {path} unreadable: {error}") from error
    found = [result.get("seed") for result in results]
    if found != list(seeds):
        raise RuntimeError(f"training results hold seeds {found}, expected {list(seeds)}")
    for result in results:
        missing = [key for key in RESULT_KEYS if key not in result]
        if missing:
            raise RuntimeError(f"seed {result['seed']} lacks {', '.join(missing)}")
        if not result["finished"]:
            raise RuntimeError(f"seed {result['seed']} reached neither LOCKED nor HALTED")
    return results

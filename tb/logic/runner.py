"""Logic bench runner."""

import subprocess
import sys
from pathlib import Path
from xml.etree import ElementTree

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))


def run_cases(work_dir, corners):
    """Run the cocotb cases in Verilator and return the passed, failed and crashed case names.

    corners maps tt, slow and fast to their corner parameters; the cases run on tt and take
    the input noise of the other two. The reset test, which looks for unknown values that
    Verilator does not have, runs in Icarus.
    """
    if str(HERE) not in sys.path:
        sys.path.insert(0, str(HERE))
    import training

    work_dir = Path(work_dir)
    runner, build_dir = training.build(work_dir)
    results = work_dir / "cases.xml"
    if results.exists():
        results.unlink()
    print(f"logic: running the cases on {corners['tt']}", flush=True)

    # The runner passes this process's module path to the simulator's Python. Put the project
    # root and this folder first, because the benches folder, where the calling script lies,
    # holds a model.py that would hide the model package.
    for path in (str(ROOT), str(HERE)):
        if path in sys.path:
            sys.path.remove(path)
        sys.path.insert(0, path)
    runner.test(test_module="logic_cases", hdl_toplevel="logic_tb", hdl_toplevel_lang="verilog",
                build_dir=build_dir,
                test_dir=work_dir, results_xml=str(results), timescale=("1ps", "1ps"),
                extra_env={"LOGIC_PARAMETERS": str(corners["tt"]),
                           "LOGIC_PARAMETERS_SLOW": str(corners["slow"]),
                           "LOGIC_PARAMETERS_FAST": str(corners["fast"])})
    return read_results(results)


def expected_cases():
    """Case names declared in the case module."""
    text = (HERE / "logic_cases.py").read_text()
    return [line.split("def ", 1)[1].split("(", 1)[0] for line in text.splitlines()
            if line.startswith("async def case")]


def read_results(path):
    """Passed, failed and crashed case names from the JUnit file.

    A case that ends on anything but a failed assertion, or that is missing from
    the file, counts as crashed.
    """
    if not Path(path).exists():
        raise RuntimeError(f"the cases wrote no results file {path}")
    tree = ElementTree.parse(path)
    passed, failed, crashed = [], [], []
    for case in tree.iter("testcase"):
        name = case.get("name")
        failure = case.find("failure")
        if case.find("error") is not None or case.find("skipped") is not None:
            crashed.append(name)
        elif failure is not None:
            (failed if failure.get("type") == "AssertionError" else crashed).append(name)
        else:
            passed.append(name)
    seen = set(passed + failed + crashed)
    crashed += [name for name in expected_cases() if name not in seen]
    return passed, failed, crashed


def run_reset(work_dir):
    """Compile and run the reset test, return the unknown output count."""
    work_dir = Path(work_dir)
    image = work_dir / "reset_tb.vvp"
    print("logic: compiling the reset test", flush=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, RTL), str(HERE / "reset_tb.sv")],
                   check=True, cwd=work_dir)
    print("logic: running the reset test", flush=True)
    result = subprocess.run(["vvp", "-n", str(image)], check=True, cwd=work_dir,
                            capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    counts = [line.split("=", 1)[1].strip() for line in result.stdout.splitlines()
              if line.startswith("unknown_outputs =")]
    if len(counts) != 1:
        raise RuntimeError("reset test printed no unknown_outputs line")
    return int(counts[0])

"""Model import layering tests"""

import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
# The logic bench's modules are imported by bare name once tb/logic is on the path
BENCH_MODULES = {path.stem for path in (ROOT / "tb").rglob("*.py")}
FORBIDDEN = {"rxlane", "tb"} | BENCH_MODULES


def imported_modules(source, name="<source>"):
    """Top-level names of the modules a source imports, in any scope, by statement or by importlib."""
    names = set()
    for node in ast.walk(ast.parse(source, filename=name)):
        if isinstance(node, ast.Import):
            names.update(alias.name.split(".")[0] for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.level == 0:
            names.add(node.module.split(".")[0])
        elif (isinstance(node, ast.Call) and node.args and isinstance(node.args[0], ast.Constant)
              and isinstance(node.args[0].value, str)
              and getattr(node.func, "attr", getattr(node.func, "id", None)) in ("import_module", "__import__")):
            names.add(node.args[0].value.split(".")[0])
    return names


def test_model_takes_nothing_from_rxlane_or_tb():
    modules = sorted(MODEL.rglob("*.py"))
    assert {"corner.py", "lane.py", "prbs.py", "trim.py"} <= {path.name for path in modules}
    assert {"logic_bus", "training"} <= BENCH_MODULES

    offenders = {}
    for path in modules:
        found = imported_modules(path.read_text(), str(path)) & FORBIDDEN
        if found:
            offenders[str(path.relative_to(ROOT))] = sorted(found)
    assert not offenders, f"model modules import from above the model: {offenders}"


@pytest.mark.parametrize("source, expected", [
    ("from rxlane.prbs import prbs7\n", {"rxlane"}),
    ("import numpy, rxlane.spice as spice\n", {"numpy", "rxlane"}),
    ("import tb.logic.training\n", {"tb"}),
    ("def start():\n    import logic_bus\n", {"logic_bus"}),
    ("import importlib\nimportlib.import_module('rxlane.trim')\n", {"importlib", "rxlane"}),
    ("from model import apd\nfrom . import pulse\n", {"model"}),
])
def test_imported_modules_known_answers(source, expected):
    assert imported_modules(source) == expected


def test_forbidden_names_are_caught():
    assert imported_modules("from rxlane import trim\n") & FORBIDDEN == {"rxlane"}
    assert imported_modules("import training_run\n") & FORBIDDEN == {"training_run"}
    assert not imported_modules("from model import corner\nimport numpy\n") & FORBIDDEN


def test_garbled_source_fails():
    with pytest.raises(SyntaxError):
        imported_modules("from rxlane import (prbs7\n")

import ast
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
# lowest first: each may import itself and those before it
LAYERS = ["sim", "model", "tb", "jingle_ramp"]
OUTSIDE = {"numpy", "matplotlib", "cocotb", "cocotb_tools"}
DYNAMIC = {"import_module", "__import__"}


def imports(tree, package):
    """(top-level name, line) of every import in a parsed file, those inside functions and
    importlib's included. A relative import names its own package, or none when it climbs out."""
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            for alias in node.names:
                yield alias.name.split(".")[0], node.lineno
        elif isinstance(node, ast.ImportFrom):
            if node.level == 0:
                yield node.module.split(".")[0], node.lineno
            else:
                yield (package if node.level == 1 else "." * node.level), node.lineno
        elif isinstance(node, ast.Call):
            function = node.func
            name = function.attr if isinstance(function, ast.Attribute) else getattr(
                function, "id", "")
            if name in DYNAMIC and node.args and isinstance(node.args[0], ast.Constant):
                target = str(node.args[0].value)
                yield (package if target.startswith(".") else target.split(".")[0]), node.lineno


def violations(source, package, where="source"):
    level = LAYERS.index(package)
    found = []
    for name, line in imports(ast.parse(source, where), package):
        if name in LAYERS:
            if LAYERS.index(name) > level:
                found.append(f"{where}:{line}: {package} imports {name}, a higher folder")
        elif name not in sys.stdlib_module_names and name not in OUTSIDE:
            found.append(f"{where}:{line}: {package} imports {name}, no known package")
    return found


def test_every_file_keeps_to_its_layer():
    found = []
    for package in LAYERS:
        for path in sorted((ROOT / package).rglob("*.py")):
            found += violations(path.read_text(), package, str(path.relative_to(ROOT)))
    assert found == []


@pytest.mark.parametrize("package", LAYERS)
def test_each_layer_is_a_package_with_code(package):
    folder = ROOT / package
    assert (folder / "__init__.py").is_file()
    assert len(list(folder.glob("*.py"))) > 1


# known cases

@pytest.mark.parametrize("package, source", [
    ("sim", "from jingle_ramp import loop\n"),
    ("sim", "import model.loop\n"),
    ("model", "def fit():\n    from tb import runner\n    return runner\n"),
    ("tb", "try:\n    from jingle_ramp.loop import deck\nexcept ImportError:\n    deck = None\n"),
    ("model", "import importlib\nloop = importlib.import_module('jingle_ramp.loop')\n"),
])
def test_an_upward_import_is_reported(package, source):
    found = violations(source, package)
    assert len(found) == 1 and "a higher folder" in found[0]


@pytest.mark.parametrize("package, source", [
    ("sim", "from .. import model\n"),
    ("tb", "import benches\n"),
    ("jingle_ramp", "import scipy\n"),
])
def test_an_unknown_package_is_reported(package, source):
    found = violations(source, package)
    assert len(found) == 1 and "no known package" in found[0]


def test_imports_of_the_same_and_lower_folders_pass():
    source = ("import json\nimport numpy as np\nfrom sim import corners, search\n"
              "from . import decks\nfrom .loop import Plant\n"
              "def later():\n    import cocotb\n    from model import params\n")
    assert violations(source, "model") == []
    assert violations("from tb import runner\nfrom model import fit\n", "jingle_ramp") == []


def test_a_report_names_the_line():
    found = violations("import os\n\nfrom tb import harness\n", "sim", "sim/x.py")
    assert found == ["sim/x.py:3: sim imports tb, a higher folder"]


def test_a_garbled_file_fails():
    with pytest.raises(SyntaxError):
        violations("from sim import (\n", "model")

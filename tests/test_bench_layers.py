"""Layers of the testbench package"""

import ast
from pathlib import Path

import pytest

from toksar import benches

# Lowest first: a module may import only those before it
LAYERS = ["drivers", "cell", "amplifier", "read", "column", "pattern", "decks", "__main__"]
FOLDER = Path(benches.__file__).resolve().parent


def imported(path):
    """Modules of toksar.benches that a file imports"""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.module == "toksar.benches":
            found |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith("toksar.benches."):
            found.add(node.module.split(".")[2])
        elif isinstance(node, ast.Import):
            found |= {alias.name.split(".")[2] for alias in node.names if alias.name.startswith("toksar.benches.")}
    return found


def test_every_module_has_a_layer():
    print("listing the modules of toksar/benches")
    modules = {path.stem for path in FOLDER.glob("*.py")} - {"__init__"}
    assert modules == set(LAYERS)


@pytest.mark.parametrize("module", LAYERS)
def test_no_module_imports_one_above_it(module):
    below = set(LAYERS[:LAYERS.index(module)])
    found = imported(FOLDER / f"{module}.py")
    print(f"{module} imports {sorted(found) or 'nothing'} of the package")
    assert found <= below, f"{module} imports {sorted(found - below)}, which stand above it"


def test_the_package_itself_imports_no_testbench():
    assert imported(FOLDER / "__init__.py") == set()


def test_an_upward_import_is_found(tmp_path):
    path = tmp_path / "probe.py"
    path.write_text("from toksar.benches import pattern as pattern_bench\nfrom toksar.benches.read import Schedule\n")
    assert imported(path) == {"pattern", "read"}

# ------------------------------------------------------------------------------
# test_requirements.py    requirements.txt against the project's imports
# ------------------------------------------------------------------------------

import ast
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
FOLDERS = ("vartwa", "doc", "layout", "tests")

# The project's own modules, and those that come with KLayout and the kit.
OWN = {"vartwa", "bench_tables", "pya", "klayout", "sg13g2_pycell_lib"}


def imported(text):
    names = set()
    for node in ast.walk(ast.parse(text)):
        if isinstance(node, ast.Import):
            names.update(alias.name.split(".")[0] for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.level == 0:
            names.add(node.module.split(".")[0])
    return names


def test_imports_are_read_from_the_source():
    text = "import os.path\nfrom numpy import pi\nfrom . import sibling\nimport matplotlib.pyplot as plt\n"
    assert imported(text) == {"os", "numpy", "matplotlib"}


def test_requirements_hold_exactly_the_imported_packages():
    sources = [path for folder in FOLDERS for path in sorted((ROOT / folder).rglob("*.py"))]
    assert len(sources) > 20
    names = set().union(*(imported(path.read_text()) for path in sources))
    outside = names - set(sys.stdlib_module_names) - OWN
    listed = {line.strip() for line in (ROOT / "requirements.txt").read_text().split("\n") if line.strip()}
    assert listed == outside

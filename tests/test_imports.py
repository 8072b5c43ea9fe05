# ----------------------------------------------------------------------------
# test_imports.py   lazy package import and sizing below blocks
# ----------------------------------------------------------------------------
import ast
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
SIZING = ROOT / "retrack" / "sizing"
HEAVY  = ("retrack.route", "retrack.sizing", "retrack.blocks", "numpy")
PAIR   = ("retrack.diff_pair(dev='nfet_01v8_lvt', w=2.0, l=0.5, fingers=8, "
          "pattern='ABBA/BAAB', dummies=1, ring='ptap')")


# ------------------------------------------------------------ package load ---

@pytest.mark.parametrize("drawing", ["", PAIR], ids=["import", "pair"])
def test_import_loads_no_router_sizing_blocks_or_numpy(drawing):
    script = (f"import retrack, sys\n{drawing}\n"
              f"print(' '.join(name for name in {HEAVY!r} if name in sys.modules))")
    done = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == []


# ------------------------------------------------------------------ layers ---

def imported(path):
    """Absolute names of every module that one file imports, at any depth."""
    package = ".".join(path.relative_to(ROOT).with_suffix("").parts)
    if path.name != "__init__.py":
        package = package.rpartition(".")[0]

    def absolute(name, level):
        base = package.split(".")
        base = base[:len(base) - level + 1] if level else []
        return ".".join(base + ([name] if name else []))

    names = []
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            names += [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            module = absolute(node.module, node.level)
            names += [module] + [f"{module}.{alias.name}" for alias in node.names]
        elif isinstance(node, ast.Call) and getattr(node.func, "attr", None) == "import_module" \
                and node.args and isinstance(node.args[0], ast.Constant):
            text = node.args[0].value
            level = len(text) - len(text.lstrip("."))
            names.append(absolute(text.lstrip("."), level))
    return names


def test_sizing_imports_no_blocks():
    found = [f"{path.name}: {name}" for path in sorted(SIZING.rglob("*.py"))
             for name in imported(path)
             if name == "retrack.blocks" or name.startswith("retrack.blocks.")]
    assert found == []

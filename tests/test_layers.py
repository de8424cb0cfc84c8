import ast
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "santile"
LAYERS = ("ground", "measure", "layout", "analysis", "rules", "block", "top")
BLOCKS = ("idac6", "r2r6", "string6")
TOP = ("santile.build",)


def module_name(path):
    parts = path.relative_to(ROOT).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def layer(module):
    """Layer of a santile module by its dotted name."""
    if module in TOP:
        return "top"
    parts = module.split(".")
    if len(parts) > 1 and parts[1] in BLOCKS:
        return "block"
    if len(parts) > 1 and parts[1] in LAYERS:
        return parts[1]
    if len(parts) == 1 or (len(parts) == 2 and not (PACKAGE / parts[1]).is_dir()):
        return "ground"
    raise AssertionError(f"{module} lies in no layer")


def is_module(name):
    parts = name.split(".")[1:]
    return (PACKAGE.joinpath(*parts).with_suffix(".py").exists()
            or (PACKAGE.joinpath(*parts) / "__init__.py").exists())


def imported(source):
    """santile modules that a source imports, at the top or inside a function; a name taken
    from a package counts as the package's module of that name where one exists."""
    found = set()
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            found |= {alias.name for alias in node.names if alias.name.split(".")[0] == "santile"}
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                raise AssertionError("a relative import, which the layer check does not read")
            if (node.module or "").split(".")[0] != "santile":
                continue
            for alias in node.names:
                name = f"{node.module}.{alias.name}"
                found.add(name if is_module(name) else node.module)
    return found


def faults(source, module):
    """Imports of a module that reach a higher layer, or another block."""
    own = layer(module)
    found = []
    for target in sorted(imported(source)):
        other = layer(target)
        if LAYERS.index(other) > LAYERS.index(own):
            found.append(f"{module} ({own}) imports {target} ({other})")
        elif own == other == "block" and module.split(".")[1] != target.split(".")[1]:
            found.append(f"{module} imports another block's {target}")
    return found


def modules():
    return sorted(PACKAGE.rglob("*.py"))


# LAYER ORDER
def test_every_module_lies_in_a_layer():
    assert {layer(module_name(path)) for path in modules()} <= set(LAYERS)


def test_no_layer_imports_one_above_it_and_no_block_another():
    found = [fault for path in modules()
             for fault in faults(path.read_text(), module_name(path))]
    assert found == []


@pytest.mark.parametrize("module, source, expected", [
    ("santile.measure.static", "from santile.idac6 import drivers",
     ["santile.measure.static (measure) imports santile.idac6.drivers (block)"]),
    ("santile.measure.static", "def f():\n    from santile.layout import place\n",
     ["santile.measure.static (measure) imports santile.layout.place (layout)"]),
    ("santile.layout.place", "import santile.analysis.spice as spice",
     ["santile.layout.place (layout) imports santile.analysis.spice (analysis)"]),
    ("santile.idac6.macro", "from santile.r2r6 import ladder",
     ["santile.idac6.macro imports another block's santile.r2r6"]),
    ("santile.analysis.sizing", "from santile.layout.devices import MosSize", []),
    ("santile.idac6.macro", "from santile.idac6 import SWITCH", []),
])
def test_an_upward_import_is_named(module, source, expected):
    assert faults(source, module) == expected


def test_a_module_outside_the_layers_is_refused():
    with pytest.raises(AssertionError, match="lies in no layer"):
        layer("santile.checks.ring")


def test_a_relative_import_is_refused():
    with pytest.raises(AssertionError, match="relative import"):
        imported("from . import place")


# MEASURE ALONE
def test_the_measure_layer_loads_no_block_layout_or_analysis_module():
    names = [module_name(path) for path in sorted((PACKAGE / "measure").glob("*.py"))]
    assert "santile.measure.static" in names and "santile.measure.edges" in names
    script = ("import importlib, json, sys\n"
              f"for name in {names!r}:\n"
              "    importlib.import_module(name)\n"
              "print(json.dumps(sorted(name for name in sys.modules if name.startswith('santile'))))\n")
    result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    loaded = json.loads(result.stdout)
    assert set(names) <= set(loaded)
    assert [name for name in loaded if layer(name) not in ("ground", "measure")] == []

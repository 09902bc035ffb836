import ast
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent.parent / "zapincap"

# lowest first: a module may import its own layer and those below it
LAYERS = (("spec", "logic", "jobs"), ("sim",), ("fit",), ("views",), ("checks",),
          ("grid", "training", "progress", "build", "library", "report", "bench", "cli"))


def layer_of(module):
    parts = module.split(".")
    if parts[0] != "zapincap" or len(parts) < 2:
        return None
    for rank, names in enumerate(LAYERS):
        if parts[1] in names:
            return rank
    raise AssertionError(f"{module} belongs to no layer")


def imports(path):
    found = []
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.module and node.level == 0:
            found.append(node.module)
            found += [f"{node.module}.{alias.name}" for alias in node.names if node.module == "zapincap"]
        elif isinstance(node, ast.Import):
            found += [alias.name for alias in node.names]
    return [name for name in found if name.startswith("zapincap.")]


def module_name(path):
    return ".".join(("zapincap",) + path.relative_to(PACKAGE).with_suffix("").parts)


def test_every_module_has_a_layer():
    for path in PACKAGE.rglob("*.py"):
        if path.name != "__init__.py":
            assert layer_of(module_name(path)) is not None, path


def test_no_import_runs_from_a_lower_layer_to_a_higher_one():
    upward = []
    for path in PACKAGE.rglob("*.py"):
        own = layer_of(module_name(path)) if path.name != "__init__.py" else 0
        for name in imports(path):
            if layer_of(name) > own:
                upward.append(f"{module_name(path)} imports {name}")
    assert not upward, upward


def test_an_upward_import_is_found(tmp_path):
    case = tmp_path / "case.py"
    case.write_text("from zapincap.checks import gates\n")
    assert [layer_of(name) for name in imports(case)] == [4]
    assert layer_of("zapincap.sim.deck") < layer_of("zapincap.checks.gates")

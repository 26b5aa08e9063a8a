import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def imported_modules(path):
    tree = ast.parse(path.read_text())
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            yield from (alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            # a relative import would name no package, so the scan refuses it rather than miss it
            if node.level:
                raise ValueError(f"{path}: relative import at line {node.lineno}")
            # from a package's top level the names may be modules (from pumice import bench)
            if "." not in node.module:
                yield from (f"{node.module}.{alias.name}" for alias in node.names)
            else:
                yield node.module


# PUMICE: NO IMPORT CYCLE

def import_graph(folder, package):
    """Each module of the package folder and the modules of the same package that it imports, at any depth of
    its source (function-local imports included)."""
    modules = {f"{package}.{path.stem}": path for path in sorted(folder.glob("*.py")) if path.stem != "__init__"}
    return {name: {found for found in imported_modules(path) if found in modules}
            for name, path in modules.items()}


def import_cycles(graph):
    """The groups of modules that import each other through a chain (Tarjan's strongly connected components),
    each sorted, a module that imports itself included."""
    index, low, stack, on_stack, groups = {}, {}, [], set(), []

    def visit(module):
        index[module] = low[module] = len(index)
        stack.append(module)
        on_stack.add(module)
        for target in sorted(graph[module]):
            if target not in index:
                visit(target)
                low[module] = min(low[module], low[target])
            elif target in on_stack:
                low[module] = min(low[module], index[target])
        if low[module] == index[module]:
            group = []
            while True:
                member = stack.pop()
                on_stack.discard(member)
                group.append(member)
                if member == module:
                    break
            if len(group) > 1 or module in graph[module]:
                groups.append(sorted(group))

    for module in sorted(graph):
        if module not in index:
            visit(module)
    return sorted(groups)


def test_pumice_has_no_import_cycle():
    graph = import_graph(ROOT / "pumice", "pumice")
    assert "pumice.bench" in graph and "pumice.spice" in graph
    assert import_cycles(graph) == []


def test_scan_finds_a_planted_cycle(tmp_path):
    folder = tmp_path / "planted"
    folder.mkdir()
    (folder / "__init__.py").write_text("")
    (folder / "top.py").write_text("from planted import first\n")
    (folder / "first.py").write_text("import numpy as np\n\nfrom planted.second import run\n")
    (folder / "second.py").write_text("def run():\n    from planted import third\n    return third\n")
    (folder / "third.py").write_text("from planted.first import np\n")
    (folder / "alone.py").write_text("from planted import alone\n")
    graph = import_graph(folder, "planted")
    assert graph["planted.top"] == {"planted.first"}
    assert import_cycles(graph) == [["planted.alone"], ["planted.first", "planted.second", "planted.third"]]


def test_scan_refuses_a_relative_import(tmp_path):
    path = tmp_path / "sample.py"
    path.write_text("from . import bench\n")
    with pytest.raises(ValueError, match="relative import"):
        list(imported_modules(path))


# MODEL: NOTHING FROM PUMICE

def pumice_imports(folder):
    found = {path.name: sorted(name for name in imported_modules(path) if name.split(".")[0] == "pumice")
             for path in sorted(folder.glob("*.py"))}
    return {name: modules for name, modules in found.items() if modules}


def test_model_imports_nothing_from_pumice():
    assert sorted(path.name for path in (ROOT / "model").glob("*.py"))
    assert pumice_imports(ROOT / "model") == {}


def test_scan_sees_a_bench_import(tmp_path):
    path = tmp_path / "sample.py"
    path.write_text("def run():\n    from pumice import bench\n    from pumice.spice import Runner\n")
    assert sorted(imported_modules(path)) == ["pumice.bench", "pumice.spice"]


def test_scan_finds_a_model_file_that_imports_pumice(tmp_path):
    (tmp_path / "clean.py").write_text("import numpy as np\n\nfrom model.phase import phase_errors\n")
    (tmp_path / "loop.py").write_text("import numpy as np\n\n\ndef run():\n    import pumice.measure\n")
    (tmp_path / "figures.py").write_text("from model import calibration\nfrom pumice.lock import judge_lock\n")
    assert pumice_imports(tmp_path) == {"figures.py": ["pumice.lock"], "loop.py": ["pumice.measure"]}

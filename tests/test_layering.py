import ast
from pathlib import Path

MODEL = Path(__file__).resolve().parents[1] / "model"
# shared reference and measurement code; the runner and the bench scripts stay out of the model
ALLOWED = {"pumice.mash", "pumice.lock", "pumice.measure"}


def imported_modules(path):
    tree = ast.parse(path.read_text())
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            yield from (alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.module:
            if node.module == "pumice":
                yield from (f"pumice.{alias.name}" for alias in node.names)
            else:
                yield node.module


def test_model_imports_no_bench_script():
    found = {path.name: sorted(name for name in imported_modules(path)
                               if name.split(".")[0] == "pumice" and name not in ALLOWED)
             for path in sorted(MODEL.glob("*.py"))}
    assert {name: modules for name, modules in found.items() if modules} == {}


def test_scan_sees_a_bench_import(tmp_path):
    path = tmp_path / "sample.py"
    path.write_text("def run():\n    from pumice import bench\n    from pumice.spice import Runner\n")
    assert sorted(imported_modules(path)) == ["pumice.bench", "pumice.spice"]

"""The bench modules import from the top down: no module imports a sweep or the slicer bench, and no
two modules import each other."""

import ast
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"

# Scripts that nothing may import
TOP = {"slicer", "duty_seeds", "guard_seeds", "crossed_corners", "wire_doubling"}


def local_imports(path, names):
    """Modules of names that the file at path imports, at any depth of its code."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), filename=str(path))):
        if isinstance(node, ast.Import):
            found.update(alias.name.split(".")[0] for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.module and not node.level:
            found.add(node.module.split(".")[0])
    return found & names


def graph(folder):
    modules = {path.stem: path for path in sorted(folder.glob("*.py"))}
    return {name: local_imports(path, set(modules) - {name}) for name, path in modules.items()}


def cycle(edges):
    """One import cycle as a list of modules, or None."""
    state = {}

    def visit(name, trail):
        state[name] = "open"
        for other in sorted(edges.get(name, ())):
            if state.get(other) == "open":
                return trail[trail.index(other):] + [other]
            if other not in state:
                found = visit(other, trail + [other])
                if found:
                    return found
        state[name] = "done"
        return None

    for name in sorted(edges):
        if name not in state:
            found = visit(name, [name])
            if found:
                return found
    return None


def test_the_benches_exist():
    edges = graph(BENCHES)
    assert TOP <= set(edges)
    assert "slice_offsets" in edges["slicer"] and "mismatch" in edges["duty_seeds"]


def test_nothing_imports_a_sweep_or_the_slicer_bench():
    edges = graph(BENCHES)
    importers = {name: sorted(TOP & imported) for name, imported in edges.items() if TOP & imported}
    assert importers == {}


def test_the_imports_form_no_cycle():
    assert cycle(graph(BENCHES)) is None


def test_the_checks_see_a_planted_import(tmp_path):
    (tmp_path / "low.py").write_text("import os\nfrom high import value\n")
    (tmp_path / "high.py").write_text("def value():\n    import low\n    return low\n")
    (tmp_path / "duty_seeds.py").write_text("")
    (tmp_path / "other.py").write_text("from duty_seeds import x\n")
    edges = graph(tmp_path)
    assert edges == {"duty_seeds": set(), "high": {"low"}, "low": {"high"}, "other": {"duty_seeds"}}
    assert cycle(edges) in (["high", "low", "high"], ["low", "high", "low"])
    assert cycle({"a": {"b"}, "b": set()}) is None


def test_a_file_that_does_not_parse_fails(tmp_path):
    (tmp_path / "broken.py").write_text("import (\n")
    with pytest.raises(SyntaxError):
        graph(tmp_path)

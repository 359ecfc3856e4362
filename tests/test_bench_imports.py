"""The benches' Python modules import one another in one direction only."""

import ast
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDERS = [ROOT / "benches", ROOT / "model", ROOT / "layout", ROOT / "flow", ROOT / "doc"]


def project_modules():
    return {path.stem: path for folder in FOLDERS for path in folder.glob("*.py")}


def imports(path, names):
    """Project modules that a file imports, at any depth of its code."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            found.update(alias.name.split(".")[0] for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.module and node.level == 0:
            found.add(node.module.split(".")[0])
    return sorted(found & names - {path.stem})


def graph():
    modules = project_modules()
    return {name: imports(path, set(modules)) for name, path in modules.items()}


def cycle(edges):
    """One import cycle as a list of modules, or None."""
    state = {}

    def visit(name, trail):
        state[name] = "open"
        for target in edges.get(name, []):
            if state.get(target) == "open":
                return trail[trail.index(target):] + [target]
            if target not in state:
                found = visit(target, trail + [target])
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


def test_no_module_imports_back():
    print("checking the import graph of", len(graph()), "modules")
    assert cycle(graph()) is None


def test_readers_and_timing_stand_alone():
    edges = graph()
    assert edges["waveform"] == []
    assert edges["cal_timing"] == []
    assert "logic" not in edges["measure"]


def test_cycle_finder_sees_a_cycle():
    assert cycle({"a": ["b"], "b": ["c"], "c": ["a"]}) == ["a", "b", "c", "a"]
    assert cycle({"a": ["b"], "b": [], "c": ["a"]}) is None

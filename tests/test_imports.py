import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "cliffgm"


def imports(text, modules):
    """The modules of the package that a source imports, at the top level or inside a function."""
    found = set()
    for node in ast.walk(ast.parse(text)):
        if isinstance(node, ast.ImportFrom):
            parts = (["cliffgm"] if node.level else []) + (node.module.split(".") if node.module else [])
            if parts[:1] != ["cliffgm"]:
                continue
            if len(parts) > 1:
                found.add(parts[1])
            else:
                found.update(alias.name for alias in node.names if alias.name in modules)
        elif isinstance(node, ast.Import):
            found.update(alias.name.split(".")[1] for alias in node.names if alias.name.startswith("cliffgm."))
    return found


def graph(folder):
    paths = sorted(Path(folder).glob("*.py"))
    if not paths:
        raise ValueError(f"no modules under {folder}")
    modules = {path.stem for path in paths}
    return {path.stem: imports(path.read_text(), modules) for path in paths}


def cycle(edges):
    """The modules of one import cycle, the first repeated at the end, or None."""
    state = {}

    def visit(module, path):
        state[module] = "open"
        path.append(module)
        for child in sorted(edges.get(module, ())):
            if state.get(child) == "open":
                return path[path.index(child):] + [child]
            if child not in state and (found := visit(child, path)):
                return found
        path.pop()
        state[module] = "done"
        return None

    for module in sorted(edges):
        if module not in state and (found := visit(module, [])):
            return found
    return None


def test_the_package_imports_no_cycle():
    edges = graph(PACKAGE)
    assert {"sizingfile", "sizing", "divider", "flow"} <= set(edges)
    found = cycle(edges)
    assert found is None, f"import cycle: {' -> '.join(found)}"


def package(folder, sources):
    for name, text in sources.items():
        (folder / f"{name}.py").write_text(text)
    return folder


def test_a_cycle_through_every_kind_of_import_fails(tmp_path):
    edges = graph(package(tmp_path, {"a": "from cliffgm import ROOT, b\n",
                                     "b": "def run():\n    from cliffgm.c import size\n",
                                     "c": "import cliffgm.a\n"}))
    assert edges == {"a": {"b"}, "b": {"c"}, "c": {"a"}}
    assert cycle(edges) == ["a", "b", "c", "a"]


def test_a_graph_without_a_cycle_passes(tmp_path):
    edges = graph(package(tmp_path, {"a": "from cliffgm import b, c\n", "b": "from cliffgm import c\n", "c": ""}))
    assert cycle(edges) is None


def test_a_garbled_or_missing_module_fails(tmp_path):
    with pytest.raises(ValueError, match="no modules"):
        graph(tmp_path)
    with pytest.raises(SyntaxError):
        graph(package(tmp_path, {"a": "from cliffgm import (b\n"}))

# ===========================================================================
# test_imports.py   Import graph of the miramp package
# ===========================================================================

import ast
import os
import subprocess
import sys

import pytest

PACKAGE = os.path.join(os.path.dirname(__file__), os.pardir, "miramp")


def modules(root=PACKAGE):
    """Dotted name and path of every module of the package."""
    found = {}
    for folder, _, files in os.walk(root):
        for file in files:
            if file.endswith(".py"):
                path = os.path.join(folder, file)
                parts = os.path.relpath(path, os.path.dirname(root))[:-3].split(os.sep)
                if parts[-1] == "__init__":
                    parts.pop()
                found[".".join(parts)] = path
    return found


def imports(path, known):
    """Package modules that one file imports, at any depth of the file."""
    with open(path) as handle:
        tree = ast.parse(handle.read(), path)
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.module:
            names = [node.module] + [f"{node.module}.{alias.name}" for alias in node.names]
        else:
            continue
        found |= {name for name in names if name in known}
    return found


def graph(root=PACKAGE):
    known = modules(root)
    return {name: imports(path, known) for name, path in known.items()}


def cycles(edges):
    """Pairs (a, b) where a reaches b and b reaches a."""
    def reach(start):
        seen, stack = set(), [start]
        while stack:
            for child in edges.get(stack.pop(), ()):
                if child not in seen:
                    seen.add(child)
                    stack.append(child)
        return seen
    reached = {name: reach(name) for name in edges}
    return sorted((a, b) for a in edges for b in reached[a] if a < b and a in reached[b])


def test_no_module_imports_itself_back():
    assert cycles(graph()) == []


def test_cycle_is_found_in_a_small_graph():
    assert cycles({"a": {"b"}, "b": {"c"}, "c": {"a"}, "d": {"a"}}) == [
        ("a", "b"), ("a", "c"), ("b", "c")]
    assert cycles({"a": {"b"}, "b": set()}) == []


def test_sizing_imports_no_block():
    for name, children in graph().items():
        if name.startswith("miramp.sizing"):
            assert not any(child.startswith("miramp.blocks") for child in children), name


def test_guard_ring_alone_loads_no_row_drawer():
    code = ("import sys, miramp.primitives.guard_ring; "
            "sys.exit('miramp.mosrow' in sys.modules)")
    assert subprocess.run([sys.executable, "-c", code]).returncode == 0


def test_function_level_import_is_seen(tmp_path):
    package = tmp_path / "miramp"
    package.mkdir()
    (package / "__init__.py").write_text("")
    (package / "first.py").write_text("def f():\n    from miramp.second import g\n")
    (package / "second.py").write_text("from miramp import first\n")
    assert cycles(graph(str(package))) == [("miramp.first", "miramp.second")]


def test_garbled_module_fails(tmp_path):
    package = tmp_path / "miramp"
    package.mkdir()
    (package / "__init__.py").write_text("")
    (package / "broken.py").write_text("def f(:\n")
    with pytest.raises(SyntaxError):
        graph(str(package))

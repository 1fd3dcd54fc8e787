"""Imports between the modules of snowfield run one way."""

import ast
import pathlib

PACKAGE = pathlib.Path(__file__).resolve().parent.parent / "snowfield"


def imported_modules(path, package="snowfield"):
    """Modules of the package that one source file imports, at any depth of the file."""
    names = set()
    for node in ast.walk(ast.parse(path.read_text(), filename=str(path))):
        if isinstance(node, ast.ImportFrom) and node.module == package:
            names.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.module and node.module.startswith(package + "."):
            names.add(node.module.split(".")[1])
        elif isinstance(node, ast.Import):
            names.update(alias.name.split(".")[1] for alias in node.names if alias.name.startswith(package + "."))
    return names


def import_graph(folder, package="snowfield"):
    modules = {path.stem: path for path in sorted(folder.glob("*.py"))}
    return {name: imported_modules(path, package) & modules.keys() for name, path in modules.items()}


def cycles(graph):
    """Every module that reaches itself through the imports, with one path back to it."""
    found = {}
    for start in graph:
        paths = [[start, name] for name in sorted(graph[start])]
        seen = set()
        while paths:
            path = paths.pop()
            if path[-1] == start:
                found[start] = path
                break
            if path[-1] in seen:
                continue
            seen.add(path[-1])
            paths.extend(path + [name] for name in sorted(graph[path[-1]]))
    return found


def test_no_module_imports_one_that_imports_it_back():
    graph = import_graph(PACKAGE)
    assert len(graph) > 10 and "post" in graph
    assert cycles(graph) == {}


def test_a_cycle_through_three_modules_is_found(tmp_path):
    (tmp_path / "first.py").write_text("from snowfield import second\n")
    (tmp_path / "second.py").write_text("import numpy\n\ndef late():\n    from snowfield.third import VALUE\n")
    (tmp_path / "third.py").write_text("import snowfield.first\n")
    (tmp_path / "alone.py").write_text("from snowfield import second\n")
    found = cycles(import_graph(tmp_path))
    assert sorted(found) == ["first", "second", "third"]
    assert found["first"] == ["first", "second", "third", "first"]


def test_one_way_imports_give_no_cycle(tmp_path):
    (tmp_path / "first.py").write_text("from snowfield import second, third\n")
    (tmp_path / "second.py").write_text("from snowfield import third\n")
    (tmp_path / "third.py").write_text("import math\n")
    assert cycles(import_graph(tmp_path)) == {}

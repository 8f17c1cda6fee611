"""Every module of belowrail imports, and no two import each other, even inside a function."""
import ast
import importlib
from pathlib import Path

import pytest

import belowrail

ROOT = Path(belowrail.__file__).parent


def modules(root, package):
    """{module name: path} of every .py file under root, the package's __init__ named as the package."""
    found = {}
    for path in sorted(root.rglob("*.py")):
        parts = list(path.relative_to(root).with_suffix("").parts)
        if parts[-1] == "__init__":
            parts.pop()
        found[".".join([package] + parts)] = path
    return found


def imported(name, path, known):
    """Modules of `known` that module `name` imports anywhere in its file, at the top or in a function."""
    tree = ast.parse(path.read_text(), str(path))
    own_package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            targets = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                base = own_package.split(".")
                base = base[:len(base) - (node.level - 1)]
                stem = ".".join(base + ([node.module] if node.module else []))
            else:
                stem = node.module
            # `from . import delay` names a module, `from .delay import FINAL_SHARE` a name in one
            targets = [f"{stem}.{alias.name}" if f"{stem}.{alias.name}" in known else stem for alias in node.names]
        else:
            continue
        for target in targets:
            # `import a.b.c` runs a, a.b and a.b.c; the nearest known one is the edge that matters
            while target and target not in known:
                target = target.rpartition(".")[0]
            if target and target != name:
                found.add(target)
    return found


def cycles(graph):
    """Every strongly connected set of two or more modules (Tarjan), each sorted, as a list."""
    index, low, stack, on_stack, found = {}, {}, [], set(), []

    def visit(node):
        index[node] = low[node] = len(index)
        stack.append(node)
        on_stack.add(node)
        for other in sorted(graph.get(node, ())):
            if other not in index:
                visit(other)
                low[node] = min(low[node], low[other])
            elif other in on_stack:
                low[node] = min(low[node], index[other])
        if low[node] == index[node]:
            component = []
            while True:
                other = stack.pop()
                on_stack.discard(other)
                component.append(other)
                if other == node:
                    break
            if len(component) > 1:
                found.append(sorted(component))

    for node in sorted(graph):
        if node not in index:
            visit(node)
    return found


def import_graph(root, package):
    known = modules(root, package)
    return {name: imported(name, path, known) for name, path in known.items()}


MODULES = sorted(modules(ROOT, "belowrail"))


@pytest.mark.parametrize("name", MODULES)
def test_every_module_imports(name):
    importlib.import_module(name)


def test_no_module_of_belowrail_is_in_an_import_cycle():
    graph = import_graph(ROOT, "belowrail")
    assert "belowrail.char.checks" in graph and "belowrail.mpr.series" in graph
    assert cycles(graph) == []


# ---- the walk itself, on packages written here

def _package(tmp_path, files):
    root = tmp_path / "pkg"
    for name, text in {"__init__.py": "", **files}.items():
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(text)
    return root


def test_an_import_inside_a_function_closes_a_cycle(tmp_path):
    root = _package(tmp_path, {"a.py": "from .b import thing\n",
                               "b.py": "thing = 1\n\ndef late():\n    from . import a\n    return a\n"})
    assert cycles(import_graph(root, "pkg")) == [["pkg.a", "pkg.b"]]


def test_a_cycle_through_three_modules_and_absolute_imports_is_found(tmp_path):
    root = _package(tmp_path, {"a.py": "import pkg.sub.b\n", "sub/__init__.py": "",
                               "sub/b.py": "from pkg.sub import c\n", "sub/c.py": "from ..a import x\n"})
    assert cycles(import_graph(root, "pkg")) == [["pkg.a", "pkg.sub.b", "pkg.sub.c"]]


def test_imports_one_way_are_no_cycle(tmp_path):
    root = _package(tmp_path, {"a.py": "from . import b\nfrom .b import c\nimport numpy\n", "b.py": "c = 1\n"})
    graph = import_graph(root, "pkg")
    assert graph["pkg.a"] == {"pkg.b"}
    assert cycles(graph) == []


def test_a_module_that_does_not_parse_fails(tmp_path):
    root = _package(tmp_path, {"a.py": "from . import\n"})
    with pytest.raises(SyntaxError):
        import_graph(root, "pkg")

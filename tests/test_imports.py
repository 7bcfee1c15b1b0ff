"""Import cycles of the package"""

import ast
import pathlib

import pytest

PACKAGE = pathlib.Path(__file__).resolve().parents[1] / "cesura"


class ImportGraphError(Exception):
    """A module of the package cannot be read."""


def module_names(package):
    """Return {dotted name: path} for every module and subpackage under package."""
    package = pathlib.Path(package)
    names = {}
    for path in sorted(package.rglob("*.py")):
        parts = (package.name,) + path.relative_to(package).with_suffix("").parts
        if parts[-1] == "__init__":
            parts = parts[:-1]
        names[".".join(parts)] = path
    return names


def _with_parents(name, modules):
    """Return name and every package above it, as far as they are modules of the package."""
    parts = name.split(".")
    return {".".join(parts[:k]) for k in range(1, len(parts) + 1)} & modules.keys()


def _base(module, path, node):
    """Return the module that a from-import names, resolving a relative one."""
    if not node.level:
        return node.module
    here = module.split(".")
    if path.name != "__init__.py":
        here = here[:-1]
    if node.level - 1 > len(here) - 1:
        raise ImportGraphError(f"{path}:{node.lineno}: relative import above the package")
    here = here[:len(here) - (node.level - 1)]
    return ".".join(here + ([node.module] if node.module else []))


def import_graph(package):
    """Return {module: modules of the package that it imports}, inside functions too.

    `from a.b import c` counts as an import of a.b and, where it is a module, of
    a.b.c. Every package above an imported module counts too, because Python runs
    it first. A module's import of itself is left out.
    """
    modules = module_names(package)
    graph = {}
    for module, path in modules.items():
        try:
            tree = ast.parse(path.read_text(), filename=str(path))
        except (SyntaxError, ValueError, UnicodeDecodeError) as error:
            raise ImportGraphError(f"{path} does not parse: {error}") from None
        targets = set()
        for node in ast.walk(tree):
            if isinstance(node, ast.Import):
                for alias in node.names:
                    targets |= _with_parents(alias.name, modules)
            elif isinstance(node, ast.ImportFrom):
                base = _base(module, path, node)
                targets |= _with_parents(base, modules)
                for alias in node.names:
                    targets |= {f"{base}.{alias.name}"} & modules.keys()
        graph[module] = targets - {module}
    return graph


def _components(graph):
    """Return the strongly connected components of graph (Tarjan), each as a sorted list."""
    index, low, stack, on_stack, found = {}, {}, [], set(), []

    def visit(node):
        index[node] = low[node] = len(index)
        stack.append(node)
        on_stack.add(node)
        for target in sorted(graph.get(node, ())):
            if target not in index:
                visit(target)
                low[node] = min(low[node], low[target])
            elif target in on_stack:
                low[node] = min(low[node], index[target])
        if low[node] == index[node]:
            component = []
            while True:
                member = stack.pop()
                on_stack.discard(member)
                component.append(member)
                if member == node:
                    break
            found.append(sorted(component))

    for node in sorted(graph):
        if node not in index:
            visit(node)
    return found


def _shortest_cycle(graph, start, members):
    """Return the shortest path from start back to start that stays inside members."""
    paths = {start: [start]}
    queue = [start]
    while queue:
        node = queue.pop(0)
        for target in sorted(graph[node] & members):
            if target == start:
                return paths[node] + [start]
            if target not in paths:
                paths[target] = paths[node] + [target]
                queue.append(target)
    raise AssertionError(f"{start} is in a component without a cycle through it")


def cycles(graph):
    """Return the shortest cycle through every module that is on one, each once.

    A cycle is a list of modules that starts and ends at its first module in name order.
    """
    found = []
    for component in _components(graph):
        if len(component) < 2:
            continue
        for start in component:
            cycle = _shortest_cycle(graph, start, set(component))[:-1]
            first = cycle.index(min(cycle))
            cycle = cycle[first:] + cycle[:first + 1]
            if cycle not in found:
                found.append(cycle)
    return found


def _package(root, sources):
    """Write a package named pkg under root from {relative path: source}."""
    package = root / "pkg"
    for relative, text in ({"__init__.py": ""} | sources).items():
        path = package / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return package


# Package

def test_the_package_has_no_import_cycle():
    graph = import_graph(PACKAGE)
    print(f"{len(graph)} modules, {sum(map(len, graph.values()))} imports of the package")
    found = cycles(graph)
    assert not found, "import cycles:\n" + "\n".join(" -> ".join(c) for c in found)


def test_the_amplifier_reads_its_sizes_and_not_the_studies():
    graph = import_graph(PACKAGE)
    assert "cesura.pga.sizes" in graph["cesura.pga.amplifier"]
    assert "cesura.sizing.switches" not in graph["cesura.pga.amplifier"]
    assert not {m for m in graph["cesura.cells"] if m.startswith("cesura.pga")}
    assert not [m for m, targets in graph.items() if "cesura.sizing.switches" in targets]


# Short cases

def test_a_pair_importing_each_other_is_a_cycle(tmp_path):
    package = _package(tmp_path, {"a.py": "from pkg import b\n",
                                  "b.py": "def f():\n    import pkg.a\n"})
    assert cycles(import_graph(package)) == [["pkg.a", "pkg.b", "pkg.a"]]


def test_a_chain_of_three_back_to_itself_is_a_cycle(tmp_path):
    package = _package(tmp_path, {"a.py": "from pkg.b import thing\n",
                                  "b.py": "from pkg import c\n",
                                  "c.py": "def f():\n    from pkg import a\n",
                                  "d.py": "from pkg import a\n"})
    assert cycles(import_graph(package)) == [["pkg.a", "pkg.b", "pkg.c", "pkg.a"]]


def test_an_import_through_a_subpackage_is_followed(tmp_path):
    package = _package(tmp_path, {"sub/__init__.py": "",
                                  "sub/x.py": "from ..y import z\n",
                                  "y.py": "import pkg.sub.x as x\n"})
    assert cycles(import_graph(package)) == [["pkg.sub.x", "pkg.y", "pkg.sub.x"]]


def test_a_package_that_imports_its_own_module_closes_a_cycle(tmp_path):
    package = _package(tmp_path, {"sub/__init__.py": "from pkg.sub import x\n",
                                  "sub/x.py": "from pkg import y\n",
                                  "y.py": "from pkg.sub import x\n"})
    assert cycles(import_graph(package)) == [["pkg.sub", "pkg.sub.x", "pkg.y", "pkg.sub"],
                                             ["pkg.sub.x", "pkg.y", "pkg.sub.x"]]


def test_an_acyclic_set_passes(tmp_path):
    package = _package(tmp_path, {"a.py": "from pkg import b, c\nimport os\n",
                                  "b.py": "from pkg.c import thing\n",
                                  "c.py": "import pkg\nthing = 1\n"})
    graph = import_graph(package)
    assert graph["pkg.a"] == {"pkg", "pkg.b", "pkg.c"}
    assert cycles(graph) == []


def test_a_module_that_does_not_parse_fails(tmp_path):
    package = _package(tmp_path, {"a.py": "from pkg import b\n", "b.py": "def f(:\n"})
    with pytest.raises(ImportGraphError, match="b.py does not parse"):
        import_graph(package)


def test_a_relative_import_above_the_package_fails(tmp_path):
    package = _package(tmp_path, {"a.py": "from ... import b\n"})
    with pytest.raises(ImportGraphError, match="above the package"):
        import_graph(package)

"""The model's modules import one another in a line: no module imports one that imports it back,
directly or through others, counting imports inside functions."""

import ast
import os

PACKAGE = os.path.join(os.path.dirname(__file__), "..", "model", "lewvane")


def local_imports(path, modules):
    """Names of the package's modules that the file at path imports anywhere in its body."""
    with open(path) as f:
        tree = ast.parse(f.read(), path)
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            for alias in node.names:
                parts = alias.name.split(".")
                if parts[0] == "lewvane" and len(parts) > 1:
                    found.add(parts[1])
        elif isinstance(node, ast.ImportFrom):
            if node.level == 0 and node.module and node.module.split(".")[0] == "lewvane":
                parts = node.module.split(".")
            elif node.level == 1:
                parts = ["lewvane"] + (node.module.split(".") if node.module else [])
            else:
                continue
            if len(parts) > 1:
                found.add(parts[1])
            else:
                found.update(alias.name for alias in node.names)
    return found & modules


def import_graph():
    names = sorted(n[:-3] for n in os.listdir(PACKAGE) if n.endswith(".py") and n != "__init__.py")
    modules = set(names)
    return {name: local_imports(os.path.join(PACKAGE, name + ".py"), modules) for name in names}


def cycle(graph):
    """One cycle of the graph as a list of names, or None."""
    state = {}

    def visit(name, trail):
        state[name] = "open"
        for other in sorted(graph[name]):
            if state.get(other) == "open":
                return trail[trail.index(other):] + [other]
            if other not in state:
                found = visit(other, trail + [other])
                if found:
                    return found
        state[name] = "done"
        return None

    for name in sorted(graph):
        if name not in state:
            found = visit(name, [name])
            if found:
                return found
    return None


def test_graph_sees_the_model():
    graph = import_graph()
    assert {"measure", "statistical", "budget", "linkmodel", "training"} <= set(graph)
    assert "measure" in graph["statistical"]
    assert {"budget", "measure"} <= graph["linkmodel"]


def test_cycle_finder_finds_a_circle():
    assert cycle({"a": {"b"}, "b": {"c"}, "c": {"a"}}) == ["a", "b", "c", "a"]
    assert cycle({"a": {"b"}, "b": set()}) is None


def test_model_modules_form_a_line():
    found = cycle(import_graph())
    assert found is None, "import cycle: " + " -> ".join(found)

# ---------------------------------------------------------------------
# test_imports.py    the package's import graph has no circle
# ---------------------------------------------------------------------
import ast
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent.parent / "jonvel"


def graph():
    """{module: {module it imports, at any depth of its body}} within jonvel."""
    names = {p.stem for p in PACKAGE.glob("*.py")}
    out = {}
    for path in PACKAGE.glob("*.py"):
        found = set()
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.ImportFrom) and node.module == "jonvel":
                found |= {a.name for a in node.names if a.name in names}
            elif isinstance(node, ast.ImportFrom) and node.module and node.module.startswith("jonvel."):
                found.add(node.module.split(".")[1])
            elif isinstance(node, ast.Import):
                found |= {a.name.split(".")[1] for a in node.names if a.name.startswith("jonvel.")}
        out[path.stem] = found - {path.stem}
    return out


def circle(edges):
    """One circle of the graph as a list of modules, or None."""
    state = {}

    def visit(node, trail):
        state[node] = "open"
        for nxt in sorted(edges.get(node, ())):
            if state.get(nxt) == "open":
                return trail[trail.index(nxt):] + [nxt]
            if nxt not in state:
                found = visit(nxt, trail + [nxt])
                if found:
                    return found
        state[node] = "done"
        return None

    for node in sorted(edges):
        if node not in state:
            found = visit(node, [node])
            if found:
                return found
    return None


def test_finder_sees_a_planted_circle():
    assert circle({"a": {"b"}, "b": {"c"}, "c": {"a"}}) == ["a", "b", "c", "a"]
    assert circle({"a": {"b"}, "b": set()}) is None


def test_runner_is_the_lowest_layer():
    edges = graph()
    assert edges["spice"] == set()
    assert "spice" in edges["search"]


def test_no_circle():
    assert circle(graph()) is None

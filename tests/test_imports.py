import ast
from pathlib import Path

PACKAGE = Path(__file__).resolve().parents[1] / "lipwend"


def module_name(path: Path) -> str:
    parts = path.relative_to(PACKAGE.parent).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imported(path: Path) -> set:
    """Modules of the package that a file imports, at any depth of its code."""
    here = module_name(path).split(".")
    package = here if path.name == "__init__.py" else here[:-1]
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom):
            base = package[:len(package) - node.level + 1] if node.level else []
            stem = base + (node.module.split(".") if node.module else [])
            for alias in node.names:
                found.add(".".join(stem + [alias.name]))
                found.add(".".join(stem))
        elif isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names)
    return found


def graph() -> dict:
    modules = {module_name(path): path for path in PACKAGE.rglob("*.py")}
    return {name: sorted(target for target in imported(path) if target in modules and target != name)
            for name, path in modules.items()}


def cycle(edges: dict):
    state = {}

    def visit(node, trail):
        state[node] = "open"
        for target in edges.get(node, ()):
            if state.get(target) == "open":
                return trail[trail.index(target):] + [target]
            if target not in state:
                found = visit(target, trail + [target])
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


def test_package_imports_form_no_circle():
    assert cycle(graph()) is None


def test_sizing_modules_share_one_module_below_them():
    edges = graph()
    for name in ("lipwend.choice", "lipwend.stageopt", "lipwend.outputbench"):
        assert "lipwend.size" not in edges[name]
        assert "lipwend.stagesize" in edges[name]


def test_circle_is_found_in_either_order():
    assert cycle({"a": ["b"], "b": ["a"]}) == ["a", "b", "a"]
    assert cycle({"b": ["a"], "a": ["b"]}) == ["a", "b", "a"]
    assert cycle({"a": ["b"], "b": ["c"], "c": []}) is None

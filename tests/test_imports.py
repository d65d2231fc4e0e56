import ast
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent.parent / "udalshift"


def modules() -> dict[str, Path]:
    out = {}
    for path in PACKAGE.rglob("*.py"):
        parts = path.relative_to(PACKAGE.parent).with_suffix("").parts
        name = ".".join(parts[:-1] if parts[-1] == "__init__" else parts)
        out[name] = path
    return out


def imports(name: str, path: Path, known: set) -> set[str]:
    """The project's modules that a module imports, at its top or inside a function."""
    base = name if path.name == "__init__.py" else name.rsplit(".", 1)[0]
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom):
            if node.level:
                parts = base.split(".")[:len(base.split(".")) - node.level + 1]
                module = ".".join(parts + ([node.module] if node.module else []))
            else:
                module = node.module or ""
            for alias in node.names:
                found.add(f"{module}.{alias.name}" if f"{module}.{alias.name}" in known else module)
        elif isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names)
    return {module for module in found if module in known and module != name}


def graph() -> dict[str, set[str]]:
    found = modules()
    return {name: imports(name, path, set(found)) for name, path in found.items()}


def cycle(edges: dict[str, set[str]]) -> list[str] | None:
    """A circle of imports, or None."""
    state: dict[str, int] = {}
    trail: list[str] = []

    def visit(node: str) -> list[str] | None:
        state[node] = 1
        trail.append(node)
        for other in sorted(edges[node]):
            if state.get(other) == 1:
                return trail[trail.index(other):] + [other]
            if other not in state and (found := visit(other)):
                return found
        state[node] = 2
        trail.pop()
        return None

    for node in sorted(edges):
        if node not in state and (found := visit(node)):
            return found
    return None


def test_no_module_imports_one_that_imports_it_back():
    assert cycle(graph()) is None


def test_the_errors_import_nothing_of_the_project():
    assert graph()["udalshift.errors"] == set()


def test_the_kit_modules_import_only_below_them():
    edges = graph()
    assert edges["udalshift.kit"] == {"udalshift.errors"}
    assert edges["udalshift.cdl_match"] == {"udalshift.errors"}
    assert edges["udalshift.finfet"] == {"udalshift.errors"}
    assert edges["udalshift.kit_cell"] == {"udalshift.errors", "udalshift.kit", "udalshift.cdl_match"}


def test_only_the_command_line_imports_the_commands():
    edges = graph()
    users = {name for name, imported in edges.items() if any(m.startswith("udalshift.commands") for m in imported)}
    assert users <= {"udalshift.cli"} | {name for name in edges if name.startswith("udalshift.commands")}


def test_the_cycle_finder_finds_a_circle():
    assert cycle({"a": {"b"}, "b": {"c"}, "c": {"a"}}) == ["a", "b", "c", "a"]
    assert cycle({"a": {"b"}, "b": set(), "c": {"a", "b"}}) is None

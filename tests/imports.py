"""The project modules a source file imports (for the independence tests of the benches)."""
import ast
import importlib.util


def imports(path) -> set:
    """Modules a file imports (`from package import module` names the module)."""
    out = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            out |= {a.name for a in node.names}
        elif isinstance(node, ast.ImportFrom):
            for a in node.names:
                sub = f"{node.module}.{a.name}"
                out.add(sub if importlib.util.find_spec(node.module).submodule_search_locations
                        and importlib.util.find_spec(sub) else node.module)
    return out

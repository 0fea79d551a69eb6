import ast
import pathlib

import pytest

BENCH = pathlib.Path(__file__).resolve().parent.parent / "bench"


def bench_imports(folder):
    """The modules of a folder that each of its modules imports, function-level imports included."""
    modules = {path.stem: path for path in sorted(pathlib.Path(folder).glob("*.py"))}
    if not modules:
        raise FileNotFoundError(f"{folder} holds no Python modules")
    graph = {}
    for name, path in modules.items():
        found = set()
        for node in ast.walk(ast.parse(path.read_text(), filename=str(path))):
            if isinstance(node, ast.Import):
                found.update(alias.name.split(".")[0] for alias in node.names)
            elif isinstance(node, ast.ImportFrom):
                if node.level or node.module is None:
                    raise ValueError(f"{path}: relative import at line {node.lineno}")
                found.add(node.module.split(".")[0])
        graph[name] = sorted(found & modules.keys())
    return graph


def circles(graph):
    """Every import circle found by a depth-first walk, each as its modules with the first repeated at the end."""
    found, state, path = [], {}, []

    def visit(name):
        state[name] = "open"
        path.append(name)
        for target in graph[name]:
            if state.get(target) == "open":
                found.append(path[path.index(target):] + [target])
            elif target not in state:
                visit(target)
        path.pop()
        state[name] = "done"

    for name in sorted(graph):
        if name not in state:
            visit(name)
    return found


def write_modules(folder, sources):
    for name, text in sources.items():
        (folder / f"{name}.py").write_text(text)


def test_bench_imports_run_in_no_circle():
    graph = bench_imports(BENCH)
    assert "spice_frame" in graph["loop_model"] and "spice_frame" in graph["ring_noise"]
    assert "ring_noise" in graph["loop_model"]
    assert graph["spice_frame"] == ["measure"]
    assert circles(graph) == []


def test_a_circle_through_a_function_level_import_is_found(tmp_path):
    write_modules(tmp_path, {
        "frame": "import math\n",
        "model": "import frame\n\n\ndef run():\n    import noise\n    return noise\n",
        "noise": "from model import run\nimport frame\n",
    })
    assert bench_imports(tmp_path) == {"frame": [], "model": ["frame", "noise"], "noise": ["frame", "model"]}
    assert circles(bench_imports(tmp_path)) == [["model", "noise", "model"]]


def test_a_longer_circle_is_found_from_either_end(tmp_path):
    assert circles({"a": ["b"], "b": ["c"], "c": ["a"]}) == [["a", "b", "c", "a"]]
    assert circles({"c": ["b"], "b": ["a"], "a": ["c"]}) == [["a", "c", "b", "a"]]
    assert circles({"a": ["a"]}) == [["a", "a"]]


def test_shared_imports_without_a_circle_pass():
    assert circles({"top": ["left", "right"], "left": ["base"], "right": ["base"], "base": []}) == []
    assert circles({"base": [], "right": ["base"], "left": ["base"], "top": ["right", "left"]}) == []


def test_unreadable_or_missing_modules_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench_imports(tmp_path)
    write_modules(tmp_path, {"broken": "import frame\ndef run(:\n"})
    with pytest.raises(SyntaxError):
        bench_imports(tmp_path)
    (tmp_path / "broken.py").write_text("from . import frame\n")
    with pytest.raises(ValueError, match="relative import"):
        bench_imports(tmp_path)

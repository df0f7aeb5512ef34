import ast
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent.parent / "lemclk"


def import_graph(texts, package="lemclk"):
    """Modules of the package that each module imports, at top level or inside a function."""
    graph = {}
    for name, text in texts.items():
        targets = set()
        for node in ast.walk(ast.parse(text)):
            if isinstance(node, ast.Import):
                for alias in node.names:
                    parts = alias.name.split(".")
                    if parts[0] == package and len(parts) > 1:
                        targets.add(parts[1])
            elif isinstance(node, ast.ImportFrom):
                parts = node.module.split(".") if node.module else []
                if node.level == 0 and parts[:1] != [package]:
                    continue
                inner = parts[1:] if node.level == 0 else parts
                if inner:
                    targets.add(inner[0])
                else:
                    targets.update(alias.name for alias in node.names)
        graph[name] = sorted(targets & set(texts) - {name})
    return graph


def find_cycle(graph):
    """One import cycle as a list of modules that starts and ends on the same one, or None."""
    state = {}
    for root in sorted(graph):
        if root in state:
            continue
        path, pending = [root], [iter(graph[root])]
        state[root] = "open"
        while pending:
            step = next(pending[-1], None)
            if step is None:
                state[path.pop()] = "done"
                pending.pop()
            elif state.get(step) == "open":
                return path[path.index(step):] + [step]
            elif step not in state:
                state[step] = "open"
                path.append(step)
                pending.append(iter(graph[step]))
    return None


def reachable(graph, start):
    seen, stack = set(), [start]
    while stack:
        for step in graph[stack.pop()]:
            if step not in seen:
                seen.add(step)
                stack.append(step)
    return seen


def package_graph():
    return import_graph({path.stem: path.read_text() for path in PACKAGE.glob("*.py")})


# the package

def test_package_has_no_import_cycle():
    graph = package_graph()
    assert "bench" in graph and "loop_bench" in graph["bench"]
    assert find_cycle(graph) is None


def test_measurements_never_reach_the_benches():
    graph = package_graph()
    assert "bench" not in reachable(graph, "loop_bench")
    assert not {"bench", "loop_bench"} & reachable(graph, "jitter")


# the checker on made-up modules

CHAIN = {
    "top": "import os\nfrom lemclk import middle, low\n",
    "middle": "def run():\n    from lemclk.low import say\n",
    "low": "import lemclk.spice as spice\n",
    "spice": "from pathlib import Path\n",
}


def test_checker_finds_no_cycle_in_a_chain():
    graph = import_graph(CHAIN)
    assert graph == {"top": ["low", "middle"], "middle": ["low"], "low": ["spice"], "spice": []}
    assert find_cycle(graph) is None


def test_checker_reports_a_planted_cycle():
    texts = dict(CHAIN, spice="def corners():\n    from . import top\n")
    assert find_cycle(import_graph(texts)) == ["low", "spice", "top", "low"]

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "jiskin"

# Stage folders in the order of the flow; a folder imports only itself and those before it
STAGES = ("common", "wire", "model", "sim", "ladder", "char", "driver", "bench", "sta")
SHARED = ("__init__", "kit", "pending", "plots")


def rank(parts: list[str]) -> int | None:
    """Place in the order: the shared top modules before every folder, cli after them all."""
    head = parts[0]
    if head in SHARED:
        return -1
    if head in STAGES:
        return STAGES.index(head)
    if head == "cli":
        return len(STAGES)
    return None


def imports(tree: ast.Module, parts: list[str], name: str):
    """Line and module path inside the package of each import of it, at any depth of the module."""
    folder = parts[:-1]
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            for alias in node.names:
                head, _, rest = alias.name.partition(".")
                if head == name and rest:
                    yield node.lineno, rest.split(".")
        elif isinstance(node, ast.ImportFrom):
            words = node.module.split(".") if node.module else []
            if node.level > len(folder) + 1:
                module = ["." * node.level] + words
            elif node.level:
                module = folder[:len(folder) - node.level + 1] + words
            elif words[0] == name:
                module = words[1:]
            else:
                continue
            for alias in node.names:
                target = module + [alias.name] if len(module) < 2 and alias.name != "*" else module
                if target:
                    yield node.lineno, target


def problems(package: Path) -> list[str]:
    """Each import in package that points down the order or outside it; a file that does not parse raises."""
    found = []
    for path in sorted(package.rglob("*.py")):
        parts = list(path.relative_to(package).with_suffix("").parts)
        source = rank(parts)
        for line, target in imports(ast.parse(path.read_text(), str(path)), parts, package.name):
            where = (f"{path.relative_to(package.parent)}:{line}: {package.name}.{'.'.join(parts)} imports "
                     f"{package.name}.{'.'.join(target)}")
            if source is None or rank(target) is None:
                found.append(f"{where}, and one of the two is in no place of the order")
            elif rank(target) > source:
                found.append(f"{where}, which comes later in the order")
    return list(dict.fromkeys(found))


def test_package_imports_follow_the_order():
    assert problems(PACKAGE) == []


def made_up(tmp_path: Path, files: dict[str, str]) -> Path:
    package = tmp_path / "jiskin"
    for name, text in files.items():
        (package / name).parent.mkdir(parents=True, exist_ok=True)
        (package / name).write_text(text)
    return package


@pytest.mark.parametrize("files, expected", [
    ({"wire/rl.py": "import os\n\n\ndef solve():\n    from jiskin.driver import model\n"},
     "jiskin/wire/rl.py:5: jiskin.wire.rl imports jiskin.driver.model, which comes later"),
    ({"char/run.py": "from jiskin import cli\n"}, "jiskin/char/run.py:1: jiskin.char.run imports jiskin.cli, which comes"),
    ({"kit.py": "from .wire import stack\n"}, "jiskin/kit.py:1: jiskin.kit imports jiskin.wire.stack, which comes"),
    ({"model/fit.py": "from jiskin.extra.parts import skin\n"},
     "jiskin/model/fit.py:1: jiskin.model.fit imports jiskin.extra.parts, and one of the two is in no place"),
])
def test_made_up_import_is_reported(tmp_path, files, expected):
    found = problems(made_up(tmp_path, files))
    assert len(found) == 1 and found[0].startswith(expected), found


def test_made_up_upward_imports_pass(tmp_path):
    files = {"driver/model.py": "import jiskin.kit\nfrom jiskin.common.pool import workers\nfrom ..wire import rl\n",
             "cli.py": "def main():\n    from jiskin.driver import model\n"}
    assert problems(made_up(tmp_path, files)) == []


def test_made_up_file_that_does_not_parse_fails(tmp_path):
    with pytest.raises(SyntaxError):
        problems(made_up(tmp_path, {"sim/mna.py": "def solve(:\n"}))

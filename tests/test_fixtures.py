import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_every_named_fixture_is_tracked():
    tracked = set(subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split())
    named = set()
    for source in (ROOT / "tests").glob("*.py"):
        named |= set(re.findall(r"tests/(?:fixtures|cases)/[\w.+-]+", source.read_text()))
    for source in (ROOT / "tests").glob("conftest.py"):
        named |= {f"tests/fixtures/{name}" for name in re.findall(r'FIXTURES / "([\w.+-]+)"', source.read_text())}
    assert named, "no fixture is named"
    missing = sorted(name for name in named if name not in tracked)
    assert not missing, f"fixtures not tracked by git: {missing}"

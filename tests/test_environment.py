import re
import tomllib
from importlib import metadata
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def pins(path):
    """Package name to version from a constraints file of name==version lines."""
    found = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = re.fullmatch(r"([A-Za-z0-9][A-Za-z0-9._-]*)==([A-Za-z0-9.+!_-]+)", line)
        if not match:
            raise ValueError(f"{path}:{number}: '{line}' is not a pin of the form name==version")
        name = normal(match.group(1))
        if name in found:
            raise ValueError(f"{path}:{number}: {match.group(1)} is pinned twice")
        found[name] = match.group(2)
    if not found:
        raise ValueError(f"{path} pins nothing")
    return found


def normal(name):
    return re.sub(r"[-_.]+", "-", name).lower()


def against_pins(pinned, installed):
    """Installed packages missing from the pins, and those installed at another version."""
    unpinned = sorted(name for name in installed if name not in pinned)
    moved = sorted(f"{name} {installed[name]} (pinned {pinned[name]})" for name in installed
                   if name in pinned and installed[name] != pinned[name])
    return unpinned, moved


def test_every_installed_package_is_pinned_at_its_version():
    installed = {normal(dist.metadata["Name"]): dist.version for dist in metadata.distributions()}
    installed.pop("dubsy")
    unpinned, moved = against_pins(pins(ROOT / "constraints.txt"), installed)
    assert not unpinned, f"installed but not in constraints.txt: {', '.join(unpinned)}"
    assert not moved, f"installed apart from its pin: {', '.join(moved)}"


def test_a_package_off_its_pin_or_without_one_is_named():
    pinned = {"numpy": "2.4.6", "pint": "0.25.3"}
    assert against_pins(pinned, {"numpy": "2.4.6", "pint": "0.25.3"}) == ([], [])
    assert against_pins(pinned, {"numpy": "2.4.7", "pint": "0.25.3"}) == ([], ["numpy 2.4.7 (pinned 2.4.6)"])
    assert against_pins(pinned, {"numpy": "2.4.6", "pint": "0.25.3", "scipy": "1.0"}) == (["scipy"], [])


def test_pytest_is_in_the_test_group_only():
    project = tomllib.loads((ROOT / "pyproject.toml").read_text())
    runtime = [normal(re.split(r"[<>=!~ \[;]", item)[0]) for item in project["project"]["dependencies"]]
    test = [normal(re.split(r"[<>=!~ \[;]", item)[0]) for item in project["project"]["optional-dependencies"]["test"]]
    assert "pytest" not in runtime
    assert "pytest" in test
    assert all(re.fullmatch(r"[A-Za-z0-9._-]+==[0-9.]+", item) for item in project["build-system"]["requires"])


@pytest.mark.parametrize("text, message", [
    ("numpy>=2\n", "not a pin"),
    ("numpy==2.4.6\nNumPy==2.4.6\n", "pinned twice"),
    ("# nothing\n", "pins nothing"),
])
def test_a_garbled_constraints_file_fails(tmp_path, text, message):
    path = tmp_path / "constraints.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        pins(path)

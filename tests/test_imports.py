"""Import rule of the package's step folders."""

import ast
import shutil
from pathlib import Path

import pytest

from epilay.paths import ROOT

# steps in order; a module may import from its own step, from epilay/ itself and from an earlier step
STEPS = ("generator", "models", "studies", "proof")
TOP_ANYTHING = {"epilay.cli"}


def module_name(package: Path, path: Path) -> str:
    parts = path.relative_to(package.parent).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imported(package: Path, path: Path) -> list[tuple[int, str]]:
    """Every epilay module that a file imports, by line, with relative imports resolved."""
    name = module_name(package, path)
    home = name.split(".")[:-1] if path.name != "__init__.py" else name.split(".")
    found = []
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            found += [(node.lineno, alias.name) for alias in node.names if alias.name.split(".")[0] == "epilay"]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                if node.level > len(home):
                    raise ValueError(f"{path}, line {node.lineno}: relative import leaves the package")
                base = home[:len(home) - node.level + 1]
                target = ".".join(base + ([node.module] if node.module else []))
            else:
                target = node.module or ""
            if target.split(".")[0] != "epilay":
                continue

            # from a package, each name may itself be a module
            for alias in node.names:
                candidate = f"{target}.{alias.name}"
                is_module = (package.parent / Path(*candidate.split("."))).with_suffix(".py").is_file() \
                    or (package.parent / Path(*candidate.split("."))).is_dir()
                found.append((node.lineno, candidate if is_module else target))
    return found


def step(module: str) -> int:
    """0 for epilay/ itself, then 1 for each step folder in order."""
    parts = module.split(".")
    return STEPS.index(parts[1]) + 1 if len(parts) > 1 and parts[1] in STEPS else 0


def breaches(package: Path) -> list[str]:
    """Imports that break the rule, each with its module, line and target."""
    found = []
    for path in sorted(package.rglob("*.py")):
        module = module_name(package, path)
        if module in TOP_ANYTHING:
            continue
        own = step(module)
        for line, target in imported(package, path):
            other = step(target)
            if (own == 0 and other != 0) or other > own:
                found.append(f"{module} (line {line}) imports {target}")
    return found


def cycles(package: Path) -> list[list[str]]:
    """Import cycles among the package's modules."""
    graph = {}
    for path in package.rglob("*.py"):
        graph[module_name(package, path)] = {target for _, target in imported(package, path)}
    found, state = [], {}

    def visit(module, trail):
        state[module] = "open"
        for target in sorted(graph.get(module, ())):
            if target not in graph:
                continue
            if state.get(target) == "open":
                found.append(trail[trail.index(target):] + [target])
            elif target not in state:
                visit(target, trail + [target])
        state[module] = "done"

    for module in sorted(graph):
        if module not in state:
            visit(module, [module])
    return found


def test_package_keeps_the_rule():
    print("imports: reading every module of epilay/")
    assert breaches(ROOT / "epilay") == []


def test_package_has_no_cycle():
    assert cycles(ROOT / "epilay") == []


def test_every_step_folder_defines_nothing():
    for folder in STEPS:
        assert (ROOT / "epilay" / folder / "__init__.py").read_text().strip() == "", folder


@pytest.mark.parametrize("module, line, target", [
    ("generator/fold.py", "from ..models import timing", "epilay.models.timing"),
    ("models/liberty.py", "from ..studies.taps import Template", "epilay.studies.taps"),
    ("studies/truth.py", "import epilay.proof.adder", "epilay.proof.adder"),
    ("library.py", "from .generator import template", "epilay.generator.template"),
])
def test_a_later_import_is_named(tmp_path, module, line, target):
    copy = tmp_path / "epilay"
    shutil.copytree(ROOT / "epilay", copy, ignore=shutil.ignore_patterns("__pycache__"))
    path = copy / module
    path.write_text(path.read_text() + f"\n{line}\n")
    name = module_name(copy, path)
    found = breaches(copy)
    assert len(found) == 1 and found[0].startswith(f"{name} (line ") and found[0].endswith(f"imports {target}"), found


def test_an_earlier_import_passes(tmp_path):
    copy = tmp_path / "epilay"
    shutil.copytree(ROOT / "epilay", copy, ignore=shutil.ignore_patterns("__pycache__"))
    path = copy / "proof" / "adder.py"
    path.write_text(path.read_text() + "\nfrom ..generator import template\nfrom ..studies import taps\n")
    assert breaches(copy) == []


def test_a_cycle_is_named(tmp_path):
    copy = tmp_path / "epilay"
    shutil.copytree(ROOT / "epilay", copy, ignore=shutil.ignore_patterns("__pycache__"))
    path = copy / "generator" / "geometry.py"
    path.write_text(path.read_text() + "\nfrom . import place\n")
    found = cycles(copy)
    assert found and all("epilay.generator.geometry" in cycle for cycle in found), found


def test_a_garbled_module_fails(tmp_path):
    copy = tmp_path / "epilay"
    shutil.copytree(ROOT / "epilay", copy, ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "models" / "timing.py").write_text("from . import (\n")
    with pytest.raises(SyntaxError):
        breaches(copy)


def test_an_escaping_relative_import_fails(tmp_path):
    copy = tmp_path / "epilay"
    shutil.copytree(ROOT / "epilay", copy, ignore=shutil.ignore_patterns("__pycache__"))
    path = copy / "models" / "timing.py"
    path.write_text(path.read_text() + "\nfrom ... import other\n")
    with pytest.raises(ValueError, match="leaves the package"):
        breaches(copy)

"""Stage front: deliberate faults live in the tests, never in the product.

No module under zith/ is named for a fault (damage*, fault*), and no function there takes a replacement
input for a damaged copy (a parameter named `given`, `damage`, `fault`, ...) or makes a copy without one
of its parts (`without`); every public function in tests/faults (and each of its modules) says on its
docstring's first line that it is a deliberate test fault. Each scan also runs on a copy damaged so
that it must report.
"""
import ast
import inspect
import shutil
from pathlib import Path

import pytest

from zith import catalogue, loopfree
from zith.char import kit_built

ZITH = catalogue.ROOT / "zith"
FAULTS = catalogue.ROOT / "tests" / "faults"
FAULT_WORDS = {"damage", "damaged", "damages", "fault", "faults", "inject", "doctored", "given"}
COPY_MAKERS = {"without"}      # a method that returns the object less one part: a must-fail copy
OPENING = "Deliberate test fault"


def _words(name: str) -> set:
    return set(name.lower().strip("_").split("_"))


def _parsed(folder: Path) -> list:
    """(path, module tree) of every .py file under folder; a file that does not parse is an error."""
    return [(path, ast.parse(path.read_text(), filename=str(path))) for path in sorted(folder.rglob("*.py"))]


def _functions(tree) -> list:
    return [n for n in ast.walk(tree) if isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef))]


def fault_code_in_product(folder: Path) -> list:
    """Where the product under `folder` holds fault-making code: a module named for a fault, a function
    named for one or named `without`, a parameter named for one. Nothing to scan is a problem too."""
    modules = _parsed(folder)
    if not modules:
        return [f"{folder}: no Python modules to scan"]
    problems = []
    for path, tree in modules:
        where = path.relative_to(folder)
        if _words(path.stem) & FAULT_WORDS:
            problems.append(f"{where}: a module named for a fault")
        for f in _functions(tree):
            if _words(f.name) & FAULT_WORDS or f.name in COPY_MAKERS:
                problems.append(f"{where}:{f.lineno}: function {f.name} makes a fault or a must-fail copy")
            args = f.args.posonlyargs + f.args.args + f.args.kwonlyargs
            for arg in [a.arg for a in args if _words(a.arg) & FAULT_WORDS]:
                problems.append(f"{where}:{f.lineno}: {f.name} takes `{arg}`, a replacement input for a damaged copy")
    return problems


def undeclared_faults(folder: Path) -> list:
    """The modules of `folder` and their public functions whose docstring's first line does not start
    with OPENING. No module is a problem too (the faults moved or lost)."""
    modules = _parsed(folder)
    if not modules:
        return [f"{folder}: no fault modules"]
    problems = []
    for path, tree in modules:
        where = path.relative_to(folder)
        if not (ast.get_docstring(tree) or "").startswith(OPENING):
            problems.append(f"{where}: module docstring does not open with {OPENING!r}")
        for f in tree.body:
            if isinstance(f, (ast.FunctionDef, ast.AsyncFunctionDef)) and not f.name.startswith("_") \
                    and not (ast.get_docstring(f) or "").startswith(OPENING):
                problems.append(f"{where}:{f.lineno}: {f.name}'s docstring does not open with {OPENING!r}")
    return problems


# ---------------------------------------------------------------- the product and the faults as they are

def test_no_fault_making_code_in_the_product():
    assert fault_code_in_product(ZITH) == []


def test_kit_built_equivalent_is_read_from_the_cell_data_only():
    taking = {name: list(inspect.signature(f).parameters)
              for name, f in inspect.getmembers(kit_built, inspect.isfunction)
              if f.__module__ == kit_built.__name__ and not name.startswith("_")}
    assert taking and all("given" not in params for params in taking.values()), taking


def test_loop_list_has_no_must_fail_copy():
    assert not hasattr(loopfree.Loops, "without")


def test_every_fault_in_the_tests_says_it_is_a_deliberate_test_fault():
    assert undeclared_faults(FAULTS) == []


# ---------------------------------------------------------------- each scan on a copy damaged to fail it

@pytest.fixture
def product_copy(tmp_path) -> Path:
    return Path(shutil.copytree(ZITH, tmp_path / "zith", ignore=shutil.ignore_patterns("__pycache__")))


@pytest.fixture
def faults_copy(tmp_path) -> Path:
    return Path(shutil.copytree(FAULTS, tmp_path / "faults", ignore=shutil.ignore_patterns("__pycache__")))


def test_scan_reports_a_damage_module_a_given_parameter_and_a_without_method(product_copy):
    (product_copy / "signoff" / "damage.py").write_text('"""Swaps two labels."""\n')
    kit = product_copy / "char" / "kit_built.py"
    kit.write_text(kit.read_text().replace("def wiring_problems(data: dict)",
                                           "def wiring_problems(data: dict, given: list = None)", 1))
    loops = product_copy / "loopfree.py"
    loops.write_text(loops.read_text().replace(
        '    output_pins: tuple        # "inst/pin" of every register output\n',
        '    output_pins: tuple        # "inst/pin" of every register output\n\n'
        '    def without(self, pin):\n        return self\n', 1))
    problems = fault_code_in_product(product_copy)
    assert len(problems) == 3, problems
    assert problems[0].startswith("char/kit_built.py:") and "`given`" in problems[0]
    assert problems[1].startswith("loopfree.py:") and "function without" in problems[1]
    assert problems[2] == "signoff/damage.py: a module named for a fault"


def test_scan_of_an_empty_product_fails(tmp_path):
    assert fault_code_in_product(tmp_path) == [f"{tmp_path}: no Python modules to scan"]


@pytest.mark.parametrize("module, docstring, changed, function", [
    ("layouts.py", '    """Deliberate test fault: exchanges the names of two pin labels',
     '    """Exchanges the names of two pin labels', "swap_labels"),                     # garbled
    ("loop_lists.py", '    """Deliberate test fault: the same list with one loop-closing pin left out."""\n',
     "", "pin_left_out"),                                                                # removed
])
def test_a_fault_whose_docstring_is_garbled_or_removed_is_reported(faults_copy, module, docstring, changed,
                                                                    function):
    path = faults_copy / module
    text = path.read_text()
    assert text.count(docstring) == 1
    path.write_text(text.replace(docstring, changed))
    problems = undeclared_faults(faults_copy)
    assert len(problems) == 1 and problems[0].startswith(f"{module}:") and function in problems[0], problems


def test_faults_moved_away_are_reported(tmp_path):
    assert undeclared_faults(tmp_path) == [f"{tmp_path}: no fault modules"]

import ast
import re
import shutil
from pathlib import Path

import pytest

from conftest import ROOT
from etalonlib.omissions import read_pending
from etalonlib.records import read_text

CASES = Path(__file__).parent / "cases" / "pending_misses"
ROW = re.compile(r"(?<![\w:])miss:[\w-]+:[\w-]+(?:[./][\w-]+)*")


def keyword(call, name):
    for item in call.keywords:
        if item.arg == name:
            return item.value
    return None


def is_xfail(node):
    return ((isinstance(node, ast.Attribute) and node.attr == "xfail")
            or (isinstance(node, ast.Name) and node.id == "xfail"))


def expected_failures(tests, pending):
    """Each expected failure in the test files of a folder with the rows its reason names, and
    the problems found."""
    rows = read_pending(pending)
    paths = sorted(Path(tests).glob("*.py"))
    found, problems = [], []
    if not paths:
        problems.append(f"{tests}: no test file")

    for path in paths:
        try:
            tree = ast.parse(read_text(path, "a test file"), filename=str(path))
        except (SyntaxError, ValueError) as error:
            problems.append(f"{path.name}: does not parse ({error})")
            continue

        # A mark used without a call has no arguments, so it cannot be strict
        calls = {id(node.func): node for node in ast.walk(tree) if isinstance(node, ast.Call)}
        marks = sorted(filter(is_xfail, ast.walk(tree)), key=lambda node: (node.lineno, node.col_offset))
        for node in marks:
            where = f"{path.name} line {node.lineno}"
            call = calls.get(id(node))
            strict = keyword(call, "strict") if call else None
            if not (isinstance(strict, ast.Constant) and strict.value is True):
                problems.append(f"{where}: xfail is not strict=True")
                continue
            reason = keyword(call, "reason")
            if not (isinstance(reason, ast.Constant) and isinstance(reason.value, str)):
                problems.append(f"{where}: xfail reason is not a literal string")
                continue
            keys = ROW.findall(reason.value)
            if not keys:
                problems.append(f"{where}: xfail reason names no miss:AREA:ITEM row")
            for key in keys:
                if key not in rows:
                    problems.append(f"{where}: {key} does not stand in {pending}")
            found += [(path.name, key) for key in keys]
    return found, problems


# THE PROJECT'S TESTS
def test_every_expected_failure_names_a_pending_row():
    _, problems = expected_failures(ROOT / "tests", ROOT / "signoff" / "pending")
    assert not problems, "\n".join(problems)


# THE CHECK ITSELF
def tree(tmp_path, *cases):
    folder = tmp_path / "tests"
    folder.mkdir()
    for case in cases:
        shutil.copy(CASES / f"{case}.py", folder / f"test_{case}.py")
    return folder


def test_named_rows_pass(tmp_path):
    found, problems = expected_failures(tree(tmp_path, "named"), CASES / "cases.pending")
    assert problems == []
    assert found == [("test_named.py", "miss:demo:named"), ("test_named.py", "miss:demo:param")]


@pytest.mark.parametrize("case, messages", [
    ("no_row", ["line 4: xfail reason names no miss:AREA:ITEM row"]),
    ("missing_row", ["line 4: miss:demo:absent does not stand in"]),
    ("computed_reason", ["line 6: xfail reason is not a literal string"]),
    ("not_strict", [f"line {line}: xfail is not strict=True" for line in (4, 9, 14, 20)]),
    ("garbled", ["does not parse"]),
])
def test_each_fault_is_reported(tmp_path, case, messages):
    found, problems = expected_failures(tree(tmp_path, "named", case), CASES / "cases.pending")
    assert len(problems) == len(messages)
    for problem, message in zip(problems, messages):
        assert problem.startswith(f"test_{case}.py") and message in problem
    assert ("test_named.py", "miss:demo:named") in found


def test_empty_tests_folder_fails(tmp_path):
    _, problems = expected_failures(tree(tmp_path), CASES / "cases.pending")
    assert problems == [f"{tmp_path / 'tests'}: no test file"]


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read the pending list"):
        expected_failures(tree(tmp_path, "named"), tmp_path / "pending")

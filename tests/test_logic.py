import pathlib
import re
import sys

import pytest

from benches import logic
from benches.logic import LogicError, parse

CASES = pathlib.Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# summary

def test_passing_log():
    assert parse(case("logic_pass.txt")) == {"checks": 1396, "failures": 0, "unknowns": 0, "cycles": 674}


def test_failures_and_unknowns_counted():
    assert parse(case("logic_failures.txt")) == {"checks": 1396, "failures": 3, "unknowns": 1, "cycles": 674}


@pytest.mark.parametrize("name, message", [
    ("logic_truncated.txt", "no summary"),
    ("logic_garbled.txt", "not the testbench's"),
    ("logic_cycle_bound.txt", "not the testbench's"),
])
def test_broken_logs_fail(name, message):
    with pytest.raises(LogicError, match=message):
        parse(case(name))


def test_empty_log_fails():
    with pytest.raises(LogicError, match="no summary"):
        parse("")


def test_summary_must_match_listed_failures():
    text = case("logic_failures.txt").replace("failures = 3", "failures = 2")
    with pytest.raises(LogicError, match="counts 2 failures and the log lists 3"):
        parse(text)
    text = case("logic_pass.txt").replace("failures = 0", "failures = 1")
    with pytest.raises(LogicError, match="counts 1 failures and the log lists 0"):
        parse(text)


def test_more_unknowns_than_failures_fails():
    with pytest.raises(LogicError, match="unknowns"):
        parse(case("logic_pass.txt").replace("unknowns = 0", "unknowns = 1"))


def test_two_summaries_fail():
    text = case("logic_pass.txt")
    summary = text.splitlines()[0]
    with pytest.raises(LogicError, match="2 summaries"):
        parse(summary + "\n" + text)


def test_missing_finish_fails():
    with pytest.raises(LogicError, match=re.escape("$finish")):
        parse(case("logic_pass.txt").splitlines()[0])


def test_no_checks_fails():
    with pytest.raises(LogicError, match="0 checks"):
        parse(case("logic_pass.txt").replace("checks = 1396", "checks = 0"))


def test_failure_after_summary_fails():
    lines = case("logic_failures.txt").splitlines()
    text = "\n".join(lines[1:4] + lines[:1] + lines[4:])
    with pytest.raises(LogicError, match="after the summary"):
        parse(text)


# tool runs

def test_tool_exit_fails(tmp_path):
    with pytest.raises(LogicError, match="exited with 3"):
        logic.run([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path, "tool")
    assert (tmp_path / "tool.log").is_file()


def test_tool_message_fails_unless_allowed(tmp_path):
    line = "/opt/kit/sg13g2_stdcell.v:103: sorry: ifnone with an edge-sensitive path is not supported."
    command = [sys.executable, "-c", f"import sys; print({line!r}, file=sys.stderr)"]
    assert logic.run(command, tmp_path, "tool", logic.IFNONE) == ""
    with pytest.raises(LogicError, match="sorry"):
        logic.run(command, tmp_path, "tool")


def test_run_folder_required(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(LogicError, match="SIGNOFF_DIR"):
        logic.measure()

# ----------------------------------------------------------------------------
# test_proof.py   fault-proof verdicts on stub signoff and make
# ----------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

from safesize import proof

STUBS = Path(__file__).parent / "cases" / "proof"


@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    shutil.copytree(STUBS / "project", root)
    return root


def prove(project, monkeypatch, config="signoff/proof.toml", **settings):
    """Run the proof on the stub project with the stubs' settings; returns (exit, clean line, fault line)."""
    settings = dict({"PROOF_REPORT": "pass.json"}, **settings)
    for name, value in settings.items():
        monkeypatch.setenv(name, value)
    code = proof.main(["--root", str(project), "--config", config,
                       "--signoff", f"{sys.executable} {STUBS / 'signoff_stub.py'}",
                       "--make", f"{sys.executable} {STUBS / 'make_stub.py'}"])
    lines = (project / "build" / "fault-proof" / "report.txt").read_text().splitlines()
    return code, lines[0], lines[1]


# ----------------------------------------------------------------------------
# Proven fault
# ----------------------------------------------------------------------------

def test_passing_fault_is_proven(project, monkeypatch):
    code, clean, line = prove(project, monkeypatch)
    assert code == 0
    assert clean.startswith("clean") and clean.endswith("passes")
    assert line.startswith("planted")
    assert "li.3 reported" in line and line.endswith("proven")


def test_only_faults_run_by_the_checker_are_proven(project, monkeypatch):
    prove(project, monkeypatch)
    names = sorted(path.name for path in (project / "build" / "fault-proof").iterdir() if path.is_dir())
    assert names == ["clean", "planted"]


# ----------------------------------------------------------------------------
# Faults that are not proven
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("settings, words", [
    ({"PROOF_REPORT": "drc_fail.json"},      "drc is fail"),
    ({"PROOF_REPORT": "lvs_missing.json"},   "lvs is missing"),
    ({"PROOF_REPORT": "garbled.json"},       "report.json can not be read"),
    ({"PROOF_REPORT": ""},                   "report.json is missing"),
    ({"config": "signoff/stale.toml"},       "does not apply"),
    ({"PROOF_BUILD_EXIT": "2"},              "can not be built"),
    ({"PROOF_CHECK_EXIT": "0"},              "make check exits 0, not with a failure"),
    ({"PROOF_CHECK_RULE": "m1.2"},           "does not report li.3"),
], ids=["drc-fails", "lvs-missing", "garbled-report", "missing-report", "stale-patch", "build-fails",
        "checker-passes", "another-rule"])
def test_fault_that_is_not_proven_fails(project, monkeypatch, settings, words):
    code, _, line = prove(project, monkeypatch, **settings)
    assert code == 1
    assert words in line


def test_checker_that_fails_the_clean_copy_fails(project, monkeypatch):
    code, clean, line = prove(project, monkeypatch, PROOF_CLEAN_EXIT="1")
    assert code == 1
    assert clean.startswith("clean") and "make check exits 1 with 0 violations on the clean copy" in clean
    assert line.endswith("proven")


# ----------------------------------------------------------------------------
# Pending items and stand-ins
# ----------------------------------------------------------------------------

def report_lines(project):
    return (project / "build" / "fault-proof" / "report.txt").read_text().splitlines()


def test_open_check_with_only_pending_items_is_a_pass(project, monkeypatch):
    code, _, line = prove(project, monkeypatch, PROOF_REPORT="pend_open.json")
    assert code == 0
    assert "drc pend" in line and line.endswith("proven")


def test_open_check_with_an_item_off_the_pending_list_fails(project, monkeypatch):
    code, _, line = prove(project, monkeypatch, PROOF_REPORT="open_new.json")
    assert code == 1
    assert "drc is open" in line


def tool_row(project, fault):
    with open(project / "signoff" / "pending", "a") as handle:
        handle.write(f"proof:faults:{fault}   tool: signoff names the failing item apart from the passing one\n")


@pytest.mark.parametrize("report, code, words", [
    ("drc_fail.json",  1, "drc fails buf_2"),
    ("open_new.json",  1, "drc fails buf_2"),
    ("pend_open.json", 1, "fails on no item outside the pending list"),
    ("",               1, "report.json is missing"),
], ids=["new-failure", "new-failure-beside-pending", "pending-only", "missing-report"])
def test_stand_in_needs_a_failure_off_the_pending_list(project, monkeypatch, report, code, words):
    tool_row(project, "island")
    result, _, _ = prove(project, monkeypatch, PROOF_REPORT=report)
    line = report_lines(project)[2]
    assert line.startswith("island") and words in line
    if words.startswith("drc fails"):
        assert line.endswith("proven")
    assert result == code


def test_stand_in_of_a_fault_outside_the_kit_checks_is_refused(project, monkeypatch):
    tool_row(project, "stale_view")
    for name, value in {"PROOF_REPORT": "pass.json"}.items():
        monkeypatch.setenv(name, value)
    assert proof.main(["--root", str(project), "--config", "signoff/proof.toml",
                       "--signoff", f"{sys.executable} {STUBS / 'signoff_stub.py'}",
                       "--make", f"{sys.executable} {STUBS / 'make_stub.py'}"]) == 2


def test_tool_row_of_an_unknown_fault_is_refused(project, monkeypatch):
    tool_row(project, "unlisted")
    monkeypatch.setenv("PROOF_REPORT", "pass.json")
    assert proof.main(["--root", str(project), "--config", "signoff/proof.toml",
                       "--signoff", f"{sys.executable} {STUBS / 'signoff_stub.py'}",
                       "--make", f"{sys.executable} {STUBS / 'make_stub.py'}"]) == 2


def test_missing_pending_list_is_refused(project, monkeypatch):
    (project / "signoff" / "pending").unlink()
    monkeypatch.setenv("PROOF_REPORT", "pass.json")
    assert proof.main(["--root", str(project), "--config", "signoff/proof.toml",
                       "--signoff", f"{sys.executable} {STUBS / 'signoff_stub.py'}",
                       "--make", f"{sys.executable} {STUBS / 'make_stub.py'}"]) == 2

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

def test_failing_drc_fails(project, monkeypatch):
    code, _, line = prove(project, monkeypatch, PROOF_REPORT="drc_fail.json")
    assert code == 1
    assert "drc is fail" in line


def test_missing_lvs_fails(project, monkeypatch):
    code, _, line = prove(project, monkeypatch, PROOF_REPORT="lvs_missing.json")
    assert code == 1
    assert "lvs is missing" in line


def test_garbled_report_fails(project, monkeypatch):
    code, _, line = prove(project, monkeypatch, PROOF_REPORT="garbled.json")
    assert code == 1
    assert "report.json can not be read" in line


def test_missing_report_fails(project, monkeypatch):
    code, _, line = prove(project, monkeypatch, PROOF_REPORT="")
    assert code == 1
    assert "report.json is missing" in line


def test_patch_that_does_not_apply_fails(project, monkeypatch):
    code, _, line = prove(project, monkeypatch, config="signoff/stale.toml")
    assert code == 1
    assert "does not apply" in line


def test_failing_build_fails(project, monkeypatch):
    code, _, line = prove(project, monkeypatch, PROOF_BUILD_EXIT="2")
    assert code == 1
    assert "can not be built" in line


def test_checker_that_passes_the_copy_fails(project, monkeypatch):
    code, _, line = prove(project, monkeypatch, PROOF_CHECK_EXIT="0")
    assert code == 1
    assert "make check exits 0, not with a failure" in line


def test_checker_that_names_another_rule_fails(project, monkeypatch):
    code, _, line = prove(project, monkeypatch, PROOF_CHECK_RULE="m1.2")
    assert code == 1
    assert "does not report li.3" in line


def test_checker_that_fails_the_clean_copy_fails(project, monkeypatch):
    code, clean, line = prove(project, monkeypatch, PROOF_CLEAN_EXIT="1")
    assert code == 1
    assert clean.startswith("clean") and "make check exits 1 with 0 violations on the clean copy" in clean
    assert line.endswith("proven")

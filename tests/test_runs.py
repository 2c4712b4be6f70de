# ----------------------------------------------------------------------------
# test_runs.py   ngspice runs in their own folders
# ----------------------------------------------------------------------------

import pytest

from safesize import runs


@pytest.fixture
def simulator(tmp_path, monkeypatch):
    """A stub ngspice, alone on PATH, that prints PRINTS and exits with CODE."""
    tools = tmp_path / "bin"
    tools.mkdir()
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")

    def make(prints, code=0):
        stub = tools / "ngspice"
        stub.write_text(f"#!/bin/sh\nprintf '%s\\n' '{prints}'\nexit {code}\n")
        stub.chmod(0o755)
        folder = tmp_path / "run"
        folder.mkdir(exist_ok=True)
        return folder
    return make


def test_a_clean_run_returns_its_log_and_keeps_it(simulator):
    folder = simulator("Note: Simulation executed from .control section")
    log = runs.batch(folder, "run.sp")
    assert "Simulation executed" in log
    assert (folder / "run.log").read_text() == log


def test_a_non_zero_exit_is_an_error(simulator):
    with pytest.raises(runs.RunError, match="ngspice exited with 1"):
        runs.batch(simulator("done", code=1), "run.sp")


@pytest.mark.parametrize("said", ["Error: unknown subckt: xdut", "doAnalyses: TRAN:  Timestep too small",
                                  "Error: no such vector v(y)", "tran simulation(s) aborted"])
def test_an_error_in_the_log_of_a_clean_exit_is_an_error(simulator, said):
    with pytest.raises(runs.RunError, match="ngspice said"):
        runs.batch(simulator(said), "run.sp")


def test_the_caller_chooses_the_error(simulator):
    class OwnError(Exception):
        pass
    with pytest.raises(OwnError):
        runs.batch(simulator("done", code=3), "run.sp", OwnError)


def test_no_ngspice_on_path_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(runs.RunError, match="not on PATH"):
        runs.batch(tmp_path, "run.sp")


def test_a_run_starts_from_signoffs_settings(simulator):
    folder = simulator("done")
    runs.batch(folder, "run.sp")
    lines = (folder / ".spiceinit").read_text().splitlines()
    assert "set ngbehavior=hsa" in lines
    assert "set num_threads=1" in lines
    assert "set ng_nomodcheck" in lines

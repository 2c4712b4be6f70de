# ----------------------------------------------------------------------------
# proof.py   planted DFM faults against the kit and the checker
# ----------------------------------------------------------------------------

import argparse
import json
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

CONFIG     = "signoff/safesize.toml"
PENDING    = "signoff/pending"
OUT        = Path("build/fault-proof")
CHECKER    = "make check"
KIT_CHECKS = ("drc", "lvs", "abutment")
FINDINGS   = Path("build/check/report.txt")
LEFT_OUT   = {"build", ".venv", ".git"}

# A report line that names a rule, and the checker's last line
RULE_LINE  = re.compile(r"^([a-z0-9]+\.[a-z0-9]+)\s")
SUMMARY    = re.compile(r"^check: \d+ cells, \d+ pairs, (\d+) violations in ")


class ProofError(ValueError):
    """A fault list or a report that the proof can not use."""


@dataclass
class Outcome:
    name:     str
    says:     str = ""
    verdicts: dict = field(default_factory=dict)
    exit:     str = "-"
    found:    str = "no report"
    rules:    set = field(default_factory=set)
    problems: list = field(default_factory=list)

    @property
    def proven(self):
        return not self.problems


# ----------------------------------------------------------------------------
# Fault list
# ----------------------------------------------------------------------------

def load_faults(config, names=None):
    """The [[fault]] entries judged by the checker, in the configuration's order."""
    try:
        with open(config, "rb") as handle:
            entries = tomllib.load(handle).get("fault", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ProofError(f"{config}: {error}") from None

    faults = [entry for entry in entries if entry.get("command") == CHECKER and "says" in entry]
    for entry in faults:
        missing = [key for key in ("name", "patch", "says") if not entry.get(key)]
        if missing:
            raise ProofError(f"{config}: a fault run by {CHECKER} has no {', '.join(missing)}")
    if names:
        unknown = sorted(set(names) - {entry["name"] for entry in faults})
        if unknown:
            raise ProofError(f"{config}: no fault run by {CHECKER} named {', '.join(unknown)}")
        faults = [entry for entry in faults if entry["name"] in names]
    if not faults:
        raise ProofError(f"{config}: no fault is run by {CHECKER}")
    return faults


# ----------------------------------------------------------------------------
# Copies and commands
# ----------------------------------------------------------------------------

def copy_project(root, dest):
    """Copy the project into dest, leaving out its build, environment and history."""
    def left_out(folder, entries):
        return [entry for entry in entries if Path(folder) == root and entry in LEFT_OUT]

    if dest.exists():
        shutil.rmtree(dest)
    shutil.copytree(root, dest, symlinks=True, ignore=left_out)


def run(words, cwd, log):
    """Run a command with its output in the log; the exit code, or None if it could not start."""
    log.write(f"$ {shlex.join(words)}\n")
    log.flush()
    try:
        code = subprocess.run(words, cwd=cwd, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL).returncode
    except OSError as error:
        log.write(f"{error}\n")
        return None
    log.write(f"exit {code}\n")
    log.flush()
    return code


def ending(code):
    return "no exit, it did not start" if code is None else f"exit {code}"


def make_words(text, make, venv):
    """Words of a build or test command, with make run on the parent's environment."""
    words = shlex.split(text)
    if words and words[0] == "make":
        words = make + words[1:] + [f"VENV={venv}"]
    return words


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def read_checks(path):
    """The checks of a signoff report.json, by name."""
    try:
        text = path.read_text()
    except OSError:
        raise ProofError(f"{path.name} is missing") from None
    try:
        checks = json.loads(text)["checks"]
    except (ValueError, KeyError, TypeError):
        raise ProofError(f"{path.name} can not be read") from None
    if not isinstance(checks, dict):
        raise ProofError(f"{path.name} has no checks")
    return checks


def new_failures(check):
    """Items of one check that do not pass and stand on no pending row."""
    items = check.get("items")
    if not isinstance(items, list) or not all(isinstance(item, dict) for item in items):
        raise ProofError("a check without a list of items")
    return [item.get("name", "?") for item in items
            if item.get("status") != "pass" and not item.get("pending")]


def kit_verdicts(path, checks=KIT_CHECKS):
    """Status of each named check in a signoff report.json. An open check whose every item
    that does not pass stands on a pending row is 'pend', which the proof accepts as a pass."""
    found = read_checks(path)
    verdicts = {}
    for name in checks:
        check = found.get(name)
        if not isinstance(check, dict):
            verdicts[name] = "missing"
            continue
        status = check.get("status", "none")
        if status == "open" and not new_failures(check):
            status = "pend"
        verdicts[name] = status
    return verdicts


def count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def read_findings(path):
    """Rules named in the checker's report and its count of violations; None for either it lacks."""
    try:
        lines = path.read_text().splitlines()
    except OSError:
        return None, None
    rules = {match.group(1) for match in map(RULE_LINE.match, lines) if match}
    totals = [int(match.group(1)) for match in map(SUMMARY.match, lines) if match]
    return rules, totals[-1] if totals else None


def judge_checker(outcome, copy, code, fails):
    """Record the checker's exit and report, and what is wrong with them.

    make exits 2 whenever a recipe fails, so a planted copy is judged by a
    non-zero exit with violations in the report, not by the checker's own 1.
    """
    outcome.exit = "none" if code is None else str(code)
    rules, total = read_findings(copy / FINDINGS)
    if rules is None:
        outcome.problems.append(f"{CHECKER} wrote no {FINDINGS}")
        return
    outcome.rules = rules
    outcome.found = "no summary" if total is None else count(total, "violation")
    if total is None:
        outcome.problems.append(f"{FINDINGS} has no summary line")
    if fails and code in (0, None):
        outcome.problems.append(f"{CHECKER} exits {outcome.exit}, not with a failure")
    if fails and total == 0:
        outcome.problems.append(f"{FINDINGS} holds no violation")
    if not fails and (code != 0 or total):
        outcome.problems.append(f"{CHECKER} exits {outcome.exit} with {outcome.found} on the clean copy")
    if outcome.says and outcome.says not in rules:
        outcome.problems.append(f"{CHECKER} does not report {outcome.says}")


# ----------------------------------------------------------------------------
# Proof of one fault
# ----------------------------------------------------------------------------

def plant(root, copy, fault, tools, log, outcome):
    """Copy the project, apply the fault's patch and build the copy; False, with the problem
    recorded, when either step fails."""
    copy_project(root, copy)
    if run(["patch", "-p1", "--batch", "--fuzz=0", "-i", fault["patch"]], copy, log) != 0:
        outcome.problems.append(f"patch {fault['patch']} does not apply")
        return False
    code = run(make_words(fault.get("build", "make cells"), tools.make, tools.venv), copy, log)
    if code != 0:
        outcome.problems.append(f"the copy can not be built ({ending(code)})")
        return False
    return True


def prove(root, out, fault, config, tools):
    """Plant a fault in a copy, and judge the kit's checks and the checker there."""
    outcome = Outcome(fault["name"], fault["says"])
    copy = out / fault["name"]
    with open(out / f"{fault['name']}.log", "w") as log:
        if not plant(root, copy, fault, tools, log, outcome):
            return outcome

        # kit checks
        report = Path("build/signoff") / Path(config).stem
        code = run(tools.signoff + ["run", config, "--only", ",".join(KIT_CHECKS), "-j", str(tools.jobs),
                                    "--out", str(report)], copy, log)
        try:
            outcome.verdicts = kit_verdicts(copy / report / "report.json")
        except ProofError as error:
            outcome.problems.append(f"signoff ({ending(code)}): {error}")
        for name, status in outcome.verdicts.items():
            if status not in ("pass", "pend"):
                outcome.problems.append(f"{name} is {status}")

        # checker
        judge_checker(outcome, copy, run(make_words(CHECKER, tools.make, tools.venv), copy, log), fails=True)
    return outcome


def load_stand_ins(config, pending):
    """The [[fault]] entries of kit checks that a 'tool:' row of the pending list takes from
    signoff, which the proof judges in its place."""
    try:
        with open(config, "rb") as handle:
            entries = tomllib.load(handle).get("fault", [])
        rows = Path(pending).read_text().splitlines()
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ProofError(f"{error}") from None
    prefix = f"{Path(config).stem}:faults:"
    tool_rows = {}
    for row in rows:
        words = row.split(None, 1)
        if len(words) == 2 and words[0].startswith(prefix) and words[1].startswith("tool:"):
            tool_rows[words[0][len(prefix):]] = words[1]
    faults = [entry for entry in entries if entry.get("name") in tool_rows]
    for entry in faults:
        check = str(entry.get("fails", "")).split(":")[0]
        if check not in KIT_CHECKS or not entry.get("patch"):
            raise ProofError(f"{config}: fault {entry['name']} has a tool row but no patch failing "
                             f"one of {', '.join(KIT_CHECKS)}")
    unknown = sorted(set(tool_rows) - {entry["name"] for entry in faults})
    if unknown:
        raise ProofError(f"{pending}: tool rows for no fault of {config}: {', '.join(unknown)}")
    return faults


def prove_stand_in(root, out, fault, config, tools):
    """Plant a fault in a copy, and require its kit check to fail on an item that no pending
    row holds."""
    check = fault["fails"].split(":")[0]
    outcome = Outcome(fault["name"])
    copy = out / fault["name"]
    with open(out / f"{fault['name']}.log", "w") as log:
        if not plant(root, copy, fault, tools, log, outcome):
            return outcome
        report = Path("build/signoff") / Path(config).stem
        code = run(tools.signoff + ["run", config, "--only", check, "-j", str(tools.jobs),
                                    "--out", str(report)], copy, log)
        try:
            checks = read_checks(copy / report / "report.json")
            if not isinstance(checks.get(check), dict):
                raise ProofError(f"report.json has no {check}")
            failing = new_failures(checks[check])
        except ProofError as error:
            outcome.problems.append(f"signoff ({ending(code)}): {error}")
            return outcome
        outcome.verdicts = {check: checks[check].get("status", "none")}
        outcome.found = f"{check} fails {', '.join(failing)}" if failing else f"no new {check} failure"
        if not failing:
            outcome.problems.append(f"{check} fails on no item outside the pending list")
    return outcome


def prove_clean(root, out, tools):
    """The checker on a copy without a fault, which must pass."""
    outcome = Outcome("clean")
    copy = out / "clean"
    copy_project(root, copy)
    with open(out / "clean.log", "w") as log:
        code = run(make_words("make cells", tools.make, tools.venv), copy, log)
        if code != 0:
            outcome.problems.append(f"the copy can not be built ({ending(code)})")
            return outcome
        judge_checker(outcome, copy, run(make_words(CHECKER, tools.make, tools.venv), copy, log), fails=False)
    return outcome


def line(outcome):
    """Kit verdicts, the checker's exit and finding, and the outcome of one copy."""
    verdicts = "  ".join(f"{name} {outcome.verdicts.get(name, '-'):<4}" for name in KIT_CHECKS)
    finding = f"check exit {outcome.exit}, {outcome.found}"
    if outcome.says:
        finding += f", {outcome.says} " + ("reported" if outcome.says in outcome.rules else "not reported")
    verdict = "FAILED: " + "; ".join(outcome.problems)
    if outcome.proven:
        verdict = "passes" if outcome.name == "clean" else "proven"
    return f"{outcome.name:<12} {verdicts}  {finding:<46} {verdict}"


def stand_in_line(outcome):
    """Verdict of a fault whose kit check the proof judges in signoff's place."""
    verdict = "proven" if outcome.proven else "FAILED: " + "; ".join(outcome.problems)
    return f"{outcome.name:<16} stand-in for signoff's faults check, {outcome.found:<40} {verdict}"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

@dataclass
class Tools:
    signoff: list
    make:    list
    venv:    str
    jobs:    int


def add_arguments(parser):
    parser.add_argument("names", nargs="*", help="faults to prove (default: every one run by make check)")
    parser.add_argument("--config", default=CONFIG, help="signoff configuration holding the faults")
    parser.add_argument("--pending", default=PENDING,
                        help="pending list whose 'tool:' fault rows name the faults proven here")
    parser.add_argument("--root", default=".", help="project root")
    parser.add_argument("--signoff", default=os.environ.get("SAFESIZE_SIGNOFF", "signoff"),
                        help="signoff command (default: $SAFESIZE_SIGNOFF or signoff)")
    parser.add_argument("--make", default=os.environ.get("SAFESIZE_MAKE", "make"),
                        help="make command (default: $SAFESIZE_MAKE or make)")
    parser.add_argument("--venv", default=None, help="virtual environment of the copies (default: ROOT/.venv)")
    parser.add_argument("--jobs", type=int, default=2, help="cores given to signoff")


def run_proof(args):
    """Prove every fault run by the checker, after the checker passes a clean copy."""
    start = time.monotonic()
    root = Path(args.root).resolve()
    try:
        faults = load_faults(root / args.config, args.names)
    except ProofError as error:
        print(f"fault-proof: {error}", file=sys.stderr)
        return 2
    tools = Tools(shlex.split(args.signoff), shlex.split(args.make),
                  str(Path(args.venv).absolute() if args.venv else root / ".venv"), args.jobs)

    try:
        stand_ins = [] if args.names else load_stand_ins(root / args.config, root / args.pending)
    except ProofError as error:
        print(f"fault-proof: {error}", file=sys.stderr)
        return 2

    folder = root / OUT
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    outcomes = [prove_clean(root, folder, tools)]
    lines.append(line(outcomes[0]))
    print(lines[-1], flush=True)
    for fault in faults:
        outcomes.append(prove(root, folder, fault, args.config, tools))
        lines.append(line(outcomes[-1]))
        print(lines[-1], flush=True)
    for fault in stand_ins:
        outcomes.append(prove_stand_in(root, folder, fault, args.config, tools))
        lines.append(stand_in_line(outcomes[-1]))
        print(lines[-1], flush=True)

    failed = sum(not outcome.proven for outcome in outcomes)
    lines.append(f"fault-proof: {count(len(faults), 'fault')}, {count(len(stand_ins), 'stand-in')} "
                 f"and the clean copy, {failed} failed in {time.monotonic() - start:.0f} s")
    print(lines[-1])
    (folder / "report.txt").write_text("\n".join(lines) + "\n")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="safesize fault-proof",
                                     description="plant the DFM faults and judge the kit and the checker")
    add_arguments(parser)
    return run_proof(parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())

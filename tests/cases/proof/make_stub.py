# ----------------------------------------------------------------------------
# make_stub.py   make of the stub project in the fault-proof tests
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

# Exit codes and finding of the checker on the clean and the planted copy,
# and of the planted copy's build, set by each test
CLEAN_EXIT = int(os.environ.get("PROOF_CLEAN_EXIT", "0"))
BUILD_EXIT = int(os.environ.get("PROOF_BUILD_EXIT", "0"))
CHECK_EXIT = int(os.environ.get("PROOF_CHECK_EXIT", "1"))
CHECK_RULE = os.environ.get("PROOF_CHECK_RULE", "li.3")

targets = [word for word in sys.argv[1:] if "=" not in word and not word.startswith("-")]
planted = Path("state.txt").read_text().strip() == "planted"

if targets == ["cells"]:
    sys.exit(BUILD_EXIT if planted else 0)

if targets == ["check"]:
    report = Path("build/check/report.txt")
    report.parent.mkdir(parents=True, exist_ok=True)
    findings = [f"{CHECK_RULE:<12} cell buf_2  (2.175, 2.045)  li1 spacing 0.185 um under 0.200 um"]
    findings = findings if planted else []
    lines = findings + [f"check: 1 cells, 4 pairs, {len(findings)} violations in 0.1 s"]
    report.write_text("\n".join(["# stub report", "rule table  tech/rules.csv", ""] + lines) + "\n")
    print("\n".join(lines))
    sys.exit(CHECK_EXIT if planted else CLEAN_EXIT)

sys.exit(f"make_stub: no target {' '.join(targets)}")

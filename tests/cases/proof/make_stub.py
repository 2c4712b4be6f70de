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
    lines = [f"{CHECK_RULE} buf_2 li1 space 0.185 um at (2.175, 2.045)"] if planted else []
    report.write_text("".join(line + "\n" for line in lines))
    print("".join(line + "\n" for line in lines) + f"check: 1 cells, 0 pairs, {len(lines)} violations in 0 s")
    sys.exit(CHECK_EXIT if planted else CLEAN_EXIT)

sys.exit(f"make_stub: no target {' '.join(targets)}")

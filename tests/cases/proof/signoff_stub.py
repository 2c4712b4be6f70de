# ----------------------------------------------------------------------------
# signoff_stub.py   signoff run of the fault-proof tests
# ----------------------------------------------------------------------------

import argparse
import os
import shutil
import sys
from pathlib import Path

CASES = Path(__file__).parent

parser = argparse.ArgumentParser()
parser.add_argument("command")
parser.add_argument("config")
parser.add_argument("--only")
parser.add_argument("-j")
parser.add_argument("--out")
args = parser.parse_args()

# The report case is named by each test, and none is written without one.
out = Path(args.out)
if out.exists():
    shutil.rmtree(out)
out.mkdir(parents=True)
case = os.environ.get("PROOF_REPORT", "")
if case:
    shutil.copy(CASES / case, out / "report.json")
sys.exit(0)

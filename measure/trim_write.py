"""Trim write bench"""

import re
import sys
from pathlib import Path

from measure import post
from measure.tables import BenchError, TableError
from model.bank import reset_code
from model.bench import SPICEINIT, environment, simulate

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "trim_write"
REGISTER = ROOT / "build" / "rtl" / "trim_reg.vvp"

# Code written. Every pin changes from the reset code 7, and the AC phase error at 2 GHz
# moves by 7.6 deg at tt, against 9.7 deg for code 31, which changes two pins only.
WRITE_CODE = 24

# Largest transient step, 25 points a cycle of the 2 GHz tone
MAX_STEP = "20p"


def refuse_cosim_messages(folder, log):
    """Refuse a run in which d_cosim or Icarus reported anything."""
    text = (folder / log).read_text()
    messages = [line for line in text.splitlines() if re.search(r"Message:|VVP|d_cosim|can not be|Unable to", line)]
    if messages:
        raise BenchError(f"{log}: {messages[0].strip()}")


def run(folder):
    if not REGISTER.is_file():
        raise BenchError(f"{REGISTER} is missing, make rtl builds it")
    (folder / ".spiceinit").write_text(SPICEINIT)
    values = {"CODE": WRITE_CODE, "RESET_CODE": reset_code(), "VVP": REGISTER, "MAX_STEP": MAX_STEP}

    print(f"simulating the balun at 2 GHz with the pins held at codes {values['RESET_CODE']} and {WRITE_CODE}", flush=True)
    simulate("ac.sp", folder, DECKS, values, "trim_write_ac.sp")
    print(f"simulating trim_reg writing code {WRITE_CODE} and reading it back", flush=True)
    simulate("tran.sp", folder, DECKS, values, "trim_write_tran.sp")
    refuse_cosim_messages(folder, "trim_write_tran.log")
    post.trim_write(folder)


def main():
    try:
        run(Path(environment("SIGNOFF_DIR")))
    except (BenchError, TableError, ValueError) as error:
        print(f"error: trim_write: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

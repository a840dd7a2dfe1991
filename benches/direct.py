#!/usr/bin/env python3
# ------------------------------------------------------------------
# direct.py: gmin and source stepping in an ngspice run log
# ------------------------------------------------------------------
#
# Run by signoff after each run of a deck (post = ...): reads run.log in
# $SIGNOFF_DIR and prints gmin_steps, the number of operating points that
# fell back from Newton's method to gmin or source stepping.

import os
import re
import sys
from pathlib import Path

FALLBACK = re.compile(r"^\s*Note: Starting (dynamic gmin|true gmin|source) stepping", re.I | re.M)
DONE     = re.compile(r"^\s*No\. of Data Rows\s*:", re.M)


def fallbacks(text):
    """Operating points solved by stepping; a log that never finished an analysis has no count."""
    if not DONE.search(text):
        raise ValueError("the run log holds no finished analysis")
    return len(FALLBACK.findall(text))


def main(argv=None):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("direct: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        count = fallbacks(Path(folder, "run.log").read_text())
    except (OSError, ValueError) as error:
        print(f"direct: {error}", file=sys.stderr)
        return 2
    print(f"gmin_steps = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

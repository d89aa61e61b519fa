#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim_summary.py   Table of the trim sweep, best code per process
# ----------------------------------------------------------------------------
"""Usage: trim_summary.py SWEEP_FOLDER CORNER [CORNER ...]

Reads the trim_sweep bench runs that scripts/trim_sweep.sh left under
SWEEP_FOLDER/spec/trim_sweep/ and prints one line a corner and code, then
the code with the smallest channel 1 to 3 difference at each corner. Any
code without a figure fails the summary.
"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))

import lomeas  # noqa: E402
import post  # noqa: E402

CODES = range(8)


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    sweep = argv[1]
    print("corner code ch1_i_mvppd ch3_i_mvppd ch1_q_mvppd ch3_q_mvppd balance_db")
    best = {}
    for corner in argv[2:]:
        for code in CODES:
            folder = os.path.join(sweep, "spec", "trim_sweep", f"{corner}_temp_27.0_trim_force_{code}.0")
            try:
                figures = post.trim(folder)
            except lomeas.MeasureError as error:
                print(f"trim_summary.py: {corner} code {code}: {error}", file=sys.stderr)
                return 1
            print(f"{corner} {code} {figures['ch1_i_mvppd']:.1f} {figures['ch3_i_mvppd']:.1f} "
                  f"{figures['ch1_q_mvppd']:.1f} {figures['ch3_q_mvppd']:.1f} {figures['balance_db']:.3f}")
            if corner not in best or figures["balance_db"] < best[corner][1]:
                best[corner] = (code, figures["balance_db"])
    for corner, (code, balance) in best.items():
        print(f"best {corner} code {code} balance_db {balance:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
# ======================================================================
# record_samples.py  table of a bench's figures over mismatch samples
# ======================================================================
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from anctri.records import figures  # noqa: E402

NAMES = ("hd2_dbc", "hd3_dbc", "dsw_ns", "dsw_area_ns", "dpn_ns", "good_cycles")


def main() -> int:
    if len(sys.argv) != 2:
        print("usage: record_samples.py BENCH_FOLDER", file=sys.stderr)
        return 2
    runs = sorted(Path(sys.argv[1]).glob("*sample_*"),
                  key=lambda path: int(re.search(r"sample_(\d+)", path.name).group(1)))
    if not runs:
        print(f"record_samples: no sample runs under {sys.argv[1]}", file=sys.stderr)
        return 1
    print("sample " + " ".join(NAMES))
    missing = 0
    for run in runs:
        # The deck prints some figures and the bench's post script the rest
        found = {}
        for log in ("run.log", "post.log"):
            if (run / log).is_file():
                found.update({name: value for name, value in figures(run / log).items() if name in NAMES})
        missing += len(found) < len(NAMES)
        sample = re.search(r"sample_(\d+)", run.name).group(1)
        print(sample + " " + " ".join(found.get(name, "none") for name in NAMES))
    print(f"{len(runs)} samples, {missing} with figures missing")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ======================================================================
# stress_post.py  largest VGS, VGD and VDS of the switching HV devices
# ======================================================================
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from anctri.measure import WaveformError  # noqa: E402
from anctri.stress import DEVICES, NETS, extremes, stress, stress_columns  # noqa: E402


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("stress_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        columns = stress_columns(Path(folder) / "stress.txt")
        figures = stress(columns, DEVICES)
        figures.update(extremes(columns, NETS))
    except (WaveformError, KeyError) as error:
        print(f"stress_post: {error}", file=sys.stderr)
        return 1

    # ngspice's own count, from the deck's rusage
    log = Path(folder) / "run.log"
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.]+)", log.read_text()) \
        if log.is_file() else []
    if len(found) != 1:
        print(f"stress_post: {len(found)} analysis times in {log}", file=sys.stderr)
        return 1
    figures["cpu_s"] = float(found[0])

    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ======================================================================
# burst_post.py  figures of the burst bench from its waveform
# ======================================================================
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from anctri.measure import MeasureError, WaveformError, measure_burst, read_wrdata  # noqa: E402


def main() -> int:
    parser = argparse.ArgumentParser(description="Print the figures of one burst waveform.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--file", default="burst.txt", help="wrdata file in the run folder")
    parser.add_argument("--cycles", type=int, default=8, help="cycles in the burst")
    parser.add_argument("--dwell", type=int, default=2, help="mid-level dwell in phases")
    options = parser.parse_args()

    path = Path(options.file)
    if not path.is_absolute():
        if not options.dir:
            print("burst_post: SIGNOFF_DIR is not set and no --dir was given", file=sys.stderr)
            return 2
        path = Path(options.dir) / path

    try:
        figures = measure_burst(read_wrdata(path), options.cycles, options.dwell).figures()
    except (WaveformError, MeasureError) as error:
        print(f"burst_post: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{round(value, 3) + 0.0:.3f}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

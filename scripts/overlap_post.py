#!/usr/bin/env python3
# ======================================================================
# overlap_post.py  figures of the overlap bench
# ======================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from anctri.measure import MeasureError, WaveformError  # noqa: E402
from anctri.overlap import hold_events, longest_overlap, read_overlap, turn_on_waits  # noqa: E402

# The deck's schedule: three releases and two trips of the clamp
RELEASES = 3
TRIPS = 2


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("overlap_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        columns = read_overlap(Path(folder) / "overlap.txt")
        overlap, pair = longest_overlap(columns)
        wait, misses = turn_on_waits(columns)
        releases, trips = hold_events(columns)
    except (WaveformError, MeasureError) as error:
        print(f"overlap_post: {error}", file=sys.stderr)
        return 1
    if (releases, trips) != (RELEASES, TRIPS):
        print(f"overlap_post: the clamp released {releases} and tripped {trips} times, "
              f"the schedule needs {RELEASES} and {TRIPS}", file=sys.stderr)
        return 1

    print(f"overlap_ns = {overlap * 1e9:.4f}")
    print(f"longest overlap: {pair}", file=sys.stderr)
    print(f"turn_on_wait_max_ns = {wait * 1e9:.3f}")
    print(f"missed_turn_ons = {misses}")
    print(f"releases = {releases}")
    print(f"trips = {trips}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ======================================================================
# record_trim.py  production trim record and HD2 histogram
# ======================================================================
import re
import statistics
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from anctri.records import figures  # noqa: E402

NAMES = ("hd2_before_dbc", "predicted_up", "predicted_dn", "code_up", "code_dn", "hd2_dbc",
         "hd3_dbc", "runs", "channel_runs", "model_error_db")
LIMIT = -40.0
ORDER = ("tt", "ss_cold", "ss_hot", "ff_hot")


def reason(log: Path) -> str:
    if not log.is_file():
        return "no command log"
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()]
    errors = [line for line in lines if line.startswith("trim_bench:")]
    return errors[-1] if errors else (lines[-1] if lines else "empty command log")


def runs(folders: list[Path]) -> list[tuple[str, str, Path]]:
    """(corner, seed, folder) of each run; the nominal run has no seed"""
    found = []
    for bench in folders:
        for folder in sorted(bench.iterdir()):
            if not folder.is_dir():
                continue
            match = re.fullmatch(r"(\w+?)(?:_sample_(\d+))?", folder.name)
            if match:
                found.append((match.group(1), match.group(2) or "nominal", folder))
    return sorted(found, key=lambda run: (ORDER.index(run[0]) if run[0] in ORDER else len(ORDER), run[0],
                                          run[1] != "nominal", int(run[1]) if run[1].isdigit() else 0))


def spread(values: list[float]) -> str:
    if not values:
        return "none"
    sigma = statistics.stdev(values) if len(values) > 1 else 0.0
    return (f"mean {statistics.mean(values):.1f}, sigma {sigma:.1f}, "
            f"{min(values):.1f} to {max(values):.1f} dBc")


def main() -> int:
    if len(sys.argv) < 5:
        print("usage: record_trim.py COMMIT RECORD PNG BENCH_FOLDER...", file=sys.stderr)
        return 2
    commit, record, picture = sys.argv[1], Path(sys.argv[2]), Path(sys.argv[3])
    benches = [Path(name) for name in sys.argv[4:]]
    missing = [str(bench) for bench in benches if not bench.is_dir()]
    if missing:
        print(f"record_trim: no bench folder {', '.join(missing)}", file=sys.stderr)
        return 1

    lines = ["production trim from the model's code pair on fixed-seed mismatch samples, "
             f"extracted channel, made by make trim on commit {commit}",
             "seed is the sample's mismatch seed; nominal is the run without mismatch",
             "corner seed " + " ".join(NAMES)]
    table: dict[str, dict[str, list[float]]] = {}
    failed = 0
    for corner, seed, folder in runs(benches):
        found = figures(folder / "command.log") if (folder / "command.log").is_file() else {}
        entry = table.setdefault(corner, {"before": [], "after": [], "hd3": [], "runs": [], "failed": 0})
        if any(name not in found for name in NAMES):
            failed += 1
            entry["failed"] += 1
            lines.append(f"{corner} {seed} failed: {reason(folder / 'command.log')}")
            continue
        lines.append(f"{corner} {seed} " + " ".join(found[name] for name in NAMES))
        if seed != "nominal":
            entry["before"].append(float(found["hd2_before_dbc"]))
            entry["after"].append(float(found["hd2_dbc"]))
            entry["hd3"].append(float(found["hd3_dbc"]))
            entry["runs"].append(int(found["runs"]))

    lines.append("")
    for corner, entry in table.items():
        over = sum(value > LIMIT for value in entry["after"])
        lines.append(f"{corner}: {len(entry['after'])} samples trimmed, {entry['failed']} failed")
        lines.append(f"  HD2 before trim (mid codes): {spread(entry['before'])}")
        lines.append(f"  HD2 after trim:              {spread(entry['after'])}, {over} above {LIMIT:.0f} dBc")
        lines.append(f"  HD3 after trim:              worst {max(entry['hd3']):.1f} dBc")
        lines.append(f"  search runs: {', '.join(str(count) for count in entry['runs'])}")
    lines.append(f"{failed} runs failed")
    record.write_text("\n".join(lines) + "\n")

    # histogram of the samples, before and after
    figure, axis = plt.subplots(figsize=(6.4, 3.4), constrained_layout=True)
    bins = [-90 + 2 * k for k in range(31)]
    before = [value for entry in table.values() for value in entry["before"]]
    after = [value for entry in table.values() for value in entry["after"]]
    axis.hist(before, bins=bins, alpha=0.6, label=f"before trim, mid codes ({len(before)})")
    axis.hist(after, bins=bins, alpha=0.6, label=f"after trim ({len(after)})")
    axis.axvline(LIMIT, color="k", linestyle="--", linewidth=1)
    axis.set_xlabel("HD2 (dBc)")
    axis.set_ylabel("samples")
    axis.set_title(", ".join(f"{corner} {len(entry['after'])}" for corner, entry in table.items())
                   + " samples, seeds from 1", fontsize=9)
    axis.legend(fontsize=8)
    figure.savefig(picture, dpi=90)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

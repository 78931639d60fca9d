#!/usr/bin/env python3
# ======================================================================
# record_sweep.py  model HD2 maps of make sweep, text and PNG
# ======================================================================
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from anctri.model import ModelError, parse_pairs  # noqa: E402
from anctri.records import figures  # noqa: E402

ORDER   = ("tt", "ss_cold", "ss_hot", "ff_hot", "sf_cold", "sf_hot", "fs_cold", "fs_hot")
FIGURES = ("hd2_before_dbc", "model_hd2_mid_dbc", "model_error_db", "predicted_up", "predicted_dn",
           "model_hd2_predicted_dbc")


def corner_map(folder: Path) -> np.ndarray:
    log = folder / "trim" / "model_model" / "sweep.log"
    results = parse_pairs(log.read_text(errors="replace"), str(log))
    if len(results) != 256:
        raise ModelError(f"{log}: {len(results)} pairs of 256")
    table = np.empty((16, 16))
    for (up, dn), (hd2, _) in results.items():
        table[up, dn] = hd2
    return table


def main() -> int:
    if len(sys.argv) != 5:
        print("usage: record_sweep.py BENCH_FOLDER RECORD PNG COMMIT", file=sys.stderr)
        return 2
    bench, record, picture, commit = Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3]), sys.argv[4]
    lines = ["model HD2 over all 256 code pairs, parameters from the extracted channel's "
             f"stepped-code run at each corner, made by make sweep on commit {commit}",
             "rows are TRIM_UP 0 to 15, columns TRIM_DN 0 to 15, HD2 in dBc", ""]
    maps, predicted, failed = {}, {}, 0
    for corner in ORDER:
        folder = bench / corner
        log = folder / "command.log"
        found = figures(log) if log.is_file() else {}
        if any(name not in found for name in FIGURES):
            failed += 1
            lines.append(f"{corner}: no figures, see {log}")
            continue
        try:
            maps[corner] = corner_map(folder)
        except (OSError, ModelError) as error:
            failed += 1
            lines.append(f"{corner}: no map ({error})")
            continue
        predicted[corner] = (int(found["predicted_up"]), int(found["predicted_dn"]))
        lines.append(f"{corner}: " + " ".join(f"{name} = {found[name]}" for name in FIGURES))
        lines.append("      " + " ".join(f"{dn:6d}" for dn in range(16)))
        for up in range(16):
            lines.append(f"{up:4d}  " + " ".join(f"{value:6.1f}" for value in maps[corner][up]))
        lines.append("")
    lines.append(f"{len(ORDER)} corners, {failed} without a map")
    record.write_text("\n".join(lines) + "\n")

    # one map a corner
    if maps:
        figure, axes = plt.subplots(2, 4, figsize=(11, 5.6), constrained_layout=True)
        for axis, corner in zip(axes.flat, ORDER):
            axis.set_title(corner, fontsize=9)
            axis.set_xticks([0, 8, 15])
            axis.set_yticks([0, 8, 15])
            if corner not in maps:
                axis.text(0.5, 0.5, "no map", ha="center", transform=axis.transAxes)
                continue
            image = axis.imshow(maps[corner], origin="lower", cmap="viridis_r", vmin=-70, vmax=-30)
            up, dn = predicted[corner]
            axis.plot(dn, up, "w+", markersize=8)
        for axis in axes[1]:
            axis.set_xlabel("TRIM_DN")
        for axis in axes[:, 0]:
            axis.set_ylabel("TRIM_UP")
        figure.colorbar(image, ax=axes, shrink=0.8, label="model HD2 (dBc)")
        figure.savefig(picture, dpi=80)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

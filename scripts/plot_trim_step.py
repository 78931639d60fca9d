#!/usr/bin/env python3
# ======================================================================
# plot_trim_step.py  PNG of trimmed-step delay against bank code
# ======================================================================
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main() -> int:
    if len(sys.argv) != 3:
        print("usage: plot_trim_step.py RUN.LOG OUT.PNG", file=sys.stderr)
        return 2
    text = open(sys.argv[1]).read()
    delays = {}
    for bank in ("up", "dn"):
        found = {int(code): float(value) for code, value in
                 re.findall(rf"^{bank}_delay_(\d+) = (\S+)$", text, flags=re.MULTILINE)}
        if sorted(found) != list(range(16)):
            print(f"plot_trim_step: {bank} bank has {len(found)} of 16 codes", file=sys.stderr)
            return 1
        delays[bank] = [found[code] - found[8] for code in range(16)]

    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.plot(range(16), delays["up"], "o-", markersize=3, label="TRIM_UP, VMID to VDDH")
    axes.plot(range(16), delays["dn"], "s-", markersize=3, label="TRIM_DN, VMID to 0")
    axes.set_xlabel("bank code")
    axes.set_ylabel("50% crossing from code 8 (ns)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(sys.argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main())

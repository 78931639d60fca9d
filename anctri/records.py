# ======================================================================
# records.py  figures printed by a bench, for the record scripts
# ======================================================================
from __future__ import annotations

import re
from pathlib import Path


def figures(log: Path) -> dict[str, str]:
    """'name = value' lines of a bench's log, by name"""
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            found[match.group(1)] = match.group(2)
    return found

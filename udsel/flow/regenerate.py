"""`make regenerate`: the whole library characterised afresh and compared with the committed files.

    python -m udsel.flow.regenerate [--jobs N] [--out DIR] [--report FILE]

Every logic cell at typ, slow and fast and every datasheet, from an empty results cache, into
DIR (build/regenerate); then each of lib/udsel_{typ,slow,fast}.lib and datasheets/*.md is
compared with its regeneration, byte for byte. The report (docs/regeneration.md) names the
run (command, commit, date, wall time) and, per file, "equal" or the lines that differ. It is
outside `make test`, which regenerates a fixed list of whole Liberty groups instead
(tests/test_regeneration.py): the whole library does not fit CI's time on 2 cores.
"""
from __future__ import annotations

import argparse
import datetime
import shutil
import time
from pathlib import Path

from ..fileio import commit as checkout_commit
from .build import ROOT, atomic_write


def differences(committed: str, fresh: str, limit: int = 12) -> list[str]:
    """The lines that differ (line number, committed, fresh), at most ``limit``; a different
    line count is the last item."""
    a, b = committed.splitlines(), fresh.splitlines()
    out = [f"line {k + 1}:\n  committed: {x}\n  fresh:     {y}"
           for k, (x, y) in enumerate(zip(a, b)) if x != y]
    if len(a) != len(b):
        out.append(f"{len(a)} committed lines, {len(b)} fresh")
    return out[:limit]


def compare(committed_dir: Path, fresh_dir: Path, names: list[str]) -> dict[str, list[str]]:
    """Per file name: [] when the regeneration equals the committed file, else what differs.
    A file missing on either side is a difference, never a pass."""
    out = {}
    for n in names:
        a, b = committed_dir / n, fresh_dir / n
        if not a.exists() or not b.exists():
            out[n] = [f"missing: {a if not a.exists() else b}"]
            continue
        out[n] = differences(a.read_text(), b.read_text())
    return out


def report(result: dict[str, dict[str, list[str]]], command: str, commit: str, date: str,
           seconds: float) -> str:
    """docs/regeneration.md: the run, then one row per file."""
    lines = ["# Whole-library regeneration", "",
             f"Run: `{command}` at {commit}, {date}, {seconds / 60:.0f} min wall. Every logic "
             "cell at typ, slow and fast and every datasheet from an empty results cache, "
             "compared byte for byte with the committed files (udsel.flow.regenerate).", "",
             "| file | result |", "|---|---|"]
    diffs = []
    for group, files in result.items():
        for n, d in files.items():
            lines.append(f"| {group}/{n} | {'equal' if not d else f'differs ({len(d)} shown below)'} |")
            if d:
                diffs.append((f"{group}/{n}", d))
    for name, d in diffs:
        lines += ["", f"## {name}", "", "```", *d, "```"]
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    from . import characterise
    ap = argparse.ArgumentParser(prog="python -m udsel.flow.regenerate",
                                 description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--out", type=Path, default=ROOT / "build" / "regenerate")
    ap.add_argument("--report", type=Path, default=ROOT / "docs" / "regeneration.md")
    a = ap.parse_args(argv)
    commit = checkout_commit()
    date = datetime.date.today().isoformat()
    shutil.rmtree(a.out, ignore_errors=True)
    t0 = time.monotonic()
    characterise.run(None, a.jobs, out=a.out, cache=a.out / "cache")
    seconds = time.monotonic() - t0
    libs = [f"udsel_{c}.lib" for c in characterise.CONDS]
    sheets = sorted(p.name for p in characterise.DS_DIR.glob("*.md"))
    result = {"lib": compare(characterise.LIB_DIR, a.out / "lib", libs),
              "datasheets": compare(characterise.DS_DIR, a.out / "datasheets", sheets)}
    text = report(result, f"make regenerate JOBS={a.jobs}", commit, date, seconds)
    atomic_write(a.report, text)
    n_diff = sum(bool(d) for files in result.values() for d in files.values())
    print(f"[regenerate] {n_diff} of {sum(len(f) for f in result.values())} files differ; "
          f"{a.report}")
    return 1 if n_diff else 0


if __name__ == "__main__":
    import sys
    sys.exit(main())

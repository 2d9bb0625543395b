"""DRC through the kit's run_drc.py, verdict read from its .lyrdb output.

run_drc.py exits 1 both on violations and on internal failures, so the exit
code is only used as a consistency check; the counts come from the result
database(s). No database means no verdict and raises VerificationError.

Measured on this machine for a single rppd (dx=1, dy=2): --mp=1 12.7 s,
--mp=2 52.8 s, --mp=4 26.7 s, --mp=8 16.9 s. Splitting the deck only pays for
large layouts, so the default is mp=1.
"""

from __future__ import annotations

from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.rdb as rdb

from udsel.verification._tools import (
    VerificationError,
    clear_stale,
    python_exe,
    tech_dir,
    run_logged,
)

__all__ = ["DrcResult", "VerificationError", "run_drc", "read_lyrdb"]


@dataclass
class DrcResult:
    """Outcome of one DRC run.

    errors maps every rule category found in the database(s) to its item count
    (zero counts included, so a caller can see which rules were checked).
    """

    errors: dict[str, int]
    rdb_paths: list[Path]
    log_path: Path
    returncode: int
    seconds: float
    topcell: str = ""
    violations: dict[str, int] = field(init=False)

    def __post_init__(self) -> None:
        self.violations = {k: v for k, v in self.errors.items() if v}

    @property
    def clean(self) -> bool:
        """True only when no category in any database has an item."""
        return bool(self.rdb_paths) and not any(self.errors.values())


def read_lyrdb(path: Path) -> tuple[str, dict[str, int]]:
    """Return (top cell, {rule name: item count}) of one KLayout report database.

    Items are counted one by one against their category, so nested
    categories and items outside the listed rules are not lost.
    """
    db = rdb.ReportDatabase("")
    db.load(str(path))
    counts: dict[str, int] = {}

    def name_of(cat) -> str:
        # path() quotes names containing dots ('M1.b'); rule names are wanted.
        parts = []
        while cat is not None:
            parts.append(cat.name())
            cat = cat.parent()
        return "/".join(reversed(parts))

    def walk(cats):
        for cat in cats:
            counts.setdefault(name_of(cat), 0)
            walk(cat.each_sub_category())

    walk(db.each_category())
    per_cat: Counter[str] = Counter()
    for item in db.each_item():
        cat = db.category_by_id(item.category_id())
        per_cat[name_of(cat) if cat is not None else "<uncategorized>"] += 1
    for k, v in per_cat.items():
        counts[k] = counts.get(k, 0) + v
    return db.top_cell_name, counts


def run_drc(
    gds_path: str | Path,
    topcell: str,
    run_dir: str | Path,
    *,
    mp: int = 1,
    extra_args: tuple[str, ...] = (),
    timeout: float | None = 1800,
) -> DrcResult:
    """Run the full SG13G2 DRC (density off) on topcell of gds_path.

    Density is switched off because cells are far smaller than the density
    windows; it belongs to chip-level checks. Raises VerificationError when
    the layout is missing, when no .lyrdb is produced, when the database is
    for another top cell, or when the script failed yet reports no item.
    """
    gds = Path(gds_path).resolve()
    if not gds.is_file():
        raise VerificationError(f"layout not found: {gds}")
    rd = Path(run_dir).resolve()
    rd.mkdir(parents=True, exist_ok=True)
    clear_stale(rd, ("*.lyrdb",))
    log_path = rd / "udsel_drc.log"
    script = tech_dir() / "drc" / "run_drc.py"
    cmd = [
        python_exe(),
        str(script),
        f"--path={gds}",
        f"--topcell={topcell}",
        f"--run_dir={rd}",
        "--no_density",
        f"--mp={mp}",
        # KLayout on one thread: the deck passes this value as `threads` to every rule deck, and
        # KLayout 0.30.8 crashed (SIGSEGV in a tl::Worker thread, exit 11) in the block's deep
        # sg13g2_maximal run on 6 threads; one thread costs ~10 % (mux4 context 56.6 -> 62.8 s)
        "--density_thr=1",
        *extra_args,
    ]
    rc, seconds = run_logged(cmd, log_path, rd, timeout)

    rdbs = sorted(rd.glob("*.lyrdb"))
    if not rdbs:
        raise VerificationError(
            f"DRC wrote no result database (exit {rc}); see {log_path}"
        )
    errors: dict[str, int] = {}
    for p in rdbs:
        top, counts = read_lyrdb(p)
        if top and top != topcell:
            raise VerificationError(
                f"{p} is for top cell {top!r}, not {topcell!r}; see {log_path}"
            )
        for k, v in counts.items():
            errors[k] = errors.get(k, 0) + v
    result = DrcResult(errors, rdbs, log_path, rc, seconds, topcell)
    if rc != 0 and result.clean:
        # Exit 1 without any item means the deck failed, not that it passed.
        raise VerificationError(
            f"DRC exited {rc} but its database has no item; see {log_path}"
        )
    return result

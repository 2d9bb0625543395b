"""LVS through the kit's run_lvs.py, verdict read from its log.

run_lvs.py exits 0 when the netlists do not match, so the exit code says
nothing about the verdict. The phrases below were checked by running the
deck on a matching and on a mismatching rppd:

  match:    "Comparison mode: PASS (netlists match)."
            "Congratulations! Netlists match."
  mismatch: "Comparison mode: FAIL (netlists do not match)."
            "ERROR : Netlists don't match"

A log with neither outcome line, or with both, gives no verdict and raises.
run_lvs.py silently falls back to extraction only when no netlist is given,
so the schematic is checked here before the run. Measured: ~3.9 s for one
rppd in flat mode, ~4 s in deep mode; flat is the default.
"""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from udsel.verification._tools import (
    VerificationError,
    clear_stale,
    python_exe,
    tech_dir,
    run_logged,
)

__all__ = ["LvsResult", "VerificationError", "run_lvs", "PASS_PHRASE", "FAIL_PHRASE"]

PASS_PHRASE = "Comparison mode: PASS (netlists match)."
FAIL_PHRASE = "Comparison mode: FAIL (netlists do not match)."
KLAYOUT_PASS = "Congratulations! Netlists match."
KLAYOUT_FAIL = "Netlists don't match"


@dataclass
class LvsResult:
    """match is True only when the deck's log states a PASS comparison."""

    match: bool
    log_path: Path
    summary: str
    returncode: int = 0
    seconds: float = 0.0
    lvsdb_path: Path | None = None
    extracted_path: Path | None = None


def _check_netlist(cdl: Path) -> None:
    """Fail loudly on a netlist the deck could not compare against."""
    if not cdl.is_file():
        raise VerificationError(f"schematic netlist not found: {cdl}")
    try:
        text = cdl.read_text(errors="strict")
    except (OSError, UnicodeDecodeError) as exc:
        raise VerificationError(f"schematic netlist unreadable: {cdl}: {exc}") from exc
    if not re.search(r"^\s*\.subckt\s", text, re.IGNORECASE | re.MULTILINE):
        raise VerificationError(f"schematic netlist has no .SUBCKT: {cdl}")


def _summary(log_text: str, rd: Path) -> str:
    lines = [
        ln.strip()
        for ln in log_text.splitlines()
        if "Outcome" in ln or "Netlists match" in ln or "Netlists don't match" in ln
    ]
    for db in sorted(rd.glob("*.lvsdb")):
        for ln in db.read_text(errors="replace").splitlines():
            m = re.match(r"\s*M\((E|W) B\('(.*)'\)\)", ln)
            if m:
                lines.append(f"{m.group(1)}: {m.group(2)}")
    return "\n".join(lines)


def run_lvs(
    gds_path: str | Path,
    topcell: str,
    cdl_path: str | Path,
    run_dir: str | Path,
    *,
    run_mode: str = "flat",
    extra_args: tuple[str, ...] = (),
    timeout: float | None = 1800,
) -> LvsResult:
    """Compare topcell of gds_path against cdl_path with the SG13G2 deck.

    Top-level ports are compared strictly (the deck's default), so layout
    pins need Metal labels (e.g. 8/25) matching the .SUBCKT pins.
    """
    gds = Path(gds_path).resolve()
    cdl = Path(cdl_path).resolve()
    if not gds.is_file():
        raise VerificationError(f"layout not found: {gds}")
    _check_netlist(cdl)
    rd = Path(run_dir).resolve()
    rd.mkdir(parents=True, exist_ok=True)
    clear_stale(rd, ("*.lvsdb", "*.cir", "*.log"))
    log_path = rd / "udsel_lvs.log"
    script = tech_dir() / "lvs" / "run_lvs.py"
    cmd = [
        python_exe(),
        str(script),
        f"--layout={gds}",
        f"--netlist={cdl}",
        f"--topcell={topcell}",
        f"--run_dir={rd}",
        f"--run_mode={run_mode}",
        *extra_args,
    ]
    rc, seconds = run_logged(cmd, log_path, rd, timeout)
    text = log_path.read_text(errors="replace")
    passed = PASS_PHRASE in text and KLAYOUT_PASS in text
    failed = FAIL_PHRASE in text or KLAYOUT_FAIL in text
    if rc != 0 or passed == failed:
        raise VerificationError(
            f"LVS gave no verdict (exit {rc}); see {log_path}"
        )
    lvsdb = next(iter(sorted(rd.glob("*.lvsdb"))), None)
    cir = next(iter(sorted(rd.glob("*_extracted.cir"))), None)
    return LvsResult(
        match=passed,
        log_path=log_path,
        summary=_summary(text, rd),
        returncode=rc,
        seconds=seconds,
        lvsdb_path=lvsdb,
        extracted_path=cir,
    )

"""Shared bits for calling the kit's KLayout scripts."""

from __future__ import annotations

import os
from pathlib import Path


class VerificationError(RuntimeError):
    """The deck could not give a verdict (no result, crash, bad input).

    Raised instead of returning a result so that a broken run can never be
    mistaken for a pass.
    """


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def tech_dir() -> Path:
    return pdk_root() / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"


def python_exe() -> str:
    """The tools' Python (has the klayout module the kit scripts import)."""
    return os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def tool_env() -> dict[str, str]:
    """Environment for the deck subprocess.

    The session environment may say PDK=sky130A; the decks must always see
    the IHP kit, so PDK is forced here.
    """
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env["PDK_ROOT"] = str(pdk_root())
    return env


def clear_stale(run_dir: Path, patterns: tuple[str, ...]) -> None:
    """Remove result files left by an earlier run in the same run_dir.

    Without this an old passing database could be read as the verdict of a
    run that wrote nothing.
    """
    for pat in patterns:
        for f in run_dir.glob(pat):
            if f.is_file():
                f.unlink()

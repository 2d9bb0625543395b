"""Shared bits for calling the kit's KLayout scripts."""

from __future__ import annotations

import os
from pathlib import Path

from udsel.technology.kit import kit_dir, tool_env


class VerificationError(RuntimeError):
    """The deck could not give a verdict (no result, crash, bad input).

    Raised instead of returning a result so that a broken run can never be
    mistaken for a pass.
    """


def tech_dir() -> Path:
    return kit_dir() / "libs.tech" / "klayout" / "tech"


def python_exe() -> str:
    """The tools' Python (has the klayout module the kit scripts import)."""
    return os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def clear_stale(run_dir: Path, patterns: tuple[str, ...]) -> None:
    """Remove result files left by an earlier run in the same run_dir.

    Without this an old passing database could be read as the verdict of a
    run that wrote nothing.
    """
    for pat in patterns:
        for f in run_dir.glob(pat):
            if f.is_file():
                f.unlink()


def run_logged(cmd: list[str], log_path: Path, cwd: Path, timeout: float | None,
               tries: int = 2) -> tuple[int, float]:
    """Run a kit script with its output in log_path; return (exit code, seconds).

    The script runs in its own process group, so a timeout kills KLayout under it too (a killed
    run_drc.py alone leaves its klayout child running). A run that times out is a tool hang,
    not a verdict: it is started again (tries in all, each noted in the log), and the last
    timeout raises VerificationError naming the log.
    """
    import signal
    import subprocess
    import time

    t0 = time.monotonic()
    for attempt in range(1, tries + 1):
        with open(log_path, "w" if attempt == 1 else "a") as log:
            log.write(" ".join(cmd) + "\n")
            log.flush()
            proc = subprocess.Popen(cmd, stdout=log, stderr=subprocess.STDOUT, env=tool_env(),
                                    cwd=cwd, start_new_session=True)
            try:
                return proc.wait(timeout=timeout), time.monotonic() - t0
            except subprocess.TimeoutExpired:
                os.killpg(proc.pid, signal.SIGKILL)
                proc.wait()
                log.write(f"\nudsel: attempt {attempt} of {tries} timed out after {timeout:.0f} s\n")
                print(f"udsel: {Path(cmd[1]).name} on {cwd} timed out after {timeout:.0f} s "
                      f"(attempt {attempt} of {tries})", flush=True)
    raise VerificationError(f"{Path(cmd[1]).name} timed out {tries} times after {timeout:.0f} s; "
                            f"see {log_path}")

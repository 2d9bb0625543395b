"""The values of docs/specification.md that flows and tests read (its key | value tables), so
that a limit lives in one place."""
from __future__ import annotations

import re
from pathlib import Path

SPEC = Path(__file__).resolve().parents[1] / "docs" / "specification.md"


class SpecError(RuntimeError):
    pass


def values(text: str | None = None) -> dict[str, str]:
    """key -> value of every ``| key | value | what |`` row whose key has a dot (demo.period)."""
    text = SPEC.read_text() if text is None else text
    out: dict[str, str] = {}
    for m in re.finditer(r"^\| ([a-z_]+\.[a-z_]+) \| ([^|]+?) \| [^|]*\|$", text, re.M):
        if m.group(1) in out:
            raise SpecError(f"{SPEC.name}: key {m.group(1)} stated twice")
        out[m.group(1)] = m.group(2).strip()
    return out


def value(key: str, text: str | None = None) -> str:
    v = values(text)
    if key not in v:
        raise SpecError(f"{SPEC.name} states no {key}")
    return v[key]


def number(key: str, text: str | None = None) -> float:
    try:
        return float(value(key, text))
    except ValueError as e:
        raise SpecError(f"{SPEC.name}: {key} is not a number") from e

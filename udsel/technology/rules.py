"""The rule table in use: name (as the layout rules document writes it, e.g. 'M1.b') -> value in um.

Default values come from the kit's DRC deck (sg13g2_tech_default.json). A user may pass another
table (JSON, same names) with `udsel build --rules FILE`; it is validated here, so a malformed
file fails with one error naming the file and the entry.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

from .kit import DRC_DECK, DRC_RULES_JSON, KitError, kit_file

# rules the project uses that the deck's JSON table does not hold: read from the deck's own text
# (the block `-> do ... end.().output("NAME", ...)`, one value in um)
DECK_RULES = ("npnG2.c", "npnG2.d.N_Activ", "npnG2.d.NWell", "npnG2.d1", "npnG2.e")


class RuleError(ValueError):
    pass


def kit_rules() -> dict[str, float]:
    raw = json.loads(kit_file(DRC_RULES_JSON).read_text())["drc_rules"]
    out: dict[str, float] = {}
    for k, v in raw.items():
        if isinstance(v, (int, float)) and not isinstance(v, bool):
            out[_doc_name(k)] = float(v)
    for k, v in deck_rules(DECK_RULES).items():
        out.setdefault(k, v)
    return out


def deck_rules(names) -> dict[str, float]:
    """Values of the named rules as the kit's sg13g2_maximal.drc writes them (`1.21.um`)."""
    text = kit_file(DRC_DECK).read_text()
    out = {}
    for name in names:
        end = text.find(f'.output("{name}"')
        start = text.rfind("-> do", 0, end)
        vals = set(re.findall(r"([0-9]+(?:\.[0-9]+)?)\.um", text[start:end])) if end > 0 <= start else set()
        if len(vals) != 1:
            raise KitError(f"rule {name!r}: expected one value in {kit_file(DRC_DECK)}, found "
                           f"{sorted(vals) or 'none'}")
        out[name] = float(vals.pop())
    return out


def _doc_name(key: str) -> str:
    """'M1_b' -> 'M1.b', 'Cnt_b1_nr' -> 'Cnt.b1_nr' (the rules document's spelling)."""
    head, _, tail = key.partition("_")
    return f"{head}.{tail}" if tail else head


class Rules(dict):
    """Rule values by document name; missing names raise an error naming the rule."""

    source: str = "kit"

    def __getitem__(self, name: str) -> float:
        try:
            return dict.__getitem__(self, name)
        except KeyError:
            raise RuleError(f"rule {name!r} not in the rule table ({self.source})") from None


def load_rules(path: str | Path | None = None) -> Rules:
    rules = Rules(kit_rules())
    rules.source = f"kit {DRC_RULES_JSON}"
    if path is None:
        return rules
    p = Path(path)
    try:
        data = json.loads(p.read_text())
    except FileNotFoundError:
        raise RuleError(f"rule file {p} not found") from None
    except json.JSONDecodeError as e:
        raise RuleError(f"rule file {p}: not valid JSON ({e.msg} at line {e.lineno})") from None
    if not isinstance(data, dict):
        raise RuleError(f"rule file {p}: expected an object of rule name -> value in um")
    for k, v in data.items():
        if k not in rules:
            raise RuleError(f"rule file {p}: unknown rule {k!r}")
        if isinstance(v, bool) or not isinstance(v, (int, float)) or v < 0:
            raise RuleError(f"rule file {p}: rule {k!r} has value {v!r}, expected a number >= 0 (um)")
        rules[k] = float(v)
    rules.source = str(p)
    return rules

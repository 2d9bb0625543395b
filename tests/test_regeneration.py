"""The committed Liberty is what the sources and the layout make now.

For a fixed list of cells, one list per condition, ``udsel characterise CELL ... --conds COND
--out DIR --cache EMPTY`` extracts the cells of this test run's build and runs afresh (an
empty results cache, two ngspice jobs) every bench their Liberty groups are made of: delay,
transition and energy tables, pin capacitances, static power, latch and flip-flop checks,
three-state tables. The library it writes (the named cells' groups regenerated, every other
group kept as committed) must equal lib/udsel_COND.lib byte for byte; the first differing
lines are shown.

The list is fixed (never drawn): together its cells hold every kind of Liberty table and
group the library has (combinational arcs, latch checks and pulse width, flip-flop checks and
both pulse widths, three-state arcs, a converter on the kit's VDD, the divider), and every
condition has cells; both are checked below against the committed files and the records.
The whole library (every cell at every condition, and the datasheets) does not fit the 2-core
time of `make test` beside the rest: `make regenerate` runs it outside CI and
docs/regeneration.md holds its result; tests/test_liberty.py re-simulates one arc of every
cell at every condition.

The checks' searches start from the committed values (docs/char_time.md): a starting point
costs runs, never a value (tests/test_constraints.py), so a committed entry that is wrong
still differs from the regeneration. Shown here: a copy of the committed library with one
delay, one setup or one energy entry changed in its last digit is told apart by the same
comparison.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import pytest

from udsel.flow.regenerate import differences
from udsel.views.liberty import cell_groups

ROOT = Path(__file__).resolve().parents[1]
# regenerated whole in `make test`, per condition (fixed; see the module docstring)
REGENERATED = {
    "typ": ("udsel_mux2_x1", "udsel_drv_x2"),        # combinational; three-state
    "slow": ("udsel_latch_x1", "udsel_ls12"),        # latch checks; converter (kit VDD)
    "fast": ("udsel_dff_x1", "udsel_div2_x1"),       # flip-flop checks; divider
}


def table_kinds(group: str) -> set[str]:
    """The kinds of table and group a cell's Liberty group holds: each timing arc's type
    (combinational when it states none) and sense, every group name (cell_rise, rise_constraint,
    internal_power, ff, latch, ...), pulse-width attributes and supply pins."""
    kinds = set()
    for block in group.split("timing () {")[1:]:
        m = re.match(r"[^}]*?timing_type : (\w+);", block)
        kinds.add(f"timing_type {m.group(1) if m else 'combinational'}")
        m = re.match(r"[^}]*?timing_sense : (\w+);", block)
        kinds.add(f"timing_sense {m.group(1) if m else 'none'}")
    kinds |= {f"group {g}" for g in re.findall(r"^\s+(\w+) \(", group, re.M)} - {"group values"}
    kinds |= {f"attribute {a}" for a in re.findall(r"(min_pulse_width_\w+) :", group)}
    kinds |= {f"pg_pin {p}" for p in re.findall(r"pg_pin \((\w+)\)", group)}
    return kinds


def cell_kind(cell: str) -> set[str]:
    """What a cell is, from its record: combinational, latch, flip-flop, divider, three-state
    driver, converter (a pin on the kit's 1.2 V VDD)."""
    from udsel.cells import record
    r = record.load(cell)
    out = {"three-state driver"} if r.kind == "driver" else set()
    if "VDD" in r.pins:
        out.add("converter")
    if r.latch:
        out.add("latch")
    elif r.edge:
        out.add("divider" if r.stateful else "flip-flop")
    else:
        out.add("combinational")
    return out


KINDS = {"combinational", "latch", "flip-flop", "divider", "three-state driver", "converter"}


def missing(regenerated: dict[str, tuple[str, ...]]) -> set[str]:
    """The table kinds of the committed libraries and the cell kinds that no cell of
    ``regenerated`` holds, and the conditions it leaves out."""
    from udsel.flow.characterise import CONDS
    out = {f"condition {c}" for c in CONDS if not regenerated.get(c)}
    every, listed = set(), set()
    for cond, cells in regenerated.items():
        groups = cell_groups((ROOT / "lib" / f"udsel_{cond}.lib").read_text())
        out |= {f"no group of {c} in udsel_{cond}.lib" for c in cells if c not in groups}
        every |= {k for g in groups.values() for k in table_kinds(g)}
        listed |= {k for c in cells if c in groups for k in table_kinds(groups[c])}
    kinds = {k for cells in regenerated.values() for c in cells for k in cell_kind(c)}
    return out | (every - listed) | (KINDS - kinds)


def test_fixed_list_covers_every_kind_and_condition():
    assert missing(REGENERATED) == set()


@pytest.mark.parametrize("dropped", [c for cells in REGENERATED.values() for c in cells])
def test_each_listed_cell_is_needed(dropped):
    """Without any one of the listed cells a kind is missing: the list has no passenger, and
    the coverage check sees the loss."""
    less = {k: tuple(c for c in v if c != dropped) for k, v in REGENERATED.items()}
    assert missing(less), f"{dropped} adds no kind"


def test_table_kinds_tell_cells_apart():
    """The coverage check sees a missing kind: a latch's checks, a driver's three-state arcs
    and a converter's VDD pin are each a kind a combinational mux does not have."""
    groups = cell_groups((ROOT / "lib" / "udsel_typ.lib").read_text())
    mux = table_kinds(groups["udsel_mux2_x1"])
    assert "timing_type combinational" in mux and "group internal_power" in mux
    assert {"timing_type setup_falling", "group latch",
            "attribute min_pulse_width_high"} <= table_kinds(groups["udsel_latch_x1"]) - mux
    assert {"timing_type three_state_enable",
            "timing_type three_state_disable"} <= table_kinds(groups["udsel_drv_x2"]) - mux
    assert "pg_pin VDD" in table_kinds(groups["udsel_ls12"]) - mux
    assert {"timing_type setup_rising", "group ff",
            "attribute min_pulse_width_low"} <= table_kinds(groups["udsel_dff_x1"]) - mux


def _regenerate(cond: str, out: Path) -> Path:
    env = dict(os.environ, PDK="ihp-sg13g2", PYTHONHASHSEED="0")
    t0 = time.monotonic()
    p = subprocess.run([sys.executable, "-m", "udsel.cli", "characterise", *REGENERATED[cond],
                        "--jobs", "2", "--out", str(out), "--cache", str(out / "cache"),
                        "--conds", cond],
                       cwd=ROOT, env=env, capture_output=True, text=True, timeout=3 * 3600)
    print(p.stdout[-3000:], p.stderr[-3000:])
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-4000:]
    print(f"{cond}: {', '.join(REGENERATED[cond])} regenerated in {time.monotonic() - t0:.0f} s")
    return out / "lib" / f"udsel_{cond}.lib"


@pytest.mark.usefixtures("tools_ngspice")
@pytest.mark.parametrize("cond", list(REGENERATED))
def test_liberty_groups_regenerate_byte_for_byte(built_library, tmp_path, cond):
    fresh = _regenerate(cond, tmp_path)
    committed = (ROOT / "lib" / f"udsel_{cond}.lib").read_text()
    diff = differences(committed, fresh.read_text())
    assert not diff, (f"lib/udsel_{cond}.lib ({', '.join(REGENERATED[cond])}) differs from a "
                      "regeneration:\n" + "\n".join(diff))


@pytest.mark.parametrize("table", ["cell_rise", "rise_constraint", "rise_power"])
def test_damaged_entry_is_told_apart(table):
    """One entry of the committed typ library changed in its last printed digit: the
    comparison names that line (the same function compares the regeneration)."""
    text = (ROOT / "lib" / "udsel_typ.lib").read_text()
    i = text.index(f"{table} (")
    m = re.compile(r"-?\d+\.\d+(?:e-?\d+)?").search(text, text.index("values (", i) + 8)
    num = m.group(0)
    mant, e, exp = num.partition("e")
    damaged_num = mant[:-1] + str((int(mant[-1]) + 1) % 10) + e + exp
    damaged = text[:m.start()] + damaged_num + text[m.end():]
    assert damaged != text
    diff = differences(text, damaged)
    assert len(diff) == 1 and num in diff[0] and damaged_num in diff[0], diff
    assert differences(text, text) == []


def test_missing_regeneration_is_a_difference(tmp_path):
    """A file the regeneration did not write is reported, never taken as equal."""
    from udsel.flow.regenerate import compare
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    (tmp_path / "a" / "x.lib").write_text("library (x) {}\n")
    assert compare(tmp_path / "a", tmp_path / "b", ["x.lib"])["x.lib"]
    (tmp_path / "b" / "x.lib").write_text("library (x) {}\n")
    assert compare(tmp_path / "a", tmp_path / "b", ["x.lib"]) == {"x.lib": []}


def test_whole_library_report_names_its_run_and_every_file():
    """docs/regeneration.md (`make regenerate`, outside CI) has a row for every committed
    Liberty file and datasheet and names its command, commit and date."""
    text = (ROOT / "docs" / "regeneration.md").read_text()
    assert re.search(r"^Run: `make regenerate JOBS=\d+` at [0-9a-f]{7,}.*, \d{4}-\d\d-\d\d, ", text, re.M)
    files = [f"lib/{p.name}" for p in sorted((ROOT / "lib").glob("*.lib"))] + \
            [f"datasheets/{p.name}" for p in sorted((ROOT / "datasheets").glob("*.md"))]
    rows = dict(re.findall(r"^\| (\S+) \| (equal|differs[^|]*) \|$", text, re.M))
    assert sorted(rows) == sorted(files), set(rows) ^ set(files)


def test_whole_library_report_shows_a_difference():
    from udsel.flow.regenerate import report
    text = report({"lib": {"udsel_typ.lib": ["line 3:\n  committed: a\n  fresh:     b"]},
                   "datasheets": {"udsel_x.md": []}}, "make regenerate JOBS=2", "abc1234",
                  "2026-12-17", 60.0)
    assert "| lib/udsel_typ.lib | differs (1 shown below) |" in text
    assert "| datasheets/udsel_x.md | equal |" in text and "committed: a" in text

"""The CLI: rule table from the kit, clear errors on bad input, nothing half-written."""
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def udsel(*args, env=None):
    e = dict(os.environ, PDK="ihp-sg13g2")
    e.update(env or {})
    return subprocess.run([sys.executable, "-m", "udsel.cli", *args], cwd=ROOT, env=e,
                          capture_output=True, text=True, timeout=600)


def test_rules_come_from_the_kit():
    p = udsel("rules")
    assert p.returncode == 0, p.stderr
    table = json.loads(p.stdout)
    kit = json.loads((Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/"
                      "rule_decks/sg13g2_tech_default.json").read_text())["drc_rules"]
    assert table["M1.b"] == kit["M1_b"] and table["Cnt.a"] == kit["Cnt_a"]
    assert table["Mn.a"] == kit["Mn_a"]


def test_rules_file_overrides():
    p = udsel("rules", "--rules", str(CASES / "rules_spacing_x5.json"))
    assert p.returncode == 0
    assert json.loads(p.stdout)["M1.b"] == pytest.approx(0.9)


@pytest.mark.parametrize("case,needle", [("rules_malformed.json", "not valid JSON"),
                                         ("rules_unknown.json", "unknown rule 'M1.zz'"),
                                         ("no_such_file.json", "not found")])
def test_bad_rule_file_is_one_clear_error(case, needle):
    p = udsel("build", "--rules", str(CASES / case), "udsel_guard")
    assert p.returncode != 0
    assert needle in p.stderr and case in p.stderr
    assert "Traceback" not in p.stderr


def test_unknown_cell():
    p = udsel("build", "udsel_nosuch")
    assert p.returncode != 0 and "unknown cell 'udsel_nosuch'" in p.stderr
    assert "Traceback" not in p.stderr


def test_missing_kit():
    p = udsel("rules", env={"PDK_ROOT": "/nonexistent"})
    assert p.returncode != 0 and "/nonexistent" in p.stderr and "Traceback" not in p.stderr


def test_malformed_specs():
    from udsel.cells.spec import SpecError, parse_cdl

    with pytest.raises(SpecError, match="halves differ"):
        parse_cdl(CASES / "bad_pair.cdl")
    with pytest.raises(SpecError, match="unknown device model"):
        parse_cdl(CASES / "unknown_device.cdl")

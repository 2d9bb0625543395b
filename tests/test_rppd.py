"""docs/rppd.md: every rppd of the library from the kit's rppd model (udsel.characterisation.rppd).

* the committed docs/rppd.md equals a regeneration, and no cell's extraction failed;
* the numbers follow the model file: a copy of the kit's resistor model files with rsh_rppd
  raised by 10 % moves every value (closed form, ngspice, extracted) by 10 % of its body term,
  and ngspice on that copy agrees with the closed form's change;
* the closed form agrees with ngspice at every corner: to REL_SMALL at 1 mV (where r3_cmc is
  ohmic) and to REL_BIAS at the report's 1 V (r3_cmc's depletion/velocity-saturation terms);
* a cell whose extraction fails is reported as FAILED.

Nothing here skips: a missing ngspice, kpex, kit file or ihp-gdsfactory is an error.
"""
import re
import shutil

import pytest

from udsel.cells.spec import NETLIST_DIR
from udsel.characterisation import rppd

REL_SMALL = 1e-6    # closed form vs ngspice at 1 mV (measured: < 0.01 ppm)
REL_BIAS = 1e-3     # closed form vs ngspice at 1 V (measured: at most 0.05 %, ngspice higher)
RESISTOR_FILES = ("cornerRES.lib", "resistors_mod.lib", "resistors_mod_mismatch.lib",
                  "resistors_stat.lib")


@pytest.fixture(scope="module")
def report(built_library):
    return rppd.collect()


def _cdl_rppd_count() -> int:
    n = 0
    for p in NETLIST_DIR.glob("*.cdl"):
        n += sum(1 for ln in p.read_text().splitlines()
                 if ln and ln[0] not in "*.+" and " rppd " in f" {ln.lower()} ")
    return n


def test_doc_equals_regeneration(report):
    assert not report.failures, report.failures
    assert len(report.rows) == _cdl_rppd_count()
    assert all(r.extracted is not None for r in report.rows)
    assert rppd.DOC.read_text() == rppd.render(report), \
        "docs/rppd.md is stale: run python -m udsel.characterisation.rppd"


def test_closed_form_agrees_with_ngspice(report):
    worst_small = worst_bias = 0.0
    for r in report.rows:
        for corner in rppd.RES_CORNERS:
            small = report.small_signal[corner][r.geom]
            rel_small = abs(r.model[corner] - small) / small
            rel_bias = (r.ngspice[corner] - r.model[corner]) / r.ngspice[corner]
            assert rel_small < REL_SMALL, (r.cell, r.device, corner, small, r.model[corner])
            assert 0.0 <= rel_bias < REL_BIAS, (r.cell, r.device, corner, r.ngspice[corner],
                                                r.model[corner])
            worst_small = max(worst_small, rel_small)
            worst_bias = max(worst_bias, rel_bias)
    print(f"closed form vs ngspice: {worst_small * 1e6:.4f} ppm at 1 mV, "
          f"{worst_bias * 100:.4f} % at 1 V")


def _typ_column(text: str) -> dict[tuple[str, str], tuple[float, float, float]]:
    """(cell, device) -> (model typ, ngspice typ, extracted typ) read back from the table."""
    out = {}
    for ln in text.splitlines():
        cols = [c.strip() for c in ln.strip().strip("|").split("|")]
        if len(cols) == 11 and cols[0].startswith("udsel_"):
            out[(cols[0], cols[1])] = (float(cols[4]), float(cols[7]), float(cols[9].split()[0]))
    return out


def test_numbers_follow_the_model_file(report, tmp_path):
    for name in RESISTOR_FILES:
        shutil.copy(rppd.KIT_MODELS / name, tmp_path / name)
    corner = tmp_path / "cornerRES.lib"
    seen = []

    def up(m: re.Match) -> str:
        seen.append(float(m.group(2)))
        return f"{m.group(1)}{float(m.group(2)) * 1.1!r}"

    corner.write_text(re.sub(r"(\.param\s+rsh_rppd\s*=\s*)([0-9.eE+-]+)", up, corner.read_text()))
    assert len(seen) >= 3, "rsh_rppd not found in the copy of cornerRES.lib"

    kit = rppd.load_model()
    new = rppd.collect(tmp_path)
    assert not new.failures, new.failures
    for c, sec in rppd.RES_CORNERS.items():
        assert new.model.sheet(sec) == pytest.approx(1.1 * kit.sheet(sec), rel=1e-12)

    for a, b in zip(report.rows, new.rows):
        assert (a.cell, a.device, a.geom) == (b.cell, b.device, b.geom)
        for c, sec in rppd.RES_CORNERS.items():
            body = kit.parts(sec, *a.geom)["body"]
            # the body term is most of an rppd: the change is between 5 % and 10 %
            assert 0.05 * a.model[c] < 0.1 * body < 0.1 * a.model[c]
            assert b.model[c] - a.model[c] == pytest.approx(0.1 * body, rel=1e-9)
            # ngspice, run on the copied files, moves by the same amount
            assert b.ngspice[c] - a.ngspice[c] == pytest.approx(0.1 * body, rel=2e-3), (a.cell, c)
        ebody = kit.parts(rppd.RES_CORNERS["typ"], *a.ext_geom)["body"]
        assert b.extracted - a.extracted == pytest.approx(0.1 * ebody, rel=2e-3)

    # ... and so do the typ values of the rendered report
    old_t, new_t = _typ_column(rppd.render(report)), _typ_column(rppd.render(new))
    assert old_t.keys() == new_t.keys() and len(old_t) == len(report.rows)
    for r in report.rows:
        body = kit.parts(rppd.RES_CORNERS["typ"], *r.geom)["body"]
        for i, rel in ((0, 0.0), (1, 2e-3), (2, 2e-3)):     # model, ngspice, extracted
            # two rounded values (0.005 each), and ngspice's bias term for columns 1 and 2
            assert new_t[(r.cell, r.device)][i] - old_t[(r.cell, r.device)][i] == \
                pytest.approx(0.1 * body, abs=0.0101 + rel * 0.1 * body), (r.cell, r.device, i)


def test_failed_extraction_is_reported(monkeypatch):
    from udsel.extraction import pex

    def broken(cell, **kw):
        raise pex.ExtractionError(f"kpex failed for {cell} (test)")

    monkeypatch.setattr(pex, "extract", broken)
    rep = rppd.collect(cells=["udsel_ef_x1"])
    assert set(rep.failures) == {"udsel_ef_x1"}
    text = rppd.render(rep)
    assert "Extraction FAILED" in text and "kpex failed for udsel_ef_x1" in text
    assert all(r.extracted is None for r in rep.rows)
    assert text.count("| FAILED |") == len(rep.rows) == 2

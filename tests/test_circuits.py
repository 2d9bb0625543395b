"""Pre-layout circuit checks of the Udsel cells (ngspice, IHP SG13G2 models).

Per cell: the hand-written netlist is valid (pins, devices, driven gates,
annotations); in the active state the DC operating point reaches the swing;
standby supply current at 125 C is below the cell's limit; no npn13G2 exceeds
Vce = 1.6 V in any power state or PD transition.  A reduced corner set runs
here at every corner (typ, slow, fast) at 27 C and 125 C; the full sweep that fills
docs/supply.md is ``python -m udsel.characterisation.soa``.

The last tests damage netlists on purpose (floating PD gate, tail base only
pulled low in PD, cut tail) and show that the checks catch them.
"""
from __future__ import annotations

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from udsel.characterisation import benches, checks
from udsel.characterisation.benches import CELLS, SPECS, run_cell, swing_ok
from udsel.cells.netlist import cell_path, load_cell, parse_cdl, to_ngspice

VCE_LIMIT = 1.6
CONDITIONS = [(c, t) for c in ("typ", "slow", "fast") for t in (27.0, 125.0)]
SIM_CELLS = [c for c in CELLS if SPECS[c].kind in ("logic", "driver", "bias")]
TERM_CELLS = [c for c in CELLS if SPECS[c].kind.startswith("term")]
# 2 cores: two ngspice runs at a time (never more than 3)
JOBS = max(1, min(3, int(os.environ.get("UDSEL_SIM_JOBS", "2"))))

needs_ngspice = pytest.mark.usefixtures("tools_ngspice")


@pytest.fixture(scope="session")
def results():
    """Every cell at every test condition, simulated once per session."""
    todo = [(c, corner, t) for c in CELLS for corner, t in CONDITIONS]

    def one(job):
        try:
            return job, run_cell(*job)
        except Exception as e:      # kept, the test of that cell reports it
            return job, e
    with ThreadPoolExecutor(JOBS) as ex:
        return dict(ex.map(one, todo))


def _get(results, cell, corner, temp):
    r = results[(cell, corner, temp)]
    if isinstance(r, Exception):
        pytest.fail(f"{cell} {corner} {temp} C: simulation failed: {r}")
    return r


# ---------------------------------------------------------------- netlists

@pytest.mark.parametrize("cell", CELLS)
def test_netlist_valid(cell):
    sub = load_cell(cell)
    assert checks.check_all(sub) == []


@pytest.mark.parametrize("cell", CELLS)
def test_ngspice_view(cell):
    sub = load_cell(cell)
    text = to_ngspice(sub)
    assert text.count("\nX") == len(sub.devices)
    assert f".subckt {cell} {' '.join(sub.pins)}" in text


def test_every_cell_of_the_library_has_a_bench():
    from udsel.cells import record
    for cell in record.cells():
        assert cell_path(cell).exists(), cell
        if record.load(cell).kind != "physical":
            assert cell in CELLS, cell


# ---------------------------------------------------------------- simulation

@needs_ngspice
@pytest.mark.parametrize("cell", SIM_CELLS)
def test_active_swing(results, cell):
    r = _get(results, cell, "typ", 27.0)
    ok, msg = swing_ok(r)
    assert ok, msg


@needs_ngspice
@pytest.mark.parametrize("cell", CELLS)
def test_standby_current_125C(results, cell):
    lim = SPECS[cell].standby_limit
    for corner, t in CONDITIONS:
        if t != 125.0:
            continue
        r = _get(results, cell, corner, t)
        assert r.standby < lim, f"{corner}: standby {r.standby:.3e} A >= limit {lim:.1e} A"
        # and PD really removes the active current
        assert r.standby < 1e-3 * max(r.iactive, 1e-3)


@needs_ngspice
@pytest.mark.parametrize("cell", [c for c in SIM_CELLS if load_cell(c).by_kind("npn")])
def test_max_vce_all_states(results, cell):
    for corner, t in CONDITIONS:
        r = _get(results, cell, corner, t)
        assert r.meta["devices"], "no npn probed"
        worst = r.worst_device()
        print(f"{cell} {corner} {t:.0f} C: max Vce {r.vce_max:.3f} V at {worst}")
        assert r.vce_max <= VCE_LIMIT, f"{corner} {t} C: Vce {r.vce_max:.3f} V at {worst}"
        for st in r.meta["states"]:           # each steady power state is present
            assert r.vce_state(st), f"state {st} missing"


@needs_ngspice
def test_terminations(results):
    r50 = _get(results, "udsel_term50", "typ", 27.0)
    r_leg = abs(r50.vdiff[0]) / 4e-3
    assert 45 < r_leg < 55, r_leg           # specification §4.5
    assert abs(r50.raw["vt:1"] - 2.2) < 0.01          # PD: open, line stays at its bias
    r100 = _get(results, "udsel_term100", "typ", 27.0)
    r_diff = abs(r100.vdiff[0]) / 2e-3
    assert 90 < r_diff < 112, r_diff
    assert abs(r100.raw["vstate:1"] - 0.2) < 0.005    # PD: open (0.2 V stays across it)


@needs_ngspice
def test_bias_vb(results):
    for cell in ("udsel_bias", "udsel_replica"):
        r = _get(results, cell, "typ", 27.0)
        assert 0.9 < r.raw["vb:0"] < 1.3   # specification §4.5
        assert r.raw["vb:1"] < 0.05                     # PD: VB pulled to VSS


# ---------------------------------------------------------------- the checks can fail

def _damaged(tmp_path: Path, cell: str, edit) -> Path:
    lines = cell_path(cell).read_text().splitlines()
    out = tmp_path / f"{cell}.cdl"
    out.write_text("\n".join(edit(lines)) + "\n")
    return out


def test_check_catches_floating_pd_gate(tmp_path):
    def edit(lines):   # the tail emitter switch loses its gate driver: gate on an unused net
        return [l.replace("MNSW TE PDS VSS", "MNSW TE PDS_OPEN VSS") for l in lines]
    bad = parse_cdl(_damaged(tmp_path, "udsel_mux2_x1", edit))
    assert checks.floating_gates(bad) == ["MNSW"]
    assert any("floating" in e for e in checks.check_all(bad))
    assert checks.floating_gates(load_cell("udsel_mux2_x1")) == []


def test_check_catches_pin_order(tmp_path):
    def edit(lines):
        return [l.replace("S_P S_N Z_P Z_N", "S_N S_P Z_P Z_N") if l.startswith(".SUBCKT") else l
                for l in lines]
    bad = parse_cdl(_damaged(tmp_path, "udsel_mux2_x1", edit))
    assert checks.check_pins(bad)


@needs_ngspice
def test_vce_check_catches_base_only_pulled_low(tmp_path):
    """The known trap: in PD only the tail base is pulled low (no base-collector
    tie) -> the tail's collector floats up with its emitter at VSS."""
    def edit(lines):
        out = [l for l in lines if not l.startswith("MPS1 ")]
        i = next(k for k, l in enumerate(out) if l.startswith(".ENDS"))
        out.insert(i, "MNX TB PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1")
        return out
    bad = parse_cdl(_damaged(tmp_path, "udsel_mux2_x1", edit))
    assert checks.check_all(bad) == []            # statically fine ...
    r = run_cell(bad, "typ", 27.0)
    assert r.vce_max > VCE_LIMIT                   # ... but the Vce check fails
    assert r.worst_device().endswith("q7")        # on the tail


@needs_ngspice
def test_swing_check_catches_cut_tail(tmp_path):
    def edit(lines):
        return [l.replace("Q7 TC TB TE VSS", "Q7 TC TB TE_CUT VSS") for l in lines]
    bad = parse_cdl(_damaged(tmp_path, "udsel_mux2_x1", edit))
    r = run_cell(bad, "typ", 27.0)
    ok, msg = swing_ok(r)
    assert not ok, msg

"""`udsel characterise`: Liberty (typ, slow, fast) and datasheets from ngspice on the EXTRACTED cells.

    udsel characterise [CELL ...] [--jobs N] [--force] [--out DIR] [--cache DIR]
                       [--conds typ,slow,fast]

Every cell is extracted (klayout-pex 2.5D, CC; built first when its GDS is missing), then the
transient benches of udsel.characterisation.timing run (3 input slews x 3 loads per arc, at
every condition of timing.CONDITIONS: typ, slow, fast) and the datasheet benches (standby, wake-up, toggle rate); the writers in
udsel.views turn the results into lib/udsel_{typ,slow,fast}.lib and datasheets/CELL.md. Results
are cached per cell and condition in build/char/ (keyed by the extracted netlist and the
cell's timing record), so a second run only rewrites the files. At most ``--jobs`` ngspice
runs at once.

Naming cells characterises only those: their Liberty groups are replaced (or added) in the
committed libraries, every other cell's group is kept as it is there. A cell that does not
build, extract or characterise stops the command with its error; no library file is written
then.
"""
from __future__ import annotations

import argparse
import hashlib
import json
import math
import os
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict
from pathlib import Path

from ..cells import record
from .build import ROOT, atomic_write
from ..technology.kit import use_kit

LIB_DIR = ROOT / "lib"
DS_DIR = ROOT / "datasheets"
# the results cache; ``run(cache=...)`` moves it (the worker processes read it from the
# environment)
CACHE_ENV = "UDSEL_CHAR_DIR"
CHAR_DIR = Path(os.environ.get(CACHE_ENV) or ROOT / "build" / "char")
GDS_DIR = ROOT / "build" / "gds"
CONDS = ("typ", "slow", "fast")
BOUNDARY = (189, 4)


class CharacteriseError(RuntimeError):
    pass


def cell_width(cell: str) -> float:
    """Cell width (um) from the GDS boundary layer 189/4."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(GDS_DIR / f"{cell}.gds"))
    top = ly.cell(cell)
    li = ly.find_layer(*BOUNDARY)
    if top is None or li is None:
        raise CharacteriseError(f"{cell}: no top cell or no {BOUNDARY} boundary in its GDS")
    return db.Region(top.begin_shapes_rec(li)).bbox().width() * ly.dbu


def area(cell: str) -> float:
    from ..technology.template import HEIGHT
    return round(cell_width(cell) * HEIGHT, 4)


def logic_cells() -> list[str]:
    return [c for c in record.cells() if record.load(c).kind in ("logic", "driver")]


def passive_cells() -> list[str]:
    return [c for c in record.cells() if record.load(c).kind not in ("logic", "driver")]


# --------------------------------------------------------------------------
# cached results

def _key(cell: str) -> str:
    from ..characterisation import timing
    from ..characterisation.benches import BIAS_SOURCE, LINE_TERMINATION
    from ..extraction import pex
    res = pex.extract(cell)
    h = hashlib.sha256(res.spice.read_bytes())
    h.update(repr(timing.TIMING[cell]).encode())
    t = timing.TIMING[cell]
    if t.edge:
        h.update(f"edge {t.edge} q0 {t.q0}".encode())
    if t.slews:
        h.update(f"slews {t.slews}".encode())
    for helper in (BIAS_SOURCE, LINE_TERMINATION):
        h.update(timing.helper_source(helper).encode())
    h.update(b"v1")
    return h.hexdigest()[:16]


def _cached(path: Path, key: str, force: bool) -> dict | None:
    if not force and path.exists():
        data = json.loads(path.read_text())
        if data.get("key") == key:
            return data
    return None


def _memo(path: Path, key: str, force: bool, head: dict, compute) -> dict:
    """The result cached at ``path`` when its key matches; otherwise ``compute()`` (a dict),
    timed and written there behind ``head`` (cell, condition, ...)."""
    d = _cached(path, key, force)
    if d is not None:
        return d
    t0 = time.monotonic()
    d = {"key": key, **head, **compute()}
    d["seconds"] = round(time.monotonic() - t0, 1)
    atomic_write(path, json.dumps(d, indent=1))
    return d


def _log(s: str) -> None:
    print(s, flush=True)


def characterise_cached(cell: str, cond: str, force: bool = False) -> dict:
    """NLDM tables, pin capacitances, swing and currents of a cell at one condition."""
    from ..characterisation import timing

    def compute() -> dict:
        r = timing.characterise(timing.TIMING[cell], timing.CONDITIONS[cond], log=_log)
        return {"arcs": {k: asdict(v) for k, v in r.arcs.items()}, "pin_cap": r.pin_cap,
                "swing": r.swing, "tail": r.tail, "icc": r.icc}
    return _memo(CHAR_DIR / f"{cell}_{cond}.json", _key(cell) + "-e1", force,
                 {"cell": cell, "cond": cond}, compute)


def committed_toggle(cell: str, cond: str) -> float | None:
    """The toggle rate (GHz) datasheets/CELL.md states at ``cond`` (inf for "> f GHz"), None
    when it states none: the sweep starts there (timing.toggle_rate; the rate is the one of
    the full sweep, so a stale or damaged entry costs runs, never a value)."""
    import re
    path = DS_DIR / f"{cell}.md"
    if not path.exists():
        return None
    text = path.read_text()
    head = re.search(r"^\| quantity \|(.*)\| note \|$", text, re.M)
    row = re.search(r"^\| max toggle rate [^|]*\|(.*)\|[^|]*\|$", text, re.M)
    if not head or not row:
        return None
    cols = [c.strip() for c in head.group(1).split("|")]
    vals = [v.strip() for v in row.group(1).split("|")]
    if cond not in cols or len(vals) != len(cols):
        return None
    v = vals[cols.index(cond)]
    if v.startswith(">"):
        return math.inf
    m = re.fullmatch(r"([\d.]+) GHz", v)
    return float(m.group(1)) if m else None


def bench_cached(cell: str, cond: str, swing: float, force: bool = False,
                 toggle: bool = True) -> dict:
    """Datasheet benches of a cell at one condition: standby, wake-up, toggle rate.
    ``toggle=False``: without the toggle rate (what the Liberty alone needs, kept apart)."""
    from ..characterisation import timing
    from ..views.datasheet import DS_CONDS

    def compute() -> dict:
        t = timing.TIMING[cell]
        c = timing.Condition(cond, *DS_CONDS[cond])
        # the extra 125 C conditions (typ125, fast125) give the datasheet its standby only
        d = timing.standby_and_wakeup(t, c, log=_log, wakeup=cond in CONDS)
        if cond in CONDS and toggle:
            load = timing.loads_for(t)[1]
            d["toggle"] = timing.toggle_rate(t, c, load, dc_swing=swing, log=_log,
                                             hint=committed_toggle(cell, cond))
            d["toggle_load_pf"] = load
        return d
    # -ds3/-dss2: the standby continuation at timing.LEAKAGE_OPTIONS (gmin 1e-16, abstol 1e-15)
    name, tag = ("ds", "-ds3") if toggle else ("ds_static", "-dss2")
    return _memo(CHAR_DIR / f"{cell}_{cond}_{name}.json", _key(cell) + tag, force,
                 {"cell": cell, "cond": cond}, compute)


def standby_cached(cell: str, cond: str, force: bool = False) -> dict:
    """Standby of a cell without logic (bias, termination, decap) on its extracted layout."""
    from ..characterisation import timing
    from ..extraction import pex
    from ..views.datasheet import DS_CONDS
    key = hashlib.sha256(pex.extract(cell).spice.read_bytes()).hexdigest()[:16] + "-sb1"
    return _memo(CHAR_DIR / f"{cell}_{cond}_standby.json", key, force,
                 {"cell": cell, "cond": cond},
                 lambda: timing.standby_static(cell, timing.Condition(cond, *DS_CONDS[cond]),
                                               log=_log))


def committed_checks(cell: str, cond: str, base: str) -> dict:
    """The setup/hold rows (and CK pulse width) of one input as lib/udsel_COND.lib holds them,
    {} when it does not: the searches start there (constraints.input_checks; the results
    are those of a plain bisection, so a stale or damaged entry costs runs, never a value)."""
    import re
    from ..views.liberty import read_constraint
    path = LIB_DIR / f"udsel_{cond}.lib"
    rec = record.load(cell)
    ck = rec.latch or rec.edge       # a flip-flop's checks are against the rising CK_P edge
    if not path.exists() or not ck:
        return {}
    closing = "rising" if rec.edge else "falling"
    text = path.read_text()
    out: dict = {}
    try:
        for check in ("setup", "hold"):
            for edge, table in (("rise", "rise_constraint"), ("fall", "fall_constraint")):
                out[f"{check}_{edge}"] = read_constraint(text, cell, f"{base}_P", f"{ck}_P",
                                                         f"{check}_{closing}", table)
        i = text.index(f"pin ({ck}_P) {{", text.index(f"cell ({cell}) {{"))
        end = text.index("\n    }", i)
        for hl in ("high", "low") if rec.edge else ("high",):
            m = re.compile(rf"min_pulse_width_{hl} : ([-+0-9.eE]+);").search(text, i)
            if m and m.start() < end:
                out[f"min_pulse_width_{hl}"] = float(m.group(1))
    except (KeyError, ValueError, AttributeError):
        return {}
    return out


def checks_cached(cell: str, cond: str, base: str, force: bool = False) -> dict:
    """Setup/hold (and for the first input the CK pulse width) of one input of a latch cell."""
    from ..characterisation import constraints, timing
    key = _key(cell) + "-" + hashlib.sha256(
        json.dumps(constraints.criterion_for(cell), sort_keys=True).encode()).hexdigest()[:8]
    return _memo(CHAR_DIR / f"{cell}_{cond}_checks_{base}.json", key, force,
                 {"cell": cell, "cond": cond, "input": base},
                 lambda: constraints.input_checks(cell, timing.CONDITIONS[cond], base, log=_log,
                                                  hints=committed_checks(cell, cond, base)))


def tristate_cached(cell: str, cond: str, force: bool = False) -> dict:
    """Enable/disable (three-state) tables of a driver at one condition."""
    from ..characterisation import timing, tristate
    # -a: A toggles A_SETTLE ns before each enable (before: mid-power-down, over the disable)
    key = (_key(cell) + f"-ts{tristate.OFF:g}-{tristate.ON:g}-{tristate.STEP:g}"
           f"-a{tristate.A_SETTLE:g}")
    return _memo(CHAR_DIR / f"{cell}_{cond}_tristate.json", key, force,
                 {"cell": cell, "cond": cond},
                 lambda: tristate.characterise(cell, timing.CONDITIONS[cond], log=_log))


DIVIDER_CONDS = ("typ", "slow")     # the divider's input range: typ 27 C and slow 125 C


def dividers(cells: list[str]) -> list[str]:
    """Edge-triggered cells whose state is their only input (a divider)."""
    return [c for c in cells if record.load(c).edge and record.load(c).stateful]


def divider_cached(cell: str, cond: str, force: bool = False) -> dict:
    """The sensitivity curve and input frequency range of a divider at one condition."""
    from ..characterisation import divider, timing
    from ..characterisation.benches import BIAS_SOURCE
    from ..extraction import pex
    # what the sine bench reads: the extracted cell, the bias helper, the state at t = 0
    # (not the timing sequence or the table slews, which only the Liberty benches use)
    h = hashlib.sha256(pex.extract(cell).spice.read_bytes())
    h.update(f"{timing.helper_source(BIAS_SOURCE)} q0 {timing.TIMING[cell].q0}".encode())
    h.update(json.dumps({**divider.criterion(), "freqs": divider.FREQS,
                         "a_nom": divider.A_NOM}, sort_keys=True).encode())
    key = h.hexdigest()[:16] + "-div1"
    return _memo(CHAR_DIR / f"{cell}_{cond}_divider.json", key, force,
                 {"cell": cell, "cond": cond},
                 lambda: divider.frequency_range(cell, timing.CONDITIONS[cond],
                                                 record.load(cell).swing, log=_log))


def lib_extra(ds: dict, checks: dict | None, tristate: dict | None) -> dict:
    """What a cell's Liberty group carries beside its delay tables, from its datasheet benches:
    PD capacitance, static power by PD state (the larger of the VCC- and VSS-pin currents x
    VCC: a driver's tail current enters through the line, from the termination), the latch
    checks and the three-state arcs."""
    from ..characterisation.spice import VCC
    if "standby_vdd" in ds:
        # a level converter: VCC and the kit's 1.2 V VDD, each pin's current x its voltage
        from ..characterisation.spice import kit_vdd
        from ..views.datasheet import DS_CONDS
        vdd = kit_vdd(DS_CONDS[ds["cond"]][0])
        return {"pd_cap_pf": ds["pd_cap_pf"], "checks": checks, "tristate": tristate,
                "standby": ds["standby"] * VCC + ds["standby_vdd"] * vdd,
                "active": ds["active_icc"] * VCC + ds["active_idd"] * vdd}
    return {"pd_cap_pf": ds["pd_cap_pf"], "checks": checks, "tristate": tristate,
            "standby": max(ds["standby"], ds["standby_vss"]) * VCC,
            "active": max(ds["active_icc"], ds["active_tail"]) * VCC}


def drivers(cells: list[str]) -> list[str]:
    return [c for c in cells if record.load(c).kind == "driver"]


def cell_checks(cell: str, cond: str) -> dict | None:
    """The timing checks of a latch cell at one condition (cached per input), or None."""
    from ..characterisation import constraints
    bases = constraints.constrained_inputs(cell)
    if not bases:
        return None
    meta = ("key", "cell", "cond", "input", "seconds")
    return constraints.cell_checks({b: {k: v for k, v in checks_cached(cell, cond, b).items()
                                        if k not in meta} for b in bases})


def simulated(cell: str) -> bool:
    """A cell without logic whose extracted netlist has a device ngspice simulates (tie cells
    hold only ntap1/ptap1, which are not)."""
    from ..cells.spec import load_spec
    return any(d.kind != "tap" for d in load_spec(cell).devices.values())


def _job(args):
    what, cell, cond, extra = args
    use_kit()
    os.environ["UDSEL_SPICE_LOG_TAG"] = f"{what} {cell} {cond}" + (
        f" {extra[0]}" if what == "checks" else "")
    t0 = time.monotonic()
    try:
        if what == "lib":
            characterise_cached(cell, cond, extra)
        elif what == "checks":
            checks_cached(cell, cond, *extra)
        elif what == "tristate":
            tristate_cached(cell, cond, extra)
        elif what == "standby":
            standby_cached(cell, cond, extra)
        elif what == "divider":
            divider_cached(cell, cond, extra)
        else:
            bench_cached(cell, cond, *extra)
        return cell, cond, None, time.monotonic() - t0
    except Exception as exc:          # reported; the command fails after the others finish
        return cell, cond, f"{type(exc).__name__}: {str(exc)[-600:]}", time.monotonic() - t0


def _pool(jobs: list, n: int, tag: str, then=None) -> dict[tuple[str, str], str]:
    """Run ``jobs`` on ``n`` processes, in the order given (longest first). ``then(job)``
    names the jobs that may start once ``job`` is done (a datasheet bench needs the swing
    of its Liberty run): they join the queue then, so no process waits for a whole stage
    to end."""
    from concurrent.futures import FIRST_COMPLETED, wait
    failed = {}
    done = 0
    total = len(jobs)
    with ProcessPoolExecutor(max_workers=max(1, n)) as ex:
        running = {ex.submit(_job, j): j for j in jobs}
        while running:
            fin, _ = wait(running, return_when=FIRST_COMPLETED)
            for fu in fin:
                job = running.pop(fu)
                cell, cond, err, secs = fu.result()
                done += 1
                print(f"[{tag} {done}/{total}] {job[0]} {cell} {cond}: "
                      f"{'FAILED ' + err if err else 'done'} ({secs:.0f} s)", flush=True)
                if err:
                    failed[cell, cond] = err
                    continue
                for nxt in (then(job) if then else []):
                    total += 1
                    running[ex.submit(_job, nxt)] = nxt
    return failed


# --------------------------------------------------------------------------
# the command

def run(cells: list[str] | None = None, jobs: int = 3, force: bool = False, log=print,
        out: Path | None = None, cache: Path | None = None,
        conds: list[str] | None = None) -> dict[Path, str]:
    """Characterise ``cells`` (default: every logic cell), then write Liberty and datasheets
    (into lib/ and datasheets/, or ``out``/lib and ``out``/datasheets; the committed lib/
    still gives the kept groups and the checks' starting points). ``cache``: the results
    cache instead of build/char (an empty one regenerates everything). ``conds``: only these
    libraries (of typ, slow, fast), and then no datasheet (it has a column per condition)
    and no toggle rate. Returns the texts written, by path."""
    global CHAR_DIR
    from ..characterisation.timing import helper_source
    from ..extraction import pex
    from ..views import datasheet, liberty

    use_kit()
    if pex.default_mode() != "CC":
        raise CharacteriseError(
            f"{pex.MODE_ENV}={pex.default_mode()}: the Liberty files and datasheets state CC "
            "extraction (capacitance only) and are written from it; the RC benches are in "
            "docs/wires.md and docs/rc_cost.md (unset the variable)")
    if cache is not None:
        CHAR_DIR = Path(cache).resolve()
        os.environ[CACHE_ENV] = str(CHAR_DIR)
    lib_out = Path(out) / "lib" if out else LIB_DIR
    ds_out = Path(out) / "datasheets" if out else DS_DIR
    conds_ = tuple(c for c in CONDS if c in (conds or CONDS))
    if set(conds or CONDS) - set(CONDS) or not conds_:
        raise CharacteriseError(f"conditions {', '.join(conds or [])}: choose from "
                                f"{', '.join(CONDS)}")
    sheets = conds_ == CONDS          # the datasheets need every condition
    t_all = time.monotonic()
    every = logic_cells()
    named = bool(cells)
    cells = list(cells) if cells else every
    for c in cells:
        if c not in every:
            kind = record.load(c).kind if c in record.cells() else "not a library cell"
            raise CharacteriseError(f"{c}: no timing to characterise ({kind}); "
                                    f"logic cells: {', '.join(every)}")
    passive = passive_cells()
    log(f"[characterise] {len(cells)} cells, {len(passive)} without logic, {jobs} jobs")
    for c in cells + passive:
        pex.ensure_built(c)

    def extract(c: str) -> str:
        t0 = time.monotonic()
        r = pex.extract(c)
        return f"{c}: {time.monotonic() - t0:.1f} s{' (cached)' if r.cached else ''}"
    # every extraction the benches read (kpex runs on one core: ``jobs`` at once)
    from concurrent.futures import ThreadPoolExecutor
    from ..characterisation.benches import BIAS_SOURCE, LINE_TERMINATION
    need = list(dict.fromkeys(cells + [BIAS_SOURCE, LINE_TERMINATION]
                              + [c for c in passive if simulated(c)]))
    with ThreadPoolExecutor(max(1, jobs)) as ex:
        for line in ex.map(extract, need):
            log(f"[characterise] extracted {line}")
    from ..characterisation.constraints import constrained_inputs
    # one queue, longest first: the timing checks of the latch cells (one job per input),
    # the three-state tables (9 runs of 16000 steps), the delay tables; each datasheet
    # bench at typ/slow/fast joins
    # when its delay tables are done (its toggle rate is relative to their swing); the
    # 125 C standby benches and the cells without logic need nothing and come last
    jobs_ = [("checks", c, cond, (b, force)) for c in cells for cond in conds_
             for b in constrained_inputs(c)]
    if sheets:
        # a divider's input frequency range (its datasheet's; typ and slow 125 C): first
        jobs_ = [("divider", c, cond, force) for c in dividers(cells)
                 for cond in DIVIDER_CONDS] + jobs_
    jobs_ += [("tristate", c, cond, force) for c in drivers(cells) for cond in conds_]
    jobs_ += [("lib", c, cond, force) for c in cells for cond in conds_]
    if sheets:
        jobs_ += [("ds", c, k, (0.0, force)) for c in cells for k in datasheet.DS_CONDS
                  if k not in CONDS]
        jobs_ += [("standby", c, k, force) for c in passive if simulated(c)
                  for k in datasheet.STANDBY_CONDS.values()]

    def then(job):
        what, c, cond, _ = job
        if what != "lib":
            return []
        return [("ds", c, cond, (characterise_cached(c, cond)["swing"], force, sheets))]
    failed = _pool(jobs_, jobs, "characterise", then)
    if failed:
        raise CharacteriseError("not characterised: " + "; ".join(
            f"{c} {k}: {e}" for (c, k), e in failed.items()))
    results = {cond: {c: characterise_cached(c, cond) for c in cells} for cond in conds_}
    checks = {cond: {c: cell_checks(c, cond) for c in cells} for cond in conds_}
    tristates = {cond: {c: tristate_cached(c, cond) for c in drivers(cells)} for cond in conds_}
    from ..characterisation.benches import BIAS_SOURCE, LINE_TERMINATION
    helpers = {h: helper_source(h) for h in (BIAS_SOURCE, LINE_TERMINATION)}
    areas = {c: area(c) for c in cells + passive}
    extras: dict[str, dict[str, dict]] = {k: {} for k in conds_}
    texts: dict[Path, str] = {}
    for c in cells:
        ds = {k: bench_cached(c, k, 0.0, toggle=sheets)
              for k in (datasheet.DS_CONDS if sheets else conds_)}
        ts = {k: tristates[k][c] for k in conds_} if c in drivers(cells) else None
        if sheets:
            res = {k: results[k][c] for k in CONDS}
            div = ({k: divider_cached(c, k) for k in DIVIDER_CONDS} if c in dividers(cells)
                   else None)
            texts[ds_out / f"{c}.md"] = datasheet.markdown(
                c, res, ds, areas[c], helpers, {k: checks[k][c] for k in CONDS}, ts, div)
        for k in conds_:
            extras[k][c] = lib_extra(ds[k], checks[k][c], ts[k] if ts else None)
    for c in passive if sheets else []:
        sb = ({k: standby_cached(c, cond)["standby"] for k, cond in datasheet.STANDBY_CONDS.items()}
              if simulated(c) else None)
        texts[ds_out / f"{c}.md"] = datasheet.passive_markdown(c, areas[c], sb)
    keep = tuple(c for c in every if c not in cells) if named else ()
    for cond in conds_:
        path = LIB_DIR / f"udsel_{cond}.lib"
        kept = path.read_text() if keep else None
        if keep and not path.exists():
            raise CharacteriseError(f"{path}: missing, so the cells not named cannot be kept; "
                                    "run `udsel characterise` without cell names")
        texts[lib_out / path.name] = liberty.library_text(cond, results[cond], extras[cond],
                                                          passive, areas, kept=kept, keep=keep)
    for path, text in texts.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        atomic_write(path, text)
        log(f"[characterise] wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    log(f"[characterise] total {time.monotonic() - t_all:.0f} s")
    return texts


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="udsel characterise", description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--force", action="store_true")
    ap.add_argument("--out", type=Path)
    ap.add_argument("--cache", type=Path)
    ap.add_argument("--conds", help="comma-separated: only these libraries, no datasheets")
    a = ap.parse_args(argv)
    run(a.cells, a.jobs, a.force, out=a.out, cache=a.cache,
        conds=a.conds.split(",") if a.conds else None)
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())

"""Parasitic extraction of the Udsel cells with klayout-pex (kpex), 2.5D engine, CC or RC mode.

``extract(cell)`` runs ``kpex extract --pdk ihp-sg13g2 --2.5D --mode CC`` on
``build/gds/CELL.gds`` (LVS connectivity against ``netlists/CELL.cdl``) into
``build/pex/CELL/``; ``extract(cell, mode="RC")`` adds the wire resistance (kpex with the
tech info of udsel.extraction.kpex_rc, which knows the npn13G2 emitter window) into
``build/pex_rc/CELL/``; the same kpex run also writes the network reduced by TICER
(``--reduce ticer``: the nodes whose time constant is at most 0.1 ps eliminated), which
``mode="RC-TICER"`` reads. ``mode="R"`` extracts the resistor network alone (kpex --mode R,
into ``build/pex_r/CELL/``): no capacitor carries DC current, so a DC operating point on it is
the RC netlist's (tests/test_rc.py compares the two), at less than half the RC extraction's
time. The mode defaults to ``$UDSEL_EXTRACTION`` (CC when unset), so a
bench run can be switched to RC-extracted cells as a whole.  kpex exits 0 even when its LVS step reports "Netlists don't
match", so the verdict is read from its log and returned (``PexResult.lvs_match``).
Note that the LVS run inside kpex keeps every MOS finger as its own device, so a
multi-finger cell reports a mismatch there; the device comparison that counts is
``compare_to_cdl`` (fingers merged the way the kit LVS combines them), and
``kpex_lvs_differences`` sorts what kpex's LVS reports, so a test shows that every
difference comes from the split fingers.

``sim_netlist(cell)`` returns the path of an ngspice-ready netlist of the
extracted cell: kit device subcircuits (npn13G2 c b e bn, rppd 1 2 bn,
sg13_hv_nmos/pmos d g s b), names without ``$``/``\\``, every MOS finger with the
layout's AS/AD/PS/PD, and the coupling capacitors kpex found (``parasitics=False``
leaves them out).

Mode CC extracts capacitance only. Mode RC keeps kpex's resistor network: every device
terminal on its own node, the wires between them as resistors (``Extracted.res``), the
capacitors on the network's nodes; ``collapse`` joins each network back into one node per
net (for the device comparison and the net names).
"""
from __future__ import annotations

import hashlib
import json
import os
import re
import subprocess
import time
from collections import Counter, defaultdict
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

from ..cells.netlist import Device, Subckt, load_cell, parse_value

ROOT = Path(__file__).resolve().parents[2]
GDS_DIR = ROOT / "build" / "gds"
PEX_DIR = ROOT / "build" / "pex"
PEX_RC_DIR = ROOT / "build" / "pex_rc"
PEX_R_DIR = ROOT / "build" / "pex_r"
NETLIST_DIR = ROOT / "netlists"
KPEX = ROOT / ".venv" / "bin" / "kpex"
PDK = "ihp-sg13g2"
STAMP_VERSION = 1
MODES = ("CC", "RC", "RC-TICER", "R")
TICER_TAU = "0.1p"     # kpex's default: nodes with a time constant up to 0.1 ps eliminated
MODE_ENV = "UDSEL_EXTRACTION"


@contextmanager
def extraction_mode(mode: str):
    """Within: the benches read cells extracted in ``mode`` (sets $UDSEL_EXTRACTION)."""
    if mode.upper() not in MODES:
        raise ExtractionError(f"extraction mode {mode!r} is not one of {', '.join(MODES)}")
    old = os.environ.get(MODE_ENV)
    os.environ[MODE_ENV] = mode.upper()
    try:
        yield
    finally:
        if old is None:
            os.environ.pop(MODE_ENV, None)
        else:
            os.environ[MODE_ENV] = old


def default_mode() -> str:
    """The extraction the benches use: $UDSEL_EXTRACTION (CC or RC), CC when unset."""
    mode = os.environ.get(MODE_ENV, "CC").upper()
    if mode not in MODES:
        raise ExtractionError(f"{MODE_ENV}={mode!r}: not one of {', '.join(MODES)}")
    return mode


class ExtractionError(RuntimeError):
    pass


@dataclass
class Cap:
    name: str
    a: str
    b: str
    value: float        # F


@dataclass
class Res:
    name: str
    a: str
    b: str
    value: float        # ohm


@dataclass
class Extracted:
    name: str
    pins: list[str]
    devices: list[Device] = field(default_factory=list)
    caps: list[Cap] = field(default_factory=list)
    res: list[Res] = field(default_factory=list)

    def counts(self) -> dict[str, int]:
        c = {"npn": 0, "res": 0, "mos": 0}
        for d in self.devices:
            c[d.kind] = c.get(d.kind, 0) + 1
        return c

    def total_cap(self) -> float:
        return sum(c.value for c in self.caps)


@dataclass
class PexResult:
    cell: str
    run_dir: Path
    spice: Path            # kpex 2.5D netlist (devices + Cext)
    log: Path
    lvs_match: bool | None
    seconds: float
    cached: bool
    mode: str = "CC"


def _env() -> dict[str, str]:
    env = dict(os.environ)
    env["PDK"] = PDK
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env["OMP_NUM_THREADS"] = "1"
    return env


def _digest(*paths: Path) -> str:
    h = hashlib.sha256()
    h.update(str(STAMP_VERSION).encode())
    for p in paths:
        h.update(p.read_bytes())
    return h.hexdigest()


def ensure_built(cell: str) -> Path:
    """build/gds/CELL.gds, built with ``udsel build CELL`` when missing."""
    gds = GDS_DIR / f"{cell}.gds"
    if not gds.exists():
        udsel = ROOT / ".venv" / "bin" / "udsel"
        subprocess.run([str(udsel), "build", cell], cwd=ROOT, env=_env(), check=True,
                       capture_output=True, text=True)
        if not gds.exists():
            raise ExtractionError(f"udsel build {cell} wrote no {gds}")
    return gds


def extract(cell: str, gds: Path | None = None, cdl: Path | None = None,
            out_dir: Path | None = None, force: bool = False, threads: int = 2,
            timeout: float = 1800, mode: str | None = None) -> PexResult:
    """Run kpex (2.5D, ``mode`` CC or RC, default ``default_mode()``) on the cell; reuse the
    previous run while GDS, CDL (and for RC the tech info) are unchanged. One run per output
    directory at a time (a file lock: the pytest workers, and threads of one process, may ask
    for the same cell together; the second one then finds the cache)."""
    import fcntl
    mode = (mode or default_mode()).upper()
    if mode not in MODES:
        raise ExtractionError(f"{cell}: extraction mode {mode!r} is not one of {', '.join(MODES)}")
    gds = Path(gds) if gds else ensure_built(cell)
    cdl = Path(cdl) if cdl else NETLIST_DIR / f"{cell}.cdl"
    out = Path(out_dir) if out_dir else \
        {"CC": PEX_DIR, "R": PEX_R_DIR}.get(mode, PEX_RC_DIR) / cell
    kpex_mode = mode if mode in ("CC", "R") else "RC"
    out.mkdir(parents=True, exist_ok=True)
    with open(out / ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        res = _extract(cell, gds, cdl, out, force, threads, timeout, kpex_mode)
    if mode == "RC-TICER":
        reduced = res.run_dir / f"{cell}_k25d_pex_netlist_reduced.spice"
        if not reduced.exists():
            raise ExtractionError(f"{cell}: kpex wrote no reduced netlist {reduced}")
        res = PexResult(cell, res.run_dir, reduced, res.log, res.lvs_match, res.seconds,
                        res.cached, mode)
    return res


def _extract(cell: str, gds: Path, cdl: Path, out: Path, force: bool, threads: int,
             timeout: float, mode: str = "CC") -> PexResult:
    stamp = out / "stamp.json"
    tech = None
    if mode in ("RC", "R"):
        from .kpex_rc import tech_info
        tech = tech_info()
    digest = (_digest(gds, cdl) if mode == "CC" else _digest(gds, cdl, tech) +
              ("-RC-TICER" if mode == "RC" else "-R"))
    run_dir = out / f"{cell}__{cell}"
    spice = run_dir / f"{cell}_k25d_pex_netlist.spice"
    log = out / "kpex.out"
    if not force and stamp.exists() and spice.exists():
        info = json.loads(stamp.read_text())
        if info.get("digest") == digest:
            return PexResult(cell, run_dir, spice, log, info.get("lvs_match"),
                             info.get("seconds", 0.0), True, mode)
    if spice.exists():
        spice.unlink()
    launcher = [str(KPEX)] if mode == "CC" else \
        [str(KPEX.parent / "python"), "-m", "udsel.extraction.kpex_rc", str(tech)]
    reduce = ["--reduce", "ticer", "--reduce-tau", TICER_TAU] if mode == "RC" else []
    cmd = launcher + ["extract", "--pdk", PDK, "--2.5D", "--mode", mode, *reduce,
           "--gds", str(gds.resolve()), "--schematic", str(cdl.resolve()), "--cell", cell,
           "--out-dir", str(out.resolve()), "--threads", str(threads)]
    t0 = time.monotonic()
    proc = subprocess.run(cmd, cwd=out, env=_env(), capture_output=True, text=True,
                          timeout=timeout)
    seconds = time.monotonic() - t0
    text = proc.stdout + "\n" + proc.stderr
    log.write_text(" ".join(cmd) + "\n" + text)
    if proc.returncode != 0 or not spice.exists():
        raise ExtractionError(f"kpex failed for {cell} (exit {proc.returncode}), see {log}:\n"
                              + "\n".join(text.splitlines()[-30:]))
    lvs_match = lvs_verdict(run_dir, cell)
    stamp.write_text(json.dumps({"digest": digest, "lvs_match": lvs_match,
                                 "seconds": round(seconds, 1)}))
    return PexResult(cell, run_dir, spice, log, lvs_match, seconds, False, mode)


def lvs_verdict(run_dir: Path, cell: str) -> bool | None:
    """The verdict of kpex's LVS step from its log (kpex itself exits 0 either way)."""
    lvs_log = run_dir / f"{cell}_lvs.log"
    if not lvs_log.exists():
        return None
    text = lvs_log.read_text(errors="replace")
    if "Netlists don't match" in text:
        return False
    if "Netlists match" in text or "Congratulations" in text:
        return True
    return None


# --------------------------------------------------------------------------
# parsing the kpex netlist

_KINDS = {"npn13g2": ("npn", 4), "rppd": ("res", 3),
          "sg13_hv_nmos": ("mos", 4), "sg13_hv_pmos": ("mos", 4),
          "ntap1": ("tap", 2), "ptap1": ("tap", 2)}   # taps: well/substrate ties, no model


def _clean(name: str) -> str:
    """ngspice-safe node/instance name: drop '\\', '$' -> 'n'."""
    return name.replace("\\", "").replace("$", "n")


def _lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        s = raw.strip()
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        elif s:
            out.append(s)
    return out


def parse_pex(path: Path) -> Extracted:
    ext: Extracted | None = None
    for s in _lines(Path(path).read_text()):
        if s.startswith("*"):
            continue
        low = s.lower()
        if low.startswith(".subckt"):
            tok = s.split()
            ext = Extracted(tok[1], tok[2:])
            continue
        if low.startswith(".ends") or low.startswith(".") or ext is None:
            continue
        tok = s.split()
        head = tok[0][0].upper()
        if head == "C":
            ext.caps.append(Cap(_clean(tok[0]), _clean(tok[1]), _clean(tok[2]),
                                parse_value(tok[3])))
        elif head == "R":
            ext.res.append(Res(_clean(tok[0]), _clean(tok[1]), _clean(tok[2]),
                               parse_value(tok[3])))
        elif head == "X":
            pos = [t for t in tok[1:] if "=" not in t]
            params = dict(t.split("=", 1) for t in tok[1:] if "=" in t)
            model = pos[-1]
            if model.lower() not in _KINDS:
                raise ExtractionError(f"unknown device model in {path}: {s}")
            kind, nn = _KINDS[model.lower()]
            nodes = [_clean(n) for n in pos[:-1]]
            if len(nodes) != nn:
                raise ExtractionError(f"{tok[0]}: {len(nodes)} nodes, expected {nn}")
            ext.devices.append(Device(_clean(tok[0]), kind, model, nodes, params))
        else:
            raise ExtractionError(f"unexpected element in {path}: {s}")
    if ext is None:
        raise ExtractionError(f"no .SUBCKT in {path}")
    return ext


# --------------------------------------------------------------------------
# ngspice view

_MOS_KEEP = ("w", "l", "ng", "m", "as", "ad", "ps", "pd")


def _par(d: Device, keys: tuple[str, ...]) -> str:
    low = {k.lower(): v for k, v in d.params.items()}
    return " ".join(f"{k}={low[k]}" for k in keys if k in low)


def device_line(d: Device, junctions: bool = True, selft: int | None = 0) -> str:
    """One X line for the kit's ngspice device subcircuits.

    ``selft`` sets the npn13G2 self-heating switch (0 = off, as in every Udsel bench,
    docs/supply.md; None = the kit default)."""
    if d.kind == "npn":
        if d.p("m", 1) != 1:
            raise ExtractionError(f"{d.name}: npn13G2 with m != 1")
        par = _par(d, ("nx", "le", "we"))
        par = re.sub(r"\bnx=", "Nx=", par)
        if selft is not None:
            par += f" selft={selft}"
        model = "npn13G2"
    elif d.kind == "res":
        par = _par(d, ("w", "l", "ps", "b", "m"))
        model = "rppd"
    else:
        keys = _MOS_KEEP if junctions else ("w", "l", "ng", "m")
        par = _par(d, keys)
        model = d.model
    name = d.name if d.name.upper().startswith("X") else "X" + d.name
    return f"{name} {' '.join(d.nodes)} {model} {par}".rstrip()


def to_ngspice(ext: Extracted, parasitics: bool = True, junctions: bool = True,
               pins: list[str] | None = None, selft: int | None = 0) -> str:
    """ngspice .subckt of the extracted cell; ``pins`` reorders the ports (e.g. the CDL order)."""
    order = pins or ext.pins
    if sorted(order) != sorted(ext.pins):
        raise ExtractionError(f"{ext.name}: pin sets differ: {order} vs {ext.pins}")
    kind = ("RC" if ext.caps else "R") if ext.res else "CC"
    what = "parasitic resistors and capacitors" if ext.res else "parasitic capacitors"
    if not parasitics and ext.res:
        ext = collapse(ext)
    out = [f"* {ext.name}: extracted by kpex 2.5D ({kind}), udsel.extraction "
           f"({'with' if parasitics else 'without'} {what})",
           f".subckt {ext.name} {' '.join(order)}"]
    out += [device_line(d, junctions, selft) if d.kind != "tap" else f"* {d.name}: {d.model} tie"
            for d in ext.devices]
    if parasitics:
        for r in ext.res:
            out.append(f"{r.name} {r.a} {r.b} {r.value:.6g}")
        for c in ext.caps:
            if c.a != c.b:
                out.append(f"{c.name} {c.a} {c.b} {c.value:.6g}")
    out.append(f".ends {ext.name}")
    return "\n".join(out) + "\n"


def cdl_pins(cell: str) -> list[str]:
    return load_cell(cell).pins


def sim_netlist(cell: str, parasitics: bool = True, force: bool = False,
                mode: str | None = None) -> Path:
    """Path of an ngspice-ready extracted netlist of the cell (ports in the CDL order)."""
    res = extract(cell, force=force, mode=mode)
    ext = parse_pex(res.spice)
    dst = res.spice.parents[1] / f"{cell}{'_pex' if parasitics else '_nopar'}.sp"
    text = to_ngspice(ext, parasitics=parasitics, pins=cdl_pins(cell))
    if not dst.exists() or dst.read_text() != text:
        dst.write_text(text)
    return dst


def net_of_nodes(ext: Extracted) -> dict[str, str]:
    """Node -> net: the nodes the resistors join are one net, named by the node whose name
    is a pin or has no '.' (kpex names the network's nodes NET.P0.Metal1, NET.n8.Metal1 ...),
    else by the part before the first '.'."""
    parent: dict[str, str] = {}

    def find(n: str) -> str:
        parent.setdefault(n, n)
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n
    nodes = {n for d in ext.devices for n in d.nodes} | {n for c in ext.caps for n in (c.a, c.b)}
    for r in ext.res:
        parent[find(r.a)] = find(r.b)
    groups: dict[str, list[str]] = defaultdict(list)
    for n in nodes | {n for r in ext.res for n in (r.a, r.b)}:
        groups[find(n)].append(n)
    pins = set(ext.pins)
    out: dict[str, str] = {}
    for members in groups.values():
        named = sorted(m for m in members if m in pins) or sorted(m for m in members if "." not in m)
        name = named[0] if named else sorted(m.split(".", 1)[0] for m in members)[0]
        for m in members:
            out[m] = name
    return out


def collapse(ext: Extracted) -> Extracted:
    """The extracted cell with each resistor network joined into one node per net (no
    resistors): the devices as the LVS sees them, and the capacitors between nets."""
    if not ext.res:
        return ext
    net = net_of_nodes(ext)
    devices = [Device(d.name, d.kind, d.model, [net.get(n, n) for n in d.nodes], dict(d.params))
               for d in ext.devices]
    caps = [Cap(c.name, net.get(c.a, c.a), net.get(c.b, c.b), c.value) for c in ext.caps]
    return Extracted(ext.name, list(ext.pins), devices, caps)


# --------------------------------------------------------------------------
# LVS-style merging and comparison with the hand-written netlist

def _num(d: Device, key: str, default: float | None = None) -> float:
    return d.p(key, default)


def merge_mos(devices: list[Device]) -> list[Device]:
    """Combine parallel MOS fingers the way the LVS does: same model, L, gate, bulk and
    source/drain pair (either orientation) -> one device, W and AS/AD/PS/PD summed,
    ng = sum of the fingers' ng.  npn13G2 and rppd are left as they are."""
    groups: dict[tuple, list[Device]] = defaultdict(list)
    out: list[Device] = []
    for d in devices:
        if d.kind != "mos":
            out.append(d)
            continue
        dn, g, s, b = d.nodes
        key = (d.model.lower(), round(_num(d, "l") * 1e9), g, b, frozenset((dn, s)))
        groups[key].append(d)
    for key, ds in groups.items():
        first = ds[0]
        w = sum(_num(d, "w") for d in ds)
        ng = sum(int(_num(d, "ng", 1)) for d in ds)
        params = {"w": f"{w:.6g}", "l": f"{_num(first, 'l'):.6g}", "ng": str(ng), "m": "1"}
        for k in ("as", "ad", "ps", "pd"):
            if any(kk.lower() == k for kk in first.params):
                params[k] = f"{sum(_num(d, k, 0.0) for d in ds):.6g}"
        out.append(Device(first.name, "mos", first.model, list(first.nodes), params))
    return out


def _signature(d: Device) -> tuple:
    """Model and the parameters the LVS compares, rounded to 1e-4 um."""
    def um(k: str, default: float | None = None) -> int:
        return round(_num(d, k, default) * 1e10)
    if d.kind == "npn":
        return ("npn13g2", um("we"), um("le"), int(_num(d, "nx", 1)), int(_num(d, "m", 1)))
    if d.kind == "res":
        b = int(_num(d, "b", 0))
        # ps (the bend spacing) enters the rppd model only through b > 0 (leff); with
        # b = 0 it has no electrical meaning and the LVS extracts ps = 0.
        ps = um("ps", 0.0) if b else None
        return ("rppd", um("w"), um("l"), b, ps, int(_num(d, "m", 1)))
    return (d.model.lower(), um("w"), um("l"), int(_num(d, "ng", 1)), int(_num(d, "m", 1)))


def _terminal_classes(d: Device) -> list[tuple[str, str]]:
    """(terminal class, net); MOS source/drain share one class (they are symmetric)."""
    if d.kind == "npn":
        return list(zip(("c", "b", "e", "sub"), d.nodes))
    if d.kind == "res":
        return list(zip(("t", "t", "sub"), d.nodes))
    return list(zip(("sd", "g", "sd", "bulk"), d.nodes))


def _refine(devices: list[Device], pins: list[str], rounds: int = 12) -> tuple[Counter, Counter]:
    """Weisfeiler-Lehman colouring of the device/net graph, pins seeded by name.
    Returns the multisets of device colours and net colours."""
    dev_col, net_col = _colours(devices, pins, rounds)
    return Counter(dev_col.values()), Counter(net_col.values())


def net_names(cell: str, ext: Extracted, cdl: Subckt | None = None) -> dict[str, str]:
    """Extracted net -> the hand-written netlist's net of the same colour (the device/net graph
    coloured from the pin names; fingers merged on both sides). Nets whose colour is not
    unique on both sides (symmetric duplicates) keep their extracted name."""
    cdl = cdl or load_cell(cell)
    if ext.res:
        net = net_of_nodes(ext)
        names = net_names(cell, collapse(ext), cdl)
        return {n: names[m] for n, m in net.items() if m in names}
    _, ca = _colours(merge_mos(cdl.devices), cdl.pins)
    _, cb = _colours(merge_mos(ext.devices), ext.pins)
    by_a: dict[str, list[str]] = defaultdict(list)
    by_b: dict[str, list[str]] = defaultdict(list)
    for n, c in ca.items():
        by_a[c].append(n)
    for n, c in cb.items():
        by_b[c].append(n)
    return {nb[0]: by_a[c][0] for c, nb in by_b.items() if len(nb) == 1 and len(by_a.get(c, ())) == 1}


def _colours(devices: list[Device], pins: list[str], rounds: int = 12) -> tuple[dict, dict]:
    net_col: dict[str, str] = {}
    for d in devices:
        for _, n in _terminal_classes(d):
            net_col[n] = f"pin:{n.upper()}" if n.upper() in {p.upper() for p in pins} else "net"
    dev_col = {i: repr(_signature(d)) for i, d in enumerate(devices)}
    for _ in range(rounds):
        new_dev = {}
        for i, d in enumerate(devices):
            terms = sorted(f"{t}={net_col[n]}" for t, n in _terminal_classes(d))
            new_dev[i] = hashlib.sha1((dev_col[i] + "|" + ",".join(terms)).encode()).hexdigest()
        inc: dict[str, list[str]] = defaultdict(list)
        for i, d in enumerate(devices):
            for t, n in _terminal_classes(d):
                inc[n].append(f"{t}:{new_dev[i]}")
        new_net = {n: (c if c.startswith("pin:") else
                       hashlib.sha1((c + "|" + ",".join(sorted(inc[n]))).encode()).hexdigest())
                   for n, c in net_col.items()}
        dev_col, net_col = new_dev, new_net
    return dev_col, net_col


@dataclass
class Comparison:
    cell: str
    cdl_counts: dict[str, int]
    ext_counts: dict[str, int]          # after merging
    ext_raw_counts: dict[str, int]      # before merging (every finger)
    params_equal: bool
    topology_equal: bool
    only_cdl: list[tuple] = field(default_factory=list)
    only_ext: list[tuple] = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return self.cdl_counts == self.ext_counts and self.params_equal and self.topology_equal


def compare_to_cdl(cell: str, ext: Extracted, cdl: Subckt | None = None) -> Comparison:
    """Devices, their parameters and connectivity of the extracted cell vs the CDL."""
    cdl = cdl or load_cell(cell)
    ext = collapse(ext)
    merged = merge_mos(ext.devices)
    ref = merge_mos(cdl.devices)        # the LVS merges parallel devices on both sides
    a = Counter(_signature(d) for d in ref)
    b = Counter(_signature(d) for d in merged)
    ca, na = _refine(ref, cdl.pins)
    cb, nb = _refine(merged, ext.pins)
    return Comparison(cell, Extracted(cell, cdl.pins, ref).counts(),
                      Extracted(cell, ext.pins, merged).counts(),
                      ext.counts(), a == b, ca == cb and na == nb,
                      sorted((a - b).elements()), sorted((b - a).elements()))


def merged_subckt(ext: Extracted) -> Subckt:
    """The extracted devices, fingers merged, as a characterisation Subckt (no parasitics)."""
    ext = collapse(ext)
    return Subckt(ext.name, list(ext.pins), merge_mos(ext.devices))


@dataclass
class LvsDifference:
    """What kpex's LVS step reported for one cell, sorted by cause."""
    circuit_match: bool
    layout_mos: dict[str, int]             # MOS class -> devices kpex extracted (one per finger)
    cdl_fingers: dict[str, int]            # MOS class -> sum of ng over the CDL devices
    bipolar_resistor_matched: int          # npn13G2 and rppd devices paired, parameters equal
    mos_unresolved: int                    # MOS devices (either side) left unpaired or differing
    unpaired_alike: int                    # npn13G2/rppd the matcher left unpaired, found on
                                           # both sides alike: class, parameters, and the pins
                                           # and paired nets on their terminals
    other: list[str]                       # every difference not explained above

    @property
    def fingers_only(self) -> bool:
        """Every difference involves the MOS or devices the matcher left unpaired (found
        alike on both sides), and kpex extracted exactly one MOS device per finger."""
        return not self.other and self.layout_mos == self.cdl_fingers


MOS_CLASSES = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")


def kpex_lvs_differences(res: PexResult) -> LvsDifference:
    """Read kpex's LVS database and sort its differences.

    kpex's LVS keeps each finger of a multi-finger MOS as a device of its own, where the CDL
    (and the kit's LVS, which merges fingers) has one device with ng fingers. The pairing
    then fails around those devices: fingers and CDL devices left unpaired, the nets that
    join them reported mismatched, and where a symmetric pair stays ambiguous, its npn13G2
    or rppd left unpaired too. Such devices are compared as multisets of the two sides: class,
    parameters, and per terminal the pin or the net the matcher paired ('*' where the net is
    unresolved), so a device moved to another pin is still told apart. Anything else (a device with other parameters, unpaired
    devices that differ, a net that touches no MOS, a pin) goes to ``other``; the per-class
    count of extracted MOS devices is compared with the CDL's finger count.
    """
    import klayout.db as db
    db_path = res.run_dir / f"{res.cell}.lvsdb.gz"
    if not db_path.exists():
        raise ExtractionError(f"{res.cell}: kpex wrote no LVS database {db_path}")
    lvs = db.LayoutVsSchematic()
    lvs.read(str(db_path))
    xref = lvs.xref()
    ok = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    fingers: Counter = Counter()
    for d in load_cell(res.cell).devices:
        if d.model in MOS_CLASSES:
            fingers[d.model] += int(float(d.params.get("ng", "1")))
    layout_mos: Counter = Counter()
    for c in lvs.netlist().each_circuit():
        for d in c.each_device():
            if d.device_class().name in MOS_CLASSES:
                layout_mos[d.device_class().name] += 1
    other: list[str] = []
    matched = unresolved = 0
    circuit_match = True
    loose: dict[bool, list] = {False: [], True: []}     # layout only, schematic only

    def _params(d) -> tuple:
        return tuple(sorted((p.name, round(d.parameter(p.name), 9))
                            for p in d.device_class().parameter_definitions()))

    def touches_mos(net) -> bool:
        return net is not None and any(t.device().device_class().name in MOS_CLASSES
                                       for t in net.each_terminal())

    def _terminals(d, schematic: bool, resolved: dict) -> tuple:
        """Per terminal: the schematic name of its net where that net is a pin or one the
        matcher paired, '*' where it is unresolved."""
        out = []
        for i, t in enumerate(d.device_class().terminal_definitions()):
            n = d.net_for_terminal(i)
            key = "*"
            if n is not None:
                if n.pin_count() > 0:
                    key = n.name
                else:
                    key = resolved[schematic].get(n.expanded_name(), "*")
            out.append((t.name.lower().rsplit("_", 1)[-1], key))
        return tuple(out)

    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        if a is None or b is None:
            other.append(f"circuit {a.name if a else '-'} / {b.name if b else '-'} unpaired")
            continue
        circuit_match &= cp.status() in ok
        # nets the matcher paired: layout name -> schematic name, schematic name -> itself
        resolved: dict[bool, dict[str, str]] = {False: {}, True: {}}
        for np_ in xref.each_net_pair(cp):
            if np_.status() in ok and np_.first() is not None and np_.second() is not None:
                resolved[False][np_.first().expanded_name()] = np_.second().name
                resolved[True][np_.second().expanded_name()] = np_.second().name
        for dp in xref.each_device_pair(cp):
            la, sb = dp.first(), dp.second()
            cls = (la or sb).device_class().name
            if cls in MOS_CLASSES:
                unresolved += la is None or sb is None or dp.status() not in ok
            elif la is None or sb is None:
                # left unpaired by the matcher: kept aside, compared below by value and by
                # the pins and resolved nets on its terminals
                d = la or sb
                loose[la is None].append((cls.lower(), _params(d),
                                          _terminals(d, la is None, resolved)))
            elif dp.status() != db.NetlistCrossReference.Match:
                other.append(f"{cls} {la.expanded_name()}/{sb.expanded_name()}: {dp.status()}")
            else:
                matched += 1
        for np_ in xref.each_net_pair(cp):
            if np_.status() in ok:
                continue
            la, sb = np_.first(), np_.second()
            if not (touches_mos(la) or touches_mos(sb)):
                n = la or sb
                other.append(f"net {n.name or n.expanded_name()}: {np_.status()}, touches no MOS")
        for pp in xref.each_pin_pair(cp):
            if pp.status() not in ok:
                p = pp.first() or pp.second()
                other.append(f"pin {p.name()}: {pp.status()}")
    if Counter(loose[False]) != Counter(loose[True]):
        other.append(f"non-MOS devices left unpaired differ: layout {sorted(loose[False])}, "
                     f"schematic {sorted(loose[True])}")
    return LvsDifference(circuit_match, dict(layout_mos), dict(fingers), matched, unresolved,
                         len(loose[False]), other)

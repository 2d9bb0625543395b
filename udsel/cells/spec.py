"""A cell spec: devices, nets, pairs and matched groups, read from netlists/<cell>.cdl.

This is the project's one CDL reader: layout (placement, routing), extraction and
characterisation all take its result (``udsel.cells.netlist`` turns it into ngspice text).
The netlist is written from the circuit (never extracted); its structured comments declare what
layout must respect:  `*.pair Q1 Q2` (a differential pair, mirrored), `*.match R1 R2` (matched
loads), `*.tail Q5` (a tail device, on the axis when alone).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

NETLIST_DIR = Path(__file__).resolve().parents[2] / "netlists"

MODELS = {
    "npn13G2": ("C", "B", "E"),
    "rppd": ("A", "B"),
    "sg13_hv_nmos": ("D", "G", "S", "BULK"),
    "sg13_hv_pmos": ("D", "G", "S", "BULK"),
    "ntap1": ("A", "B"),
    "ptap1": ("A", "B"),
}
# positional nodes per model as the kit's LVS deck writes them (npn13G2 and rppd carry the
# substrate node after their terminals)
NODES = {"npn13G2": 4, "rppd": 3, "sg13_hv_nmos": 4, "sg13_hv_pmos": 4, "ntap1": 2, "ptap1": 2}
KIND = {"npn13G2": "npn", "rppd": "res", "sg13_hv_nmos": "mos", "sg13_hv_pmos": "mos",
        "ntap1": "tap", "ptap1": "tap"}


# Router neighbour rule (udsel.routing.route): which net classes may not take Metal3 tracks next
# to each other where their trunks overlap, from the strictest level (0) to none (2). A switching
# node beside a tail base or the bias couples its edges into every tail current it sets.
LEVELS = {
    0: {("switch", "quiet"), ("switch", "bias"), ("diff", "quiet")},
    1: {("switch", "quiet"), ("diff", "quiet")},
    2: set(),
}


class SpecError(ValueError):
    """A malformed cell spec: the message names the cell, the line and what is wrong."""


@dataclass
class DeviceSpec:
    name: str
    model: str
    nets: dict[str, str]  # terminal -> net
    params: dict[str, float]  # lower-case name -> SI value
    nodes: list[str] = field(default_factory=list)   # every positional node (substrate too)
    text: dict[str, str] = field(default_factory=dict)  # parameters as written ('Nx': '1')

    @property
    def kind(self) -> str:
        return KIND[self.model]


@dataclass
class CellSpec:
    name: str
    ports: list[str]
    devices: dict[str, DeviceSpec] = field(default_factory=dict)
    pairs: list[tuple[str, str]] = field(default_factory=list)
    matches: list[list[str]] = field(default_factory=list)
    tails: list[str] = field(default_factory=list)
    # 'cell': pairs mirror about the cell's axis; 'local': each pair's halves abut and mirror about
    # their own centre (for cells with many pairs, whose nets would otherwise all cross the axis)
    axis: str = "cell"
    path: Path | None = None

    def mirrored(self) -> list[tuple[str, str]]:
        """Every two devices that must be mirror images: the declared pairs, and each matched
        group taken two by two in the order written (R1/R2, R3/R4: a P-side and an N-side load)."""
        out = [tuple(p) for p in self.pairs]
        for g in self.matches:
            out += [(g[k], g[k + 1]) for k in range(0, len(g), 2)]
        return out

    def net_classes(self) -> dict[str, str]:
        """Every net by what it carries, from the netlist alone:
        supply  VCC, VSS;
        quiet   the base of a tail device (*.tail): it sets the tail current;
        bias    the bias port VB, and the static power-down tree: PD and the all-MOS nets driven
                from it (PDB, PDS);
        diff    one side of a differential pair (name ending _P or _N);
        switch  every other net: single-ended switching nodes (pair emitters, tail collectors)."""
        out: dict[str, str] = {}
        tails = set(self.tails)
        nets = self.nets()
        # the power-down tree: PD and every all-MOS net driven by a MOS whose gate is on the tree
        static = {"PD"} & set(nets)
        grew = True
        while grew:
            grew = False
            for d in self.devices.values():
                n = d.nets.get("D")
                if (d.kind == "mos" and d.nets.get("G") in static and n not in static and n in nets
                        and n not in ("VCC", "VSS")
                        and all(self.devices[e].kind == "mos" for e, _ in nets[n])):
                    static.add(n)
                    grew = True
        for n, pins in nets.items():
            if n in ("VCC", "VSS"):
                out[n] = "supply"
            elif any(d in tails and t == "B" for d, t in pins):
                out[n] = "quiet"
            elif n == "VB" or n in static:
                out[n] = "bias"
            elif n.endswith(("_P", "_N")):
                out[n] = "diff"
            else:
                out[n] = "switch"
        return out

    def apart(self, level: int) -> list[tuple[str, str]]:
        """Net pairs whose Metal3 trunks may not lie on adjacent tracks where they overlap in x, at
        neighbour-rule `level` (LEVELS; 0 strictest)."""
        if level not in LEVELS:
            raise SpecError(f"{self.name}: neighbour-rule level {level!r} unknown (known: {sorted(LEVELS)})")
        rule = {frozenset(p) for p in LEVELS[level]}
        cls = self.net_classes()
        nets = sorted(cls)
        return [(a, b) for i, a in enumerate(nets) for b in nets[i + 1:]
                if frozenset((cls[a], cls[b])) in rule]

    def nets(self) -> dict[str, list[tuple[str, str]]]:
        out: dict[str, list[tuple[str, str]]] = {}
        for d in self.devices.values():
            for t, n in d.nets.items():
                out.setdefault(n, []).append((d.name, t))
        return out


_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
       "t": 1e12}


def parse_value(s: str) -> float:
    """SPICE number in SI units ('0.9u' -> 9e-07)."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", s.strip().lower())
    if not m:
        raise ValueError(f"not a number: {s!r}")
    return float(m.group(1)) * _SI.get(m.group(2) or "", 1.0)


def _lines(text: str):
    buf: list[tuple[int, str]] = []
    for no, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if line.startswith("+") and buf:
            buf[-1] = (buf[-1][0], buf[-1][1] + " " + line[1:])
        else:
            buf.append((no, line))
    return buf


def parse_cdl(path: Path, cell: str | None = None) -> CellSpec:
    text = path.read_text()
    spec: CellSpec | None = None
    notes: list[tuple[str, list[str], str]] = []
    for no, line in _lines(text):
        s = line.strip()
        if not s:
            continue
        low = s.lower()
        where = f"{path}:{no}"
        if low.startswith(".subckt"):
            tok = s.split()
            if cell is None or tok[1] == cell:
                spec = CellSpec(tok[1], [t for t in tok[2:] if "=" not in t], path=path)
            continue
        if spec is None:
            continue
        if low.startswith(".ends"):
            break
        if s.startswith("*."):
            key, *names = s[2:].split()
            if key in ("pair", "match", "tail"):
                notes.append((key, names, where))
            elif key == "symmetry":
                if names not in (["cell"], ["local"]):
                    raise SpecError(f"{spec.name}: {where}: *.symmetry must be 'cell' or 'local'")
                spec.axis = names[0]
            continue
        if s.startswith("*"):
            continue
        tok = s.split()
        name = tok[0]
        words = [t for t in tok[1:] if "=" not in t]
        params = {}
        for t in tok[1:]:
            if "=" in t:
                k, v = t.split("=", 1)
                try:
                    params[k.lower()] = parse_value(v)
                except ValueError:
                    raise SpecError(f"{spec.name}: {where}: bad value {t!r} for device {name}") from None
        model = next((w for w in words if w in MODELS), None)
        if model is None:
            raise SpecError(f"{spec.name}: {where}: unknown device model on line {s!r} "
                            f"(known: {', '.join(MODELS)})")
        nodes = words[: words.index(model)]
        terms = MODELS[model]
        if len(nodes) != NODES[model]:
            want = " ".join(terms + (("SUB",) if NODES[model] > len(terms) else ()))
            raise SpecError(f"{spec.name}: {where}: {name} has {len(nodes)} nodes, expected {want}")
        if name in spec.devices:
            raise SpecError(f"{spec.name}: {where}: device {name} defined twice")
        text_ = dict(t.split("=", 1) for t in tok[1:] if "=" in t)
        spec.devices[name] = DeviceSpec(name, model, dict(zip(terms, nodes)), params, nodes, text_)
    if spec is None:
        raise SpecError(f"{cell or path.stem}: no .SUBCKT {cell or ''} in {path}")
    for key, names, where in notes:
        _annotate(spec, key, names, where)
    return spec


def _annotate(spec: CellSpec, key: str, names: list[str], where: str) -> None:
    """Apply one structured comment; the halves of a pair or a matched group must be identical."""
    for n in names:
        if n not in spec.devices:
            raise SpecError(f"{spec.name}: {where}: *.{key} names unknown device {n!r}")
    if key == "pair":
        if len(names) != 2:
            raise SpecError(f"{spec.name}: {where}: *.pair needs two devices, got {names}")
        a, b = (spec.devices[n] for n in names)
        if a.model != b.model or a.params != b.params:
            raise SpecError(
                f"{spec.name}: {where}: pair {names[0]}/{names[1]} halves differ "
                f"({a.model} {a.params} vs {b.model} {b.params})")
        spec.pairs.append((names[0], names[1]))
    elif key == "match":
        if len(names) < 2 or len(names) % 2:
            raise SpecError(f"{spec.name}: {where}: *.match {' '.join(names)}: a matched group is "
                            "mirrored two by two, so it needs an even number of devices")
        ref = spec.devices[names[0]]
        for n in names[1:]:
            d = spec.devices[n]
            if d.model != ref.model or d.params != ref.params:
                raise SpecError(f"{spec.name}: {where}: matched {names[0]}/{n} differ")
        spec.matches.append(names)
    else:
        spec.tails.extend(names)


def load_spec(cell: str) -> CellSpec:
    p = NETLIST_DIR / f"{cell}.cdl"
    if not p.exists():
        raise SpecError(f"{cell}: no netlist {p}")
    return parse_cdl(p, cell)

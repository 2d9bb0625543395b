"""The circuit of a cell as simulators and extraction compare it: devices with every
positional node, and its ngspice text.

Built from the one CDL reader (``udsel.cells.spec``); extraction builds the same
``Subckt`` from kpex output, so hand-written and extracted cells compare like for like.
In the kit's ngspice models npn13G2, rppd and sg13_hv_* are subcircuits, so every
device becomes an ``X`` instance.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from .spec import NETLIST_DIR, CellSpec, load_spec, parse_cdl as _parse_spec, parse_value

__all__ = ["Device", "Subckt", "cell_path", "from_spec", "load_cell", "parse_cdl", "parse_value",
           "to_ngspice"]


@dataclass
class Device:
    name: str            # instance name as in the CDL (Q1, R3, M2)
    kind: str            # 'npn', 'res', 'mos', 'tap'
    model: str           # npn13G2, rppd, sg13_hv_nmos, sg13_hv_pmos
    nodes: list[str]     # npn: C B E SUB; res: A B SUB; mos: D G S B
    params: dict[str, str]

    def p(self, key: str, default: float | None = None) -> float:
        for k, v in self.params.items():
            if k.lower() == key.lower():
                return parse_value(v)
        if default is None:
            raise KeyError(f"{self.name}: no parameter {key}")
        return default


@dataclass
class Subckt:
    name: str
    pins: list[str]
    devices: list[Device] = field(default_factory=list)
    pairs: list[tuple[str, ...]] = field(default_factory=list)
    matches: list[tuple[str, ...]] = field(default_factory=list)
    tails: list[str] = field(default_factory=list)
    path: Path | None = None

    def by_kind(self, kind: str) -> list[Device]:
        return [d for d in self.devices if d.kind == kind]

    def device(self, name: str) -> Device:
        for d in self.devices:
            if d.name == name:
                return d
        raise KeyError(name)

    def nets(self) -> set[str]:
        out: set[str] = set()
        for d in self.devices:
            out.update(d.nodes)
        return out

    def counts(self) -> dict[str, int]:
        c = {"npn": 0, "res": 0, "mos": 0}
        for d in self.devices:
            c[d.kind] = c.get(d.kind, 0) + 1
        return c


def from_spec(spec: CellSpec) -> Subckt:
    devs = [Device(d.name, d.kind, d.model, list(d.nodes), dict(d.text))
            for d in spec.devices.values()]
    return Subckt(spec.name, list(spec.ports), devs, [tuple(p) for p in spec.pairs],
                  [tuple(m) for m in spec.matches], list(spec.tails), spec.path)


def parse_cdl(path: str | Path) -> Subckt:
    return from_spec(_parse_spec(Path(path)))


def cell_path(cell: str) -> Path:
    return NETLIST_DIR / f"{cell}.cdl"


def load_cell(cell: str) -> Subckt:
    return from_spec(load_spec(cell))


def _fmt(params: dict[str, str], keep: list[str]) -> str:
    out = []
    lower = {k.lower(): (k, v) for k, v in params.items()}
    for key in keep:
        if key.lower() in lower:
            k, v = lower[key.lower()]
            out.append(f"{k}={v}")
    return " ".join(out)


def to_ngspice(sub: Subckt, selft: int | str | None = None) -> str:
    """An ngspice .subckt for the cell (kit device subcircuits as X instances).

    ``selft`` overrides the self-heating switch of the npn13G2 model (1 = on, the
    kit default; 0 = off, or a parameter expression such as ``{selft}``) when given.
    """
    lines = [f"* ngspice view of {sub.name} (generated from CDL by udsel.cells.netlist)",
             f".subckt {sub.name} {' '.join(sub.pins)}"]
    for d in sub.devices:
        if d.kind == "npn":
            if d.p("m", 1) != 1:
                raise ValueError(f"{sub.name}.{d.name}: m != 1 not supported for npn13G2 in ngspice")
            par = _fmt(d.params, ["Nx", "we", "le"])
            if selft is not None:
                par += f" selft={selft}"
            lines.append(f"X{d.name} {' '.join(d.nodes)} npn13G2 {par}")
        elif d.kind == "res":
            par = _fmt(d.params, ["w", "l", "ps", "b", "m"])
            lines.append(f"X{d.name} {' '.join(d.nodes)} rppd {par}")
        elif d.kind == "mos":
            par = _fmt(d.params, ["w", "l", "ng", "m"])
            lines.append(f"X{d.name} {' '.join(d.nodes)} {d.model} {par}")
        else:
            raise ValueError(f"{sub.name}.{d.name}: {d.model} is a tie, not simulated")
    lines.append(f".ends {sub.name}")
    return "\n".join(lines) + "\n"

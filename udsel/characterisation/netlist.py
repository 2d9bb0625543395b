"""CDL (KLayout-LVS form) -> ngspice netlist converter for the Udsel cells.

The CDL files in netlists/ hold one ``.SUBCKT`` each, in the form the SG13G2
KLayout LVS deck reads::

    Q1 C B E SUB npn13G2 we=0.07u le=0.9u Nx=1 m=1
    R1 A B SUB rppd w=2u l=1.115u ps=0.18u b=0 m=1
    M1 D G S B sg13_hv_nmos w=4u l=0.45u ng=2 m=1

In the kit's ngspice models all three are subcircuits (npn13G2 c b e bn,
rppd 1 2 bn, sg13_hv_nmos d g s b), so every device becomes an ``X`` instance.
Structured comments (``*.pair``, ``*.match``, ``*.tail``) are kept as data.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
NETLIST_DIR = ROOT / "netlists"

NPN_MODELS = {"npn13g2"}
RES_MODELS = {"rppd"}
MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos"}

_SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
       "n": 1e-9, "p": 1e-12, "f": 1e-15}


def parse_value(text: str) -> float:
    """Parse a SPICE number with an optional scale suffix (1.115u, 2k, 3meg)."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text.strip())
    if not m:
        raise ValueError(f"not a number: {text!r}")
    num, suf = float(m.group(1)), m.group(2).lower()
    if not suf:
        return num
    for key in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if suf.startswith(key):
            return num * _SI[key]
    raise ValueError(f"unknown suffix in {text!r}")


@dataclass
class Device:
    name: str            # instance name as in the CDL (Q1, R3, M2)
    kind: str            # 'npn', 'res', 'mos'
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
            c[d.kind] += 1
        return c


def _logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_cdl_text(text: str, path: Path | None = None) -> Subckt:
    sub: Subckt | None = None
    for line in _logical_lines(text):
        s = line.strip()
        if not s:
            continue
        low = s.lower()
        if low.startswith("*."):
            if sub is None:
                continue
            tag, *names = s[2:].split()
            tag = tag.lower()
            if tag == "pair":
                sub.pairs.append(tuple(names))
            elif tag == "match":
                sub.matches.append(tuple(names))
            elif tag == "tail":
                sub.tails.extend(names)
            continue
        if s.startswith("*") or s.startswith("$"):
            continue
        if low.startswith(".subckt"):
            if sub is not None:
                raise ValueError("more than one .SUBCKT in a cell netlist")
            tok = s.split()
            sub = Subckt(tok[1], tok[2:], path=path)
            continue
        if low.startswith(".ends"):
            continue
        if low.startswith("."):
            continue
        if sub is None:
            raise ValueError(f"device outside .SUBCKT: {s}")
        tok = s.split()
        name = tok[0]
        pos = [t for t in tok[1:] if "=" not in t]
        params = dict(t.split("=", 1) for t in tok[1:] if "=" in t)
        model = pos[-1]
        nodes = pos[:-1]
        ml = model.lower()
        first = name[0].upper()
        if first == "Q" and ml in NPN_MODELS:
            kind, nn = "npn", 4
        elif first == "R" and ml in RES_MODELS:
            kind, nn = "res", 3
        elif first == "M" and ml in MOS_MODELS:
            kind, nn = "mos", 4
        else:
            raise ValueError(f"unsupported device line: {s}")
        if len(nodes) != nn:
            raise ValueError(f"{name}: expected {nn} nodes, got {nodes}")
        sub.devices.append(Device(name, kind, model, nodes, params))
    if sub is None:
        raise ValueError("no .SUBCKT found")
    return sub


def parse_cdl(path: str | Path) -> Subckt:
    path = Path(path)
    return parse_cdl_text(path.read_text(), path)


def cell_path(cell: str) -> Path:
    return NETLIST_DIR / f"{cell}.cdl"


def load_cell(cell: str) -> Subckt:
    return parse_cdl(cell_path(cell))


def _fmt(params: dict[str, str], keep: list[str], drop_unit_m: bool = False) -> str:
    out = []
    lower = {k.lower(): (k, v) for k, v in params.items()}
    for key in keep:
        if key.lower() in lower:
            k, v = lower[key.lower()]
            if drop_unit_m and key.lower() == "m" and parse_value(v) == 1:
                continue
            out.append(f"{k}={v}")
    return " ".join(out)


def to_ngspice(sub: Subckt, selft: int | None = None) -> str:
    """Return an ngspice .subckt for the cell (kit device subcircuits as X instances).

    ``selft`` overrides the self-heating switch of the npn13G2 model (1 = on, the
    kit default; 0 = off) when given.
    """
    lines = [f"* ngspice view of {sub.name} (generated from CDL by udsel.characterisation.netlist)",
             f".subckt {sub.name} {' '.join(sub.pins)}"]
    for d in sub.devices:
        if d.kind == "npn":
            if d.p("m", 1) != 1:
                raise ValueError(f"{d.name}: m != 1 not supported for npn13G2 in ngspice")
            par = _fmt(d.params, ["Nx", "we", "le"])
            if selft is not None:
                par += f" selft={selft}"
            lines.append(f"X{d.name} {' '.join(d.nodes)} npn13G2 {par}")
        elif d.kind == "res":
            par = _fmt(d.params, ["w", "l", "ps", "b", "m"])
            lines.append(f"X{d.name} {' '.join(d.nodes)} rppd {par}")
        else:
            par = _fmt(d.params, ["w", "l", "ng", "m"])
            lines.append(f"X{d.name} {' '.join(d.nodes)} {d.model} {par}")
    lines.append(f".ends {sub.name}")
    return "\n".join(lines) + "\n"


def cdl_to_ngspice_file(src: str | Path, dst: str | Path) -> Path:
    dst = Path(dst)
    dst.write_text(to_ngspice(parse_cdl(src)))
    return dst


def rppd_nominal(w_um: float, l_um: float) -> float:
    """Design-equation value used for sizing: 260 ohm/sq + 35 ohm*um/W per end."""
    return 260.0 * l_um / w_um + 70.0 / w_um


if __name__ == "__main__":  # python -m udsel.characterisation.netlist cell.cdl [out.sp]
    import sys
    text = to_ngspice(parse_cdl(sys.argv[1]))
    if len(sys.argv) > 2:
        Path(sys.argv[2]).write_text(text)
    else:
        print(text, end="")

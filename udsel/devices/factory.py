"""From a netlist device (udsel.cells.spec.DeviceSpec: model, params in SI units) to a Device."""
from __future__ import annotations

from ..technology.rules import Rules
from .base import Device, DeviceError


def _um(v: float) -> float:
    return round(v * 1e6, 6)


def make_device(spec, cell: str | None = None, rules: Rules | None = None) -> Device:
    """Generate the layout of one netlist device; errors name the cell, device and parameter."""
    where = f"{cell + ': ' if cell else ''}{spec.name} ({spec.model})"
    p = {k.lower(): v for k, v in spec.params.items()}
    try:
        if p.get("m", 1) != 1:
            raise DeviceError(f"m={p['m']:g} not supported (draw m devices)")
        if spec.model == "npn13G2":
            from .npn import npn13G2

            for k, want in (("we", 0.07e-6), ("le", 0.9e-6)):
                if k in p and abs(p[k] - want) > 1e-12:
                    raise DeviceError(f"{k}={p[k]:g} not supported (only {want:g})")
            return npn13G2(int(round(p.get("nx", 1))), rules=rules)
        if spec.model == "rppd":
            from .resistor import rppd

            if p.get("b", 0) != 0:
                raise DeviceError(f"b={p['b']:g} (bends) not supported")
            return rppd(_um(p["w"]), _um(p["l"]), rules=rules)
        if spec.model in ("sg13_hv_nmos", "sg13_hv_pmos"):
            from .mos import nmos_hv, pmos_hv

            fn = nmos_hv if spec.model == "sg13_hv_nmos" else pmos_hv
            dev = fn(_um(p["w"]), _um(p["l"]), int(round(p.get("ng", 1))), rules=rules)
            # the netlist reader names the 4th terminal BULK: the pmos NWell tie pin B serves it
            if "B" in dev.pins and "BULK" in spec.nets and "B" not in spec.nets:
                pin = dev.pins.pop("B")
                dev.pins["BULK"] = type(pin)("BULK", pin.access)
            return dev
    except KeyError as e:
        raise DeviceError(f"{where}: parameter {e.args[0]} missing") from None
    except DeviceError as e:
        raise DeviceError(f"{where}: {e}") from None
    raise DeviceError(f"{where}: no generator for model {spec.model!r}")

"""Layout cost of udsel_mux2_x1 in data rate: a PRBS7 eye bench (docs/eye.md; specification §8.1).

``python -m udsel.characterisation.eye`` writes docs/eye.md (atomically): the highest NRZ
data rate at which the vertical eye opening of udsel_mux2_x1 is still >= 70 % of its DC
swing, pre-layout (hand-written CDL) and post-layout (klayout-pex 2.5D CC, parasitic
capacitors), at typ 27 C and slow 125 C, and the layout cost (rate post / rate pre).

Bench (the conventions of udsel.characterisation.timing):

* DUT udsel_mux2_x1 with S = 0 (D0 selected) and D1 = 0 static; VCC 2.5 V on the DUT alone
  (``vccd``), bench helpers on ``vccb``; npn13G2 self-heating off;
* D0 is an ideal differential NRZ source at data level (VCC / VCC - 0.36 V) driven by
  the PRBS7 sequence (x^7 + x^6 + 1, period 127); each bit edge is a linear ramp whose
  20-80 % time is 0.2 UI (full ramp UI / 3), so the source scales with the rate;
  S and D1 are static, S one Vbe(2 mA) of a reference npn13G2 Nx=1 lower (ideal VCVS);
* load: the D0 input of a second udsel_mux2_x1 (S = 0, D1 = 0, its outputs 5 fF each) in
  the same view as the DUT, plus 5 fF from each DUT output pin to ground; VB of both from
  one udsel_bias in the same view (pre-layout: its CDL, post-layout: extracted);
* the transmitted bits are the last 16 bits of the period (settling prefix, not measured),
  one full period of 127 bits (measured) and a tail that lets the delayed output finish;
  the transient starts from the operating point with the first prefix bit applied;
* DC swing Vdc = (Vdiff(D0 = 1) - Vdiff(D0 = 0)) / 2 from a DC sweep of the same deck;
* eye: the output Vdiff = V(Z_P) - V(Z_N) is sampled once per bit at t = t0 + n UI + phi
  for every phi on a UI/64 grid from 0 to 1 UI + 80 ps (this covers the cell delay);
  at each phi the opening is min over the 127 bits of sign(bit) * Vdiff; the eye centre
  is the phi of the largest opening; the vertical eye opening is that opening / Vdc
  (negative: a bit decodes wrong everywhere); the horizontal opening is the width, in UI,
  of the phase interval around the centre in which every bit decodes right;
* rate search: rates 20, 40, 60, ... Gb/s (step 20) upward until the opening falls below
  70 %, then 3 bisections of the bracket; the rate reported is the linear interpolation of
  the opening between the final passing and failing rates. The command enters the sweep
  at the step below the rate this file states and moves from there until a passing step
  is followed by a failing one: the same pair the sweep from 20 Gb/s stops at, so the same
  rate, with fewer runs (tests/test_eye.py runs the sweep from 20 Gb/s).
"""
from __future__ import annotations

import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..fileio import atomic_write
from ..cells.netlist import load_cell, to_ngspice as cdl_to_ngspice
from .benches import BIAS_SOURCE, READOUT
from .spice import CORNERS, VCC, run_deck
from .timing import CONDITIONS, DATA_HI, SWING, dut_netlist

EYE_CONDS = ("typ", "slow")   # the conditions specification §8.1 states the rate at

ROOT = Path(__file__).resolve().parents[2]
DOC = ROOT / "docs" / "eye.md"
CELL = READOUT          # the library's reference 2:1 mux (the benches' readout cell)
DUT = "eye_dut"                 # the DUT's subcircuit under its own name (damaged copies)
LOAD_CAP = 5e-15                # F per output pin
THRESHOLD = 0.70                # vertical opening / DC swing (specification §8.1)
PREFIX = 16                     # settling bits, not measured
RISE_UI = 0.2                   # 20-80 % rise/fall time in UI
FRACTION = 0.6                  # 20-80 % of a linear ramp
PHASES_PER_UI = 64
LATENCY_PS = 80.0               # phase search beyond one UI
RATE_STEP = 20.0                # Gb/s, coarse sweep
RATE_MAX = 400.0
BISECT = 3
FIXED_RATE = 100.0              # Gb/s, the eye compared in docs/eye.md and tests
MAX_JOBS = 2
VIEWS = ("pre", "post")


def prbs7(n: int = 127, seed: int = 0x7F) -> list[int]:
    """PRBS7 bits (x^7 + x^6 + 1, Fibonacci LFSR, all-ones seed)."""
    s = seed
    out = []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        out.append(b)
        s = ((s << 1) | b) & 0x7F
    return out


# --------------------------------------------------------------------------
# netlists

def _rename(text: str, old: str, new: str) -> str:
    return re.sub(rf"(?im)^(\.subckt|\.ends)\s+{old}\b", lambda m: f"{m.group(1)} {new}", text)


def subckts(view: str) -> dict[str, str]:
    """dut.sp (the DUT as ``eye_dut``), load.sp (udsel_mux2_x1) and helpers.sp (udsel_bias)
    in one view: ``pre`` the hand-written CDL, ``post`` the extracted cells.  Nothing falls
    back to another view: a missing layout or extraction is an error."""
    if view == "pre":
        cell = cdl_to_ngspice(load_cell(CELL), selft=0)
        bias = cdl_to_ngspice(load_cell(BIAS_SOURCE), selft=0)
    elif view == "post":
        cell = dut_netlist(CELL)
        bias = dut_netlist(BIAS_SOURCE)
    else:
        raise ValueError(f"view {view!r}: pre or post")
    return {"dut.sp": _rename(cell, CELL, DUT), "load.sp": cell, "helpers.sp": bias}


def add_cap(dut_text: str, node: str, farad: float) -> str:
    """A copy of a DUT subcircuit text with a capacitor from ``node`` to VSS added."""
    lines = dut_text.rstrip("\n").splitlines()
    k = max(i for i, ln in enumerate(lines) if ln.lower().startswith(".ends"))
    lines.insert(k, f"Ceye_damage {node} VSS {farad:.6g}")
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------
# deck

def bit_stream() -> tuple[list[int], int, int]:
    """Transmitted bits, index of the first measured bit, number measured."""
    p = prbs7()
    return p[-PREFIX:] + p + p[:64], PREFIX, len(p)


def tail_bits(rate: float) -> int:
    ui = 1e3 / rate                                    # ps
    return int(np.ceil((ui + LATENCY_PS) / ui)) + 2


def deck(cond_name: str, rate: float) -> tuple[str, dict]:
    cond = CONDITIONS[cond_name]
    ui = 1e3 / rate                                    # ps
    bits, first, count = bit_stream()
    bits = bits[:first + count + tail_bits(rate)]
    ramp = RISE_UI * ui / FRACTION                     # ps, full ramp
    t0 = 0.0
    pts = [(0.0, 2 * bits[0] - 1)]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            t = t0 + n * ui - ramp / 2                 # zero crossing at the bit boundary
            pts += [(t, 2 * bits[n - 1] - 1), (t + ramp, 2 * bits[n] - 1)]
    tstop = t0 + len(bits) * ui
    pwl = " ".join(f"{t:.6g}p {v:g}" for t, v in pts)
    mid = DATA_HI - SWING / 2
    step = ui / 25
    lines = [f"* udsel.characterisation.eye: {CELL} PRBS7 {rate:g} Gb/s {cond.name}",
             CORNERS[cond.corner].libs(), f".temp {cond.temp}",
             ".include dut.sp", ".include load.sp", ".include helpers.sp",
             f"Vccd vccd 0 {VCC}", f"Vccb vccb 0 {VCC}",
             f"Xbias vb 0 vccb 0 {BIAS_SOURCE}",
             "Iref vccb vbe_ref 2m",
             "Xqref vbe_ref vbe_ref 0 0 npn13G2 Nx=1 we=0.07u le=0.9u selft=0",
             # D0: x = +-1 -> VCC-0.18 +- 0.18 V
             f"Vx x 0 dc 1 PWL({pwl})",
             f"Vmid mid 0 {mid}",
             f"Ed0p d0_p mid x 0 {SWING / 2}",
             f"Ed0n d0_n mid x 0 {-SWING / 2}",
             # static D1 = 0 (both muxes), S = 0 one Vbe lower, PD = 0
             f"Vd1p d1_p 0 {DATA_HI - SWING}", f"Vd1n d1_n 0 {DATA_HI}",
             f"Vslo s_lo 0 {DATA_HI - SWING}", f"Vshi s_hi 0 {DATA_HI}",
             "Esp s_p s_lo vbe_ref 0 -1", "Esn s_n s_hi vbe_ref 0 -1",
             "Vpd pd 0 0",
             f"Xdut d0_p d0_n d1_p d1_n s_p s_n z_p z_n vb pd vccd 0 {DUT}",
             f"Cl_p z_p 0 {LOAD_CAP}", f"Cl_n z_n 0 {LOAD_CAP}",
             f"Xload z_p z_n d1_p d1_n s_p s_n y_p y_n vb pd vccb 0 {CELL}",
             f"Cy_p y_p 0 {LOAD_CAP}", f"Cy_n y_n 0 {LOAD_CAP}",
             "Bdo dout 0 V=v(z_p)-v(z_n)",
             ".option method=gear",
             ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
             "save dout z_p z_n d0_p d0_n",          # only what is read: the same waveforms
             "dc vx -1 1 2", "let vd = v(z_p)-v(z_n)",
             "let vdc0 = vd[0]", "let vdc1 = vd[1]",
             "echo RESULT vdc0 $&vdc0", "echo RESULT vdc1 $&vdc1",
             f"tran {step:.4g}p {tstop:.6g}p 0 {step:.4g}p",
             "let din = v(d0_p)-v(d0_n)",
             "wrdata wave.txt dout din",
             "echo RESULT done 1", ".endc", ".end"]
    return "\n".join(lines) + "\n", {"ui": ui, "t0": t0, "bits": bits, "first": first,
                                     "count": count, "tstop": tstop}


# --------------------------------------------------------------------------
# eye

@dataclass
class Eye:
    view: str
    cond: str
    rate: float                  # Gb/s
    vdc: float                   # V, DC differential swing (half peak-to-peak)
    opening: float               # vertical opening / vdc at the centre
    horizontal: float            # UI
    centre_ps: float             # sample phase after the bit start
    decoded: list[int] = field(default_factory=list)
    sent: list[int] = field(default_factory=list)
    seconds: float = 0.0

    @property
    def decodes(self) -> bool:
        return self.decoded == self.sent


def measure(tt: np.ndarray, v: np.ndarray, info: dict, vdc: float) -> dict:
    """Eye opening of a sampled waveform (times in s) for the bits in ``info``."""
    ui, t0 = info["ui"] * 1e-12, info["t0"] * 1e-12
    first, count = info["first"], info["count"]
    sent = np.array(info["bits"][first:first + count])
    sign = 2 * sent - 1
    nph = int(np.ceil((info["ui"] + LATENCY_PS) / info["ui"] * PHASES_PER_UI))
    phis = np.arange(nph) * ui / PHASES_PER_UI
    n = np.arange(first, first + count)
    samples = np.interp(t0 + n[None, :] * ui + phis[:, None], tt, v)   # phases x bits
    worst = (sign[None, :] * samples).min(axis=1)
    k = int(np.argmax(worst))
    lo = k
    while lo > 0 and worst[lo - 1] > 0:
        lo -= 1
    hi = k
    while hi < nph - 1 and worst[hi + 1] > 0:
        hi += 1
    horiz = (hi - lo + 1) / PHASES_PER_UI if worst[k] > 0 else 0.0
    decoded = (samples[k] > 0).astype(int).tolist()
    return {"opening": float(worst[k] / vdc), "horizontal": float(horiz),
            "centre_ps": float(phis[k] * 1e12), "decoded": decoded,
            "sent": sent.tolist()}


def simulate(view: str, cond: str, rate: float, subs: dict[str, str] | None = None,
             keep: str | None = None) -> Eye:
    t_start = time.monotonic()
    subs = subs or subckts(view)
    d, info = deck(cond, rate)
    tables: dict = {}
    res = run_deck(d, subs, collect=("wave.txt",), tables=tables, timeout=3600, keep=keep)
    w = tables["wave.txt"]
    vdc = (res["vdc1"] - res["vdc0"]) / 2
    if not vdc > 0:
        raise RuntimeError(f"{view} {cond}: DC swing {vdc} V (D0 does not pass to Z)")
    m = measure(np.asarray(w["time"]), np.asarray(w["dout"]), info, vdc)
    return Eye(view, cond, rate, vdc, m["opening"], m["horizontal"], m["centre_ps"],
               m["decoded"], m["sent"], time.monotonic() - t_start)


@dataclass
class Search:
    view: str
    cond: str
    rate: float                  # Gb/s at 70 % (nan: not bracketed)
    points: list[Eye]
    seconds: float


def interpolate(a: Eye, b: Eye) -> float:
    """Rate at which the opening crosses THRESHOLD, linear between a (pass) and b (fail)."""
    return a.rate + (b.rate - a.rate) * (a.opening - THRESHOLD) / (a.opening - b.opening)


def search(view: str, cond: str, subs: dict[str, str] | None = None, log=print,
           start: float = RATE_STEP, hint: float | None = None) -> Search:
    """The rate search. With a ``hint`` (the rate measured before: docs/eye.md's) the coarse
    sweep is entered at the step below the hint, and moved a step at a time until that step
    passes and the next fails: for an opening that falls with the rate, the sweep from
    ``start`` stops at that same pair, so the bisections and the rate are the plain
    search's, in 2 coarse runs instead of up to 7."""
    t_start = time.monotonic()
    subs = subs or subckts(view)
    pts: list[Eye] = []
    seen: dict[float, Eye] = {}

    def run(r: float) -> Eye:
        if r in seen:
            return seen[r]
        e = simulate(view, cond, r, subs)
        pts.append(e)
        seen[r] = e
        log(f"    {view} {cond} {r:.2f} Gb/s: eye {e.opening * 100:.1f} % "
            f"(Vdc {e.vdc * 1e3:.0f} mV, {e.horizontal:.2f} UI, {e.seconds:.0f} s)")
        return e

    good = bad = None
    grid = []                         # the plain sweep's rates, start, start + step, ...
    r = start
    while r <= RATE_MAX:
        grid.append(r)
        r += RATE_STEP
    k = 0
    if hint is not None and hint == hint:
        k = max(0, min(len(grid) - 1, sum(1 for g in grid if g <= hint) - 1))
        while True:                   # grid[k] passes and grid[k + 1] fails, or the start
            if k > 0 and run(grid[k]).opening < THRESHOLD:
                k -= 1
            elif k + 1 < len(grid) and run(grid[k + 1]).opening >= THRESHOLD:
                k += 1
            else:
                break
    for r in grid[k:]:
        e = run(r)
        if e.opening >= THRESHOLD:
            good = e
        else:
            bad = e
            break
    if good is None or bad is None:
        return Search(view, cond, float("nan"), pts, time.monotonic() - t_start)
    for _ in range(BISECT):
        e = run((good.rate + bad.rate) / 2)
        if e.opening >= THRESHOLD:
            good = e
        else:
            bad = e
    return Search(view, cond, interpolate(good, bad), pts, time.monotonic() - t_start)


def documented_rates(doc: Path = DOC) -> dict[tuple[str, str], float]:
    """(view, cond) -> the rate docs/eye.md states ({} without the file or a row)."""
    out: dict[tuple[str, str], float] = {}
    text = doc.read_text() if doc.exists() else ""
    for c in EYE_CONDS:
        m = re.search(rf"^\| {c} {CONDITIONS[c].temp:g} C \| ([\d.]+) \| ([\d.]+) \|", text, re.M)
        if m:
            out["pre", c], out["post", c] = float(m.group(1)), float(m.group(2))
    return out


# --------------------------------------------------------------------------
# report

@dataclass
class Report:
    searches: dict[tuple[str, str], Search]
    fixed: dict[tuple[str, str], Eye]
    seconds: float
    jobs: int


def collect(jobs: int = MAX_JOBS, log=print) -> Report:
    t0 = time.monotonic()
    jobs = max(1, min(MAX_JOBS, jobs))
    subs = {v: subckts(v) for v in VIEWS}
    keys = [(v, c) for v in VIEWS for c in EYE_CONDS]
    hints = documented_rates()
    with ThreadPoolExecutor(jobs) as ex:
        fs = {k: ex.submit(search, k[0], k[1], subs[k[0]], log, hint=hints.get(k)) for k in keys}
        fx = {k: ex.submit(simulate, k[0], k[1], FIXED_RATE, subs[k[0]]) for k in keys}
        searches = {k: f.result() for k, f in fs.items()}
        fixed = {k: f.result() for k, f in fx.items()}
    return Report(searches, fixed, time.monotonic() - t0, jobs)


def _f(x: float, fmt: str = "{:.1f}") -> str:
    return "-" if x != x else fmt.format(x)


def table_rows(rep: Report) -> list[str]:
    rows = []
    for c in EYE_CONDS:
        cond = CONDITIONS[c]
        pre, post = rep.searches["pre", c], rep.searches["post", c]
        fp, fq = rep.fixed["pre", c], rep.fixed["post", c]
        rows.append(f"| {c} {cond.temp:g} C | {_f(pre.rate)} | {_f(post.rate)} | "
                    f"{_f(post.rate / pre.rate, '{:.2f}')} | "
                    f"{fp.opening * 100:.1f} % / {fp.horizontal:.2f} UI | "
                    f"{fq.opening * 100:.1f} % / {fq.horizontal:.2f} UI | "
                    f"{fp.vdc * 1e3:.0f} / {fq.vdc * 1e3:.0f} |")
    return rows


def render(rep: Report) -> str:
    doc = __doc__.split("\n\n", 1)[1].strip()
    out = [f"# Eye: layout cost of {CELL} in data rate", "",
           "Generated by `python -m udsel.characterisation.eye` (checked by tests/test_eye.py).",
           "Target (specification §8.1): >= 120 Gb/s at typ and >= 100 Gb/s at slow on the "
           "extracted layout, layout cost (1 - rate post / rate pre) at most 15 %.", "",
           f"| condition | rate pre (Gb/s) | rate post (Gb/s) | post / pre | "
           f"eye pre at {FIXED_RATE:g} Gb/s | eye post at {FIXED_RATE:g} Gb/s | Vdc pre / post (mV) |",
           "|---|---|---|---|---|---|---|", *table_rows(rep), "",
           f"Rate: highest PRBS7 NRZ rate with a vertical eye opening >= {THRESHOLD * 100:.0f} %. "
           f"Eye: vertical opening / DC swing and horizontal opening at {FIXED_RATE:g} Gb/s. "
           "Every fixed-rate sequence decodes to the PRBS7 bits: "
           f"{'yes' if all(e.decodes for e in rep.fixed.values()) else 'NO'}.", "",
           "## Bench", "", doc, "",
           "## Run", "",
           f"{sum(len(s.points) for s in rep.searches.values()) + len(rep.fixed)} ngspice runs "
           "(the wall time is printed by the command, not kept here: the file regenerates to "
           "the same bytes)."]
    return "\n".join(out) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=MAX_JOBS)
    ap.add_argument("--out", default=str(DOC))
    args = ap.parse_args(argv)
    os.environ["PDK"] = "ihp-sg13g2"
    rep = collect(args.jobs)
    atomic_write(Path(args.out), render(rep))
    print("\n".join(table_rows(rep)))
    print(f"wrote {args.out} in {rep.seconds:.0f} s")
    bad = [k for k, s in rep.searches.items() if s.rate != s.rate]
    bad += [k for k, e in rep.fixed.items() if not e.decodes]
    for k in bad:
        print(f"FAILED: {k}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())

"""Input frequency range of a divide-by-2 (udsel_div2_x1) on its EXTRACTED layout: the
sensitivity curve, the usual way a static frequency divider is specified.

Bench: the one of udsel.characterisation.timing (extracted cell with its parasitic
capacitors, VB from an extracted udsel_bias, load ``loads_for(cell)[1]`` on each output pin,
state Q = 0 stated at t = 0). CK is a sine at select level (one Vbe(2 mA) below the data
level, as every CK of the library): CK_P = m + a sin(2 pi f t), CK_N = m - a sin(2 pi f t),
m the middle of the data swing; ``a`` is the amplitude per wire, the library's CK swing is
``A_NOM`` = 0.18 V (0.36 V peak differential).

"Divides" at (f, a): over the last ``WINDOW`` input periods of a run of ``RUN`` periods the
differential output crosses zero once per input period (within one: it toggles at every
rising CK edge, so it runs at f / 2), no two crossings are closer than a quarter period
(no glitch pair), and between crossings it reaches ``SWING_MIN`` of the cell's stated swing.

* the sensitivity curve: per frequency of ``FREQS`` the smallest amplitude that divides,
  by bisection in log(a) between ``A_LO`` and ``A_HI`` (``BISECT`` steps; it assumes more
  amplitude divides at least as well, which the curve's shape bears out);
* the maximum and minimum input frequency: the highest and lowest frequency at which the
  library's CK swing (``A_NOM``) divides, each refined by bisection in log(f) between the
  last frequency of the sweep that divides and the next one that does not (``F_BISECT``
  steps); a range that reaches the end of the sweep is stated as a bound (">", "<");
* self-oscillation: with CK_P = CK_N = m (no input) the cell runs by itself; its output
  frequency is stated, the curve's minimum lies near twice it.
"""
from __future__ import annotations

import math

import numpy as np

from .spice import run_deck
from .timing import (DATA_HI, SWING, TIMING, CellTiming, Condition, _source, _subckts, deck,
                     loads_for)

A_NOM = SWING / 2          # V per wire: the library's CK swing (0.36 V peak differential)
A_LO, A_HI = 0.002, 0.3    # V per wire: the bisection range of the sensitivity curve
FREQS = (0.25, 0.5, 1.0, 2.0, 4.0, 8.0, 16.0, 24.0, 32.0, 40.0, 48.0, 56.0, 64.0, 80.0)  # GHz
RUN, WINDOW = 12, 8        # input periods simulated / judged (the last ones)
SWING_MIN = 0.7            # x the stated swing, reached between output crossings (specification §4.4)
BISECT = 6                 # amplitude bisection steps (log): a factor of 1.08 at the end
F_BISECT = 4               # frequency bisection steps (log) for the range ends
SELF_NS = (1.0, 4.0)       # ns: self-oscillation judged over [1, 4] ns of a 4 ns run


def _mid() -> float:
    return DATA_HI - SWING / 2


def _sources(t: CellTiming, f_ghz: float, amp: float) -> list[str]:
    (ck,) = t.inputs                     # a divider has one input: its clock
    lines = []
    for pol, sgn in (("P", 1), ("N", -1)):
        value = f"SIN({_mid():.6g} {sgn * amp:.6g} {f_ghz:g}g 0)" if amp > 0 else f"{_mid():.6g}"
        lines += _source(ck, pol, t.inputs[ck], value)
    return lines + ["Vpd pd 0 0"]


def waveform(cell: str, cond: Condition, f_ghz: float, amp: float, tstop_ns: float,
             subs: dict[str, str] | None = None) -> tuple[np.ndarray, np.ndarray]:
    """(time ns, differential output V) of one run."""
    t = TIMING[cell]
    period = 1.0 / f_ghz if f_ghz > 0 else 1.0
    # ps, largest time step: 2 ps at most (with 20 ps the VBIC model of the bias cell failed
    # with 'timestep too small' while a slow CK crossing let the cell oscillate, measured)
    step = max(0.2, min(2.0, 1000 * period / 400))
    d = deck(t, cond, loads_for(t)[1], _sources(t, f_ghz, amp), tstop_ns, step)
    tables: dict = {}
    run_deck(d, subs or _subckts(t), collect=("wave.txt",), tables=tables, timeout=1800)
    w = tables["wave.txt"]
    return np.asarray(w["time"]) * 1e9, np.asarray(w["dout"])


def crossings(tt: np.ndarray, v: np.ndarray) -> np.ndarray:
    """Times (ns) of the zero crossings of v, linear between samples."""
    s = np.sign(v)
    k = np.where((s[:-1] != s[1:]) & (s[:-1] != 0))[0]
    return tt[k] + (tt[k + 1] - tt[k]) * (-v[k]) / (v[k + 1] - v[k])


def judge(tt: np.ndarray, v: np.ndarray, f_ghz: float, swing: float) -> dict:
    """Whether the output divides by two over the last WINDOW input periods (see the module
    docstring), with what was counted."""
    period = 1.0 / f_ghz
    t0 = tt[-1] - WINDOW * period
    m = tt >= t0
    xs = crossings(tt[m], v[m])
    gaps = np.diff(xs)
    peaks = [float(np.max(np.abs(v[(tt >= a) & (tt <= b)]))) for a, b in zip(xs, xs[1:])]
    ok = (abs(len(xs) - WINDOW) <= 1 and (not len(gaps) or gaps.min() >= period / 4)
          and bool(peaks) and min(peaks) >= SWING_MIN * swing)
    return {"divides": bool(ok), "crossings": int(len(xs)), "want": WINDOW,
            "min_gap_ns": float(gaps.min()) if len(gaps) else math.nan,
            "min_peak_v": min(peaks) if peaks else 0.0}


def divides(cell: str, cond: Condition, f_ghz: float, amp: float, swing: float,
            subs: dict[str, str] | None = None) -> dict:
    tt, v = waveform(cell, cond, f_ghz, amp, RUN / f_ghz, subs)
    return judge(tt, v, f_ghz, swing)


def self_oscillation(cell: str, cond: Condition, subs: dict[str, str] | None = None) -> float:
    """GHz: the output frequency with no input (CK_P = CK_N), nan if it does not run."""
    tt, v = waveform(cell, cond, 0.0, 0.0, SELF_NS[1], subs)
    m = tt >= SELF_NS[0]
    xs = crossings(tt[m], v[m])
    if len(xs) < 3:
        return math.nan
    return float((len(xs) - 1) / 2 / (xs[-1] - xs[0]))


def min_amplitude(cell: str, cond: Condition, f_ghz: float, swing: float,
                  subs: dict[str, str] | None = None, nominal: bool | None = None) -> float:
    """V per wire: the smallest CK amplitude that divides at f (nan: not even A_HI)."""
    if nominal is None:
        nominal = divides(cell, cond, f_ghz, A_NOM, swing, subs)["divides"]
    if nominal:
        lo, hi = A_LO, A_NOM
    else:
        if not divides(cell, cond, f_ghz, A_HI, swing, subs)["divides"]:
            return math.nan
        lo, hi = A_NOM, A_HI
    if divides(cell, cond, f_ghz, lo, swing, subs)["divides"]:
        return lo
    for _ in range(BISECT):
        mid = math.sqrt(lo * hi)
        if divides(cell, cond, f_ghz, mid, swing, subs)["divides"]:
            hi = mid
        else:
            lo = mid
    return hi


def _edge(cell: str, cond: Condition, f_in: float, f_out: float, swing: float,
          subs: dict[str, str]) -> float:
    """Bisect in log(f) between a dividing f_in and a failing f_out (at A_NOM)."""
    for _ in range(F_BISECT):
        mid = math.sqrt(f_in * f_out)
        if divides(cell, cond, mid, A_NOM, swing, subs)["divides"]:
            f_in = mid
        else:
            f_out = mid
    return f_in


def frequency_range(cell: str, cond: Condition, swing: float, log=print) -> dict:
    """The sensitivity curve and the input frequency range at one condition."""
    t = TIMING[cell]
    subs = _subckts(t)
    f_self = self_oscillation(cell, cond, subs)
    log(f"    {cell} {cond.name}: self-oscillation {f_self:.2f} GHz")
    nominal, curve = [], []
    for f in FREQS:
        ok = divides(cell, cond, f, A_NOM, swing, subs)["divides"]
        a = min_amplitude(cell, cond, f, swing, subs, nominal=ok)
        nominal.append(ok)
        curve.append(a)
        log(f"    {cell} {cond.name}: {f:g} GHz: {'divides' if ok else 'fails'} at "
            f"{A_NOM * 1e3:.0f} mV, needs {a * 1e3:.1f} mV")
    if not any(nominal):
        raise RuntimeError(f"{cell} {cond.name}: divides at no frequency of {FREQS} GHz with "
                           f"the library's CK swing ({A_NOM * 1e3:.0f} mV per wire)")
    i_hi = max(k for k, ok in enumerate(nominal) if ok)
    i_lo = min(k for k, ok in enumerate(nominal) if ok)
    gaps = [FREQS[k] for k in range(i_lo, i_hi + 1) if not nominal[k]]
    f_max = (_edge(cell, cond, FREQS[i_hi], FREQS[i_hi + 1], swing, subs)
             if i_hi + 1 < len(FREQS) else math.inf)
    f_min = (_edge(cell, cond, FREQS[i_lo], FREQS[i_lo - 1], swing, subs)
             if i_lo > 0 else 0.0)
    log(f"    {cell} {cond.name}: input range {f_min:.3g} .. {f_max:.3g} GHz"
        + (f" (fails inside it at {gaps} GHz)" if gaps else ""))
    return {"a_nom": A_NOM, "freqs": list(FREQS), "divides_nominal": nominal,
            "min_amplitude": curve, "f_max_ghz": f_max, "f_min_ghz": f_min,
            "f_max_bound": f"> {FREQS[-1]:g}" if math.isinf(f_max) else "",
            "f_min_bound": f"< {FREQS[0]:g}" if f_min == 0.0 else "",
            "lowest_ghz": FREQS[0], "highest_ghz": FREQS[-1], "gaps_ghz": gaps,
            "self_osc_ghz": f_self, "criterion": criterion()}


def criterion() -> dict:
    return {"run_periods": RUN, "window_periods": WINDOW, "swing_min": SWING_MIN,
            "a_lo": A_LO, "a_hi": A_HI, "bisect": BISECT, "f_bisect": F_BISECT}


def uninverted_feedback(netlist: str, out: str = "Q") -> str:
    """A damaged copy of an extracted divider (for the checks): the master's data pair, the
    two npn13G2 whose base is an output pin and whose collector is not, gets its bases
    swapped, so the master takes Q instead of its complement and the cell only holds."""
    pins = {f"{out}_P", f"{out}_N"}
    lines = netlist.splitlines()
    hit = []
    for k, ln in enumerate(lines):
        tok = ln.split()
        if len(tok) > 5 and "npn13G2" in tok and tok[2] in pins and tok[1] not in pins:
            hit.append(k)
    if len(hit) != 2:
        raise ValueError(f"expected the master's data pair (2 devices with base {sorted(pins)}),"
                         f" found {len(hit)}")
    swap = {f"{out}_P": f"{out}_N", f"{out}_N": f"{out}_P"}
    for k in hit:
        tok = lines[k].split()
        tok[2] = swap[tok[2]]
        lines[k] = " ".join(tok)
    return "\n".join(lines) + "\n"


def record_swing(cell: str) -> float:
    """V: the stated swing of the cell's record, against which SWING_MIN is taken."""
    from ..cells import record
    return float(record.load(cell).swing)

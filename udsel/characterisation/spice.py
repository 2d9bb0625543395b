"""Run ngspice benches for the Udsel cells (IHP SG13G2 models).

A bench template (benches/*.sp) holds ``{{name}}`` placeholders.  ``run_bench``
fills it, writes the cell subcircuits next to it together with the kit's
``.spiceinit``, runs ``ngspice -b`` in a temporary directory and returns every
``RESULT <key> <value>`` line that the deck echoes as a dict of floats.
"""
from __future__ import annotations

import hashlib
import json
import os
import re
import shutil
import subprocess
import tempfile
import threading
import time
from pathlib import Path

from ..cells.netlist import Subckt, load_cell, to_ngspice
from ..technology.kit_models import CORNERS, Corner, kit_vdd  # noqa: F401 (the benches' names)

BENCH_DIR = Path(__file__).resolve().parent / "benches"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK = "ihp-sg13g2"          # always the SG13G2 kit, whatever the environment says
VCC = 2.5


TEMPS = (27.0, 125.0)


def spiceinit_path() -> Path:
    return Path(PDK_ROOT) / PDK / "libs.tech" / "ngspice" / ".spiceinit"


def write_spiceinit_text() -> str:
    return "set num_threads=1\n" + spiceinit_path().read_text()


def write_spiceinit(tdir: Path) -> Path:
    """The kit's .spiceinit beside the deck, with one OpenMP thread per ngspice.

    ngspice sets its OpenMP thread count from its own `num_threads` (default: every core) and
    ignores OMP_NUM_THREADS. Two ngspice runs on two cores then spin against each other:
    measured on a 12 ns mux2_x2 bench, two runs on two cores took 153 s with the default and
    3.0 s with num_threads=1 (one run alone: 2.4 s on two threads, 4.0 s on one).
    """
    out = tdir / ".spiceinit"
    out.write_text(write_spiceinit_text())
    return out


def ngspice_env() -> dict[str, str]:
    env = dict(os.environ)
    env["PDK_ROOT"] = PDK_ROOT
    env["PDK"] = PDK
    env["OMP_NUM_THREADS"] = "1"
    return env


class SpiceError(RuntimeError):
    pass


def fill(template: str, values: dict[str, object]) -> str:
    def rep(m: re.Match) -> str:
        key = m.group(1)
        if key not in values:
            raise KeyError(f"bench placeholder {{{{{key}}}}} not given")
        return str(values[key])
    return re.sub(r"\{\{(\w+)\}\}", rep, template)


_RESULT = re.compile(r"^RESULT\s+(\S+)\s+(\S+)", re.M)


def parse_results(text: str) -> dict[str, float]:
    out: dict[str, float] = {}
    for key, val in _RESULT.findall(text):
        try:
            out[key] = float(val)
        except ValueError:
            out[key] = float("nan")
    return out


def run_deck(deck: str, subckts: dict[str, str] | None = None, timeout: float = 600,
             keep: str | Path | None = None, collect: tuple[str, ...] = (),
             tables: dict[str, "object"] | None = None) -> dict[str, float]:
    """Run one ngspice deck in batch mode; return the RESULT values.

    ``subckts`` maps file names to contents written beside the deck (the deck
    ``.include``s them).  ``keep`` copies the run directory there for debugging.
    Files named in ``collect`` (written by the deck with ``wrdata``) are read
    back as tables (see ``read_wrdata``) into the ``tables`` dict.
    """
    with tempfile.TemporaryDirectory(prefix="udsel_ng_") as tmp:
        tdir = Path(tmp)
        write_spiceinit(tdir)
        for fname, text in (subckts or {}).items():
            (tdir / fname).write_text(text)
        (tdir / "bench.sp").write_text(deck)
        t0, cpu0 = time.monotonic(), _child_cpu()
        proc = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tdir, env=ngspice_env(),
                              capture_output=True, text=True, timeout=timeout)
        _profile(deck, time.monotonic() - t0, tdir, _child_cpu() - cpu0)
        log = proc.stdout + "\n" + proc.stderr
        (tdir / "bench.log").write_text(log)
        if keep is not None:
            shutil.copytree(tdir, keep, dirs_exist_ok=True)
        res = parse_results(proc.stdout)
        if tables is not None:
            for name in collect:
                f = tdir / name
                if f.exists():
                    tables[name] = read_wrdata(f.read_text())
        if proc.returncode != 0 or "RESULT done 1" not in proc.stdout:
            tail = "\n".join(log.splitlines()[-40:])
            raise SpiceError(f"ngspice failed (rc={proc.returncode}):\n{tail}")
        return res


PROFILE_ENV = "UDSEL_SPICE_LOG"


def _child_cpu() -> float:
    """CPU seconds of this process's finished children: around one run, that run's CPU time
    when the process runs one ngspice at a time (a characterisation worker does)."""
    import resource
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def _profile(deck: str, seconds: float, tdir: Path, cpu: float = 0.0) -> None:
    """With $UDSEL_SPICE_LOG set, append one JSON line per ngspice run there (title, analysis,
    wall time, CPU time, rows written): the data of docs/char_time.md."""
    path = os.environ.get(PROFILE_ENV)
    if not path:
        return
    an = [ln.strip() for ln in deck.splitlines()
          if re.match(r"\s*(tran|dc|op|ac)\b", ln, re.I)]
    rows = {f.name: max(0, sum(1 for _ in f.open()) - 1) for f in tdir.glob("*.txt")}
    rec = {"tag": os.environ.get(PROFILE_ENV + "_TAG", ""), "title": deck.splitlines()[0][:120], "analysis": an[:4], "n_analysis": len(an),
           "seconds": round(seconds, 3), "cpu": round(cpu, 3), "rows": rows,
           "pid": os.getpid(),
           "t": round(time.time(), 1)}
    with open(path, "a") as f:
        f.write(json.dumps(rec) + "\n")


CACHE_DIR = Path(__file__).resolve().parents[2] / "build" / "spice_cache"
_KIT_STAMP: list[str] = []


def kit_stamp() -> str:
    """What else an ngspice result depends on: the ngspice version, the kit's .spiceinit
    and the name, size and time of every file under its ngspice models and OSDI folders."""
    if not _KIT_STAMP:
        h = hashlib.sha256(subprocess.run(["ngspice", "-v"], capture_output=True,
                                          text=True).stdout.encode())
        h.update(spiceinit_path().read_bytes())
        base = spiceinit_path().parent
        for sub in ("models", "osdi"):
            for f in sorted((base / sub).rglob("*")):
                st = f.stat()
                h.update(f"{f.relative_to(base)} {st.st_size} {st.st_mtime_ns}".encode())
        _KIT_STAMP.append(h.hexdigest())
    return _KIT_STAMP[0]


def result_key(deck: str, files: dict[str, str] | None = None) -> str:
    """Content key of one ngspice run: the deck, the files beside it and ``kit_stamp``.
    ngspice is deterministic (one thread), so equal keys give equal results."""
    h = hashlib.sha256(kit_stamp().encode())
    h.update(write_spiceinit_text().encode())
    for name, text in [("bench.sp", deck), *sorted((files or {}).items())]:
        h.update(f"\0{name}\0{len(text)}\0".encode() + text.encode())
    return h.hexdigest()[:32]


def cached(key: str, compute, cache_dir: Path | None = None):
    """``compute()`` once per key: its (pickled) result is kept in build/spice_cache, so
    benches that run the same deck (the supply range, the SOA report, the leakage report and
    their tests all run the nominal-supply benches) share one ngspice run."""
    import pickle
    d = cache_dir or CACHE_DIR
    f = d / f"{key}.pkl"
    if f.exists():
        try:
            return pickle.loads(f.read_bytes())
        except Exception:             # a torn or foreign file: compute again
            pass
    out = compute()
    d.mkdir(parents=True, exist_ok=True)
    tmp = f.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")
    tmp.write_bytes(pickle.dumps(out))
    os.replace(tmp, f)
    return out


def read_wrdata(text: str) -> dict[str, list[float]]:
    """Parse an ngspice ``wrdata`` file written with wr_vecnames and wr_singlescale."""
    lines = [ln.split() for ln in text.splitlines() if ln.strip()]
    head = lines[0]
    cols: dict[str, list[float]] = {h: [] for h in head}
    for row in lines[1:]:
        for h, v in zip(head, row):
            cols[h].append(float(v))
    return cols


def load_template(name: str) -> str:
    return (BENCH_DIR / f"{name}.sp").read_text()


def node_ref(sub: Subckt, net: str, conn: dict[str, str], inst: str = "xdut") -> str:
    """ngspice node name, seen from the top level, of a cell net."""
    if net in sub.pins:
        top = conn[net]
    else:
        top = f"{inst}.{net}"
    return top.lower()


def vexpr(node: str) -> str:
    return "0" if node in ("0", "gnd") else f"v({node})"


def vce_probe_lines(sub: Subckt, conn: dict[str, str], inst: str = "xdut",
                    prefix: str = "", points: dict[str, int] | None = None) -> str:
    """Control lines that echo max Vce, min Vce and max reverse Veb of every npn.

    ``points`` maps a label to a vector index: Vce is also echoed there
    (``vceat:<label>:<device>``), e.g. at each power state of a DC sweep.
    """
    out = []
    for d in sub.by_kind("npn"):
        c, b, e = (node_ref(sub, n, conn, inst) for n in d.nodes[:3])
        key = f"{prefix}{d.name}".lower()
        tag = re.sub(r"\W", "_", key)
        out.append(f"let vce_{tag} = {vexpr(c)} - {vexpr(e)}")
        out.append(f"let veb_{tag} = {vexpr(e)} - {vexpr(b)}")
        out.append(f"let a_{tag} = vecmax(vce_{tag})")
        out.append(f"let b_{tag} = vecmin(vce_{tag})")
        out.append(f"let c_{tag} = vecmax(veb_{tag})")
        out.append(f"echo RESULT vcemax:{key} $&a_{tag}")
        out.append(f"echo RESULT vcemin:{key} $&b_{tag}")
        out.append(f"echo RESULT vebmax:{key} $&c_{tag}")
        for lab, idx in (points or {}).items():
            out.append(f"let p_{tag}_{lab} = vce_{tag}[{idx}]")
            out.append(f"echo RESULT vceat:{lab}:{key} $&p_{tag}_{lab}")
    return "\n".join(out)


def subckt_text(cells: list[str | Subckt]) -> str:
    parts = []
    for c in cells:
        sub = load_cell(c) if isinstance(c, str) else c
        parts.append(to_ngspice(sub))
    return "\n".join(parts)

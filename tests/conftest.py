"""Shared fixtures: every test sees PDK=ihp-sg13g2 (the machine defaults to another kit) and the
library built once per session into build/gds."""
import os
import shutil
import sys
import time
from pathlib import Path

import pytest

os.environ["PDK"] = "ihp-sg13g2"
os.environ.setdefault("PDK_ROOT", "/opt/pdk")
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def built_library():
    """Every cell built once per test run in fresh processes (`udsel build --all -j 2`, as
    `make library` does, so no state of other tests in this worker can leak into the layout);
    returns {name: Built} read from the GDS. The pytest workers share one build: the first takes a
    lock and builds, the others wait and find the stamp of this test run."""
    import fcntl
    import subprocess

    from udsel.cells import library
    from udsel.flow.build import GDS_DIR, read_built

    t0 = time.perf_counter()
    GDS_DIR.mkdir(parents=True, exist_ok=True)
    stamp = GDS_DIR / ".library.stamp"
    want = os.environ.get("PYTEST_XDIST_TESTRUNUID", str(os.getpid()))  # rebuilt every run
    with open(GDS_DIR / ".library.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        have = stamp.read_text() if stamp.exists() else ""
        if have != want or not all((GDS_DIR / f"{n}.gds").exists() for n in library.ALL):
            stamp.unlink(missing_ok=True)
            env = dict(os.environ, PDK="ihp-sg13g2", PYTHONHASHSEED="0")
            subprocess.run([sys.executable, "-m", "udsel.cli", "build", "--all", "-j", "2"],
                           cwd=ROOT, env=env, check=True, stdout=subprocess.DEVNULL)
            stamp.write_text(want)
    out = {n: read_built(n) for n in library.ALL}
    print(f"library ready in {time.perf_counter() - t0:.1f} s")
    return out


def require(*tools: str) -> None:
    """A test whose tool is missing fails: without the tool the suite proves nothing."""
    missing = [t for t in tools if shutil.which(t) is None]
    if missing:
        pytest.fail(f"required tool(s) not on PATH: {', '.join(missing)}", pytrace=False)


@pytest.fixture
def tools_ngspice():
    require("ngspice")


@pytest.fixture
def tools_iverilog():
    require("iverilog", "vvp")


@pytest.fixture
def tools_functional():
    require("iverilog", "vvp", "ngspice")


@pytest.fixture
def tools_sta():
    require("sta")


@pytest.fixture
def tools_verilator():
    require("verilator")


def run_sta_clean(tmp_path: Path, verilog: str, script: str) -> str:
    """OpenSTA on a netlist (top.v) and a script (its read_verilog/link lines are the
    caller's); returns the output, which must hold no warning and no error."""
    import subprocess
    (tmp_path / "top.v").write_text(verilog)
    (tmp_path / "run.tcl").write_text(script)
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tmp_path / "run.tcl")],
                       capture_output=True, text=True, timeout=120)
    out = p.stdout + p.stderr
    print(out)
    assert p.returncode == 0 and "Warning" not in out and "Error" not in out, out
    return out


# bottom to top: the layers a cell's wiring connects through (planted layout faults, RC damage)
ROUTE = ("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")


def layout_nets(ly, top):
    """Connectivity GatPoly .. Metal3 of top with its Metal1/Metal3 labels, extracted with
    klayout.db: (LayoutToNetlist, {layer name: its l2n layer}, the top circuit)."""
    import klayout.db as db
    from udsel.technology.layers import L
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    lay = {n: l2n.make_layer(ly.layer(*L(n)), n) for n in ROUTE}
    for n in ROUTE:
        l2n.connect(lay[n])
    for a, b in zip(ROUTE, ROUTE[1:]):
        l2n.connect(lay[a], lay[b])
    for metal in ("Metal1", "Metal3"):
        t = l2n.make_text_layer(ly.layer(*L(f"{metal}.text")), f"{metal}.text")
        l2n.connect(lay[metal], t)
    l2n.extract_netlist()
    return l2n, lay, l2n.netlist().circuit_by_name(top.name)


def shortfall_rows() -> list[str]:
    """The figure column of every row of docs/shortfalls.md."""
    text = (ROOT / "docs" / "shortfalls.md").read_text()
    return [ln.strip().strip("|").split("|")[0].strip() for ln in text.splitlines()
            if ln.startswith("| ") and not ln.startswith("| figure") and not ln.startswith("|---")]


def listed_miss(figure: str, met: bool, value: str) -> None:
    """A figure stated and not met yet: the test runs and prints its value; it fails when the
    figure is missed and docs/shortfalls.md has no row ``figure``, and when it is met while
    the row is still there (the row leaves with the test that proves it)."""
    listed = figure in shortfall_rows()
    print(f"{figure}: {'met' if met else 'not met'} ({value}); "
          f"{'listed' if listed else 'not listed'} in docs/shortfalls.md")
    if met:
        assert not listed, f"'{figure}' is met ({value}) but still listed in docs/shortfalls.md"
    else:
        assert listed, f"'{figure}' is not met ({value}) and not listed in docs/shortfalls.md"

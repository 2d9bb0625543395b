"""udsel: build the library, check a cell, print the rule table.

  udsel build [CELL ...] [--all] [--views] [--rules FILE] [-j N]
  udsel characterise [CELL ...] [--jobs N] [--force] [--out DIR] [--cache DIR] [--conds C,..]
                                                     Liberty and datasheets (extracted cells)
  udsel drc CELL        kit DRC (--no_density) between taps and in an abutment array
  udsel lvs CELL        kit LVS against netlists/<cell>.cdl
  udsel em CELL         DC current in every wire and cut against the process specification
  udsel rules [--rules FILE]   the rule table in use, name -> um, as JSON
  udsel list
"""
from __future__ import annotations

import argparse
import json
import os
import sys
from pathlib import Path


def _env() -> None:
    """PDK from the environment (ihp-sg13g2 when unset): a wrong kit name stops every command
    before it starts, with the kit and the folder it was looked for in."""
    from udsel.technology.kit import KitError, use_kit
    os.environ["PYTHONHASHSEED"] = "0"
    try:
        use_kit()
    except KitError as e:
        raise SystemExit(f"udsel: {e}")


def main(argv=None) -> int:
    _env()
    ap = argparse.ArgumentParser(prog="udsel", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="build cells (GDS in build/gds) and, with --views, the views")
    b.add_argument("cells", nargs="*")
    b.add_argument("--all", action="store_true")
    b.add_argument("--views", action="store_true",
                   help="also write lef/udsel.lef and docs/cells.md (every cell's GDS: the named "
                        "ones built now, the others as built before)")
    b.add_argument("--rules", help="JSON rule table (name -> um) to use instead of the kit's")
    b.add_argument("-j", "--jobs", type=int, default=1, help="cells built in parallel processes")
    ch = sub.add_parser("characterise", help="Liberty and datasheets from the extracted cells")
    ch.add_argument("cells", nargs="*")
    ch.add_argument("--jobs", type=int, default=3)
    ch.add_argument("--force", action="store_true")
    ch.add_argument("--out", type=Path, help="write DIR/lib and DIR/datasheets instead of lib/ "
                                             "and datasheets/ (a regeneration to compare)")
    ch.add_argument("--cache", type=Path, help="results cache instead of build/char (an empty "
                                               "one: everything simulated afresh)")
    ch.add_argument("--conds", help="comma-separated conditions (typ,slow,fast): only these "
                                    "libraries, no datasheets")
    d = sub.add_parser("drc", help="kit DRC of a cell in context")
    d.add_argument("cell")
    lv = sub.add_parser("lvs", help="kit LVS of a cell")
    lv.add_argument("cell")
    e = sub.add_parser("em", help="electromigration check of a built cell (build/em/CELL.txt)")
    e.add_argument("cell")
    r = sub.add_parser("rules", help="print the rule table in use")
    r.add_argument("--rules")
    sub.add_parser("list", help="list the library's cells")
    a = ap.parse_args(argv)

    from .cells import library
    from .cells.library import CellError
    from .cells.record import RecordError
    from .cells.spec import SpecError
    from .flow.characterise import CharacteriseError
    from .devices import DeviceError
    from .placement import PlacementError
    from .routing import RoutingError
    from .technology.kit import KitError
    from .technology.rules import RuleError
    from .characterisation.currents import CurrentsError
    from .verification.em import EmError

    try:
        if a.cmd == "list":
            print("\n".join(library.ALL))
            return 0
        if a.cmd == "rules":
            from .technology.rules import load_rules

            print(json.dumps(dict(sorted(load_rules(a.rules).items())), indent=1))
            return 0
        if a.cmd == "build":
            from .flow.build import build_cells, write_lef

            names = library.ALL if (a.all or not a.cells) else a.cells
            built = build_cells(names, a.rules, jobs=max(1, a.jobs))
            if a.views:
                if a.rules:
                    raise RuleError("--views writes the committed views: only with the kit's rule table")
                from .flow.build import BUILD, GDS_DIR, read_built, write_cells_doc

                missing = [n for n in library.ALL if n not in built and not (GDS_DIR / f"{n}.gds").exists()]
                if missing:
                    raise CellError(f"--views needs every cell's GDS; not built: {', '.join(missing)} "
                                    "(use --all)")
                built.update({n: read_built(n) for n in library.ALL if n not in built})
                write_lef(built)
                write_cells_doc()
                from .views.picture import png

                for n in ("udsel_tap", "udsel_mux2_x1"):  # docs/template.md shows these
                    print(f"  picture {png(GDS_DIR / f'{n}.gds', BUILD / 'docs' / f'{n}.png')}")
            return 0
        if a.cmd == "characterise":
            from .flow.characterise import run

            run(a.cells, max(1, a.jobs), a.force, out=a.out, cache=a.cache,
                conds=a.conds.split(",") if a.conds else None)
            return 0
        if a.cmd == "drc":
            from .flow.checks import drc_cell

            return 0 if drc_cell(a.cell) else 1
        if a.cmd == "lvs":
            from .flow.checks import lvs_cell

            return 0 if lvs_cell(a.cell) else 1
        if a.cmd == "em":
            from .flow.em import em_cell

            return 0 if em_cell(a.cell).ok else 1
    except (CellError, SpecError, RecordError, CharacteriseError, DeviceError, PlacementError, RoutingError, KitError, RuleError,
            CurrentsError, EmError) as e:
        print(f"udsel: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

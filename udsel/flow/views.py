"""Views beyond LEF that `make library` regenerates (Liberty and datasheets come from
characterisation when it has run)."""
from __future__ import annotations


def write_views(built: dict) -> None:
    try:
        from ..characterisation import views as char_views  # written by characterisation
    except ImportError:
        return
    char_views.write_all(built)

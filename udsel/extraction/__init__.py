"""Layout parasitic extraction (klayout-pex 2.5D, CC) and ngspice views of extracted cells."""
from .pex import (Comparison, Extracted, ExtractionError, PexResult, compare_to_cdl,
                  ensure_built, extract, merge_mos, parse_pex, sim_netlist, to_ngspice)

__all__ = ["Comparison", "Extracted", "ExtractionError", "PexResult", "compare_to_cdl",
           "ensure_built", "extract", "merge_mos", "parse_pex", "sim_netlist", "to_ngspice"]

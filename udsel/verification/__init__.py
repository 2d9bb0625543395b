"""Verification harness around the IHP SG13G2 KLayout DRC and LVS decks.

The kit's scripts are run as subprocesses with the tools' Python; verdicts are
read from what the decks write (result databases, logs), never from exit codes
alone, because run_drc.py exits 1 for both violations and crashes and
run_lvs.py exits 0 on a mismatch.
"""

from udsel.verification.drc import DrcResult, VerificationError, run_drc
from udsel.verification.lvs import LvsResult, run_lvs
from udsel.verification.context import abutment_array, between_taps

__all__ = [
    "DrcResult",
    "LvsResult",
    "VerificationError",
    "abutment_array",
    "between_taps",
    "run_drc",
    "run_lvs",
]

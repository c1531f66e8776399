"""Sign-off check wrappers: DRC, LVS, PEX and kit-cell XOR."""
from .common import CheckError, kit_env, run
from .drc import DrcResult, run_drc
from .lvs import LvsResult, run_lvs
from .pex import run_pex
from .xor import kit_equal

__all__ = ["CheckError", "kit_env", "run", "DrcResult", "run_drc",
           "LvsResult", "run_lvs", "run_pex", "kit_equal"]

"""The edge-by-edge model of the loop's analog side, fitted to block measurements at a corner."""

from khatune.model.analog import Analog, Cycle
from khatune.model.params import Params, ParamsError, load_params, save_params

__all__ = ["Analog", "Cycle", "Params", "ParamsError", "load_params", "save_params"]

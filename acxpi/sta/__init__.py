"""OpenSTA sessions on the pair, and the timed path against ngspice."""
from .run import StaError, arrivals, check_log, session, time_pair, time_sdf
from .path import LIMIT, path_deck, path_error, spice_path

__all__ = ["StaError", "arrivals", "check_log", "session", "time_pair", "time_sdf", "LIMIT",
           "path_deck", "path_error", "spice_path"]

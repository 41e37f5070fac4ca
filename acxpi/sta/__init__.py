"""OpenSTA sessions on the pair, and the timed path against ngspice."""
from .run import StaError, arrivals, check_log, session, time_pair
from .path import LIMIT, judge_path, path_deck, path_error, spice_path

__all__ = ["StaError", "arrivals", "check_log", "session", "time_pair", "LIMIT", "judge_path",
           "path_deck", "path_error", "spice_path"]

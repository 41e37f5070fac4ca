"""The pair's playback ladder as SPEF, with its Verilog wrapper and SDC."""
from .writer import (DEFAULT_SLEW, DESIGN, LINES, SpefError, instance, line_net, pair_files,
                     pair_ladder, port, sdc_text, spef_text, verilog_text)

__all__ = ["DEFAULT_SLEW", "DESIGN", "LINES", "SpefError", "instance", "line_net",
           "pair_files", "pair_ladder", "port", "sdc_text", "spef_text", "verilog_text"]

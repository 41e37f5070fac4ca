"""Kit data: the cell catalogue, cell netlists as ngspice SPICE, cell LEF and study files."""


class KitError(ValueError):
    """A refused kit, cell, corner, netlist, LEF or study entry; the message is one line."""


from acxpi.kit.catalogue import (  # noqa: E402
    Cell, Corner, Kit, cell, cells, corner, corners, full_name, kit, kits,
)
from acxpi.kit.cdl import cdl_to_spice, devices, shipped_subckt_text  # noqa: E402
from acxpi.kit.merge import merge_parallel, subckt_text  # noqa: E402
from acxpi.kit.lef import Macro, check_pins, macro, techlef_layers  # noqa: E402
from acxpi.kit.process import RCX_LAYERS, ProcessData, process_data  # noqa: E402
from acxpi.kit.study import Net, Study, load_study  # noqa: E402

__all__ = [
    "KitError",
    "Kit", "Corner", "Cell", "kit", "corner", "cell", "kits", "corners", "cells", "full_name",
    "cdl_to_spice", "subckt_text", "shipped_subckt_text", "devices", "merge_parallel",
    "Macro", "macro", "check_pins", "techlef_layers",
    "RCX_LAYERS", "ProcessData", "process_data",
    "Net", "Study", "load_study",
]

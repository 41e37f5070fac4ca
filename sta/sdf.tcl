# A fresh session: the delays come from the SDF that ACXPI_SDF names (the one pair.tcl
# wrote, or acxpi's crosstalk SDF), with no SPEF. The SDC gives the path the same
# constraints, so the report has the same form.
read_liberty $env(ACXPI_LIBERTY)
read_verilog $env(ACXPI_VERILOG)
link_design $env(ACXPI_DESIGN)
read_sdf $env(ACXPI_SDF)
read_sdc $env(ACXPI_SDC)
report_annotated_delay -report_unannotated

# VICTIM PATH
source [file join [file dirname [info script]] victim_path.tcl]

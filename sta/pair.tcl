# ACXPI_LIBERTY, ACXPI_VERILOG, ACXPI_SPEF, ACXPI_SDC and ACXPI_SDF name the files, and
# ACXPI_DESIGN, ACXPI_FROM and ACXPI_TO the design and the victim path's ports, because
# sta takes no arguments after its command file.
read_liberty $env(ACXPI_LIBERTY)
read_verilog $env(ACXPI_VERILOG)
link_design $env(ACXPI_DESIGN)
read_spef $env(ACXPI_SPEF)
read_sdc $env(ACXPI_SDC)
report_parasitic_annotation -report_unannotated

# VICTIM PATH
source [file join [file dirname [info script]] victim_path.tcl]

write_sdf -digits 4 $env(ACXPI_SDF)

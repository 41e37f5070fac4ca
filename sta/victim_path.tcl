# The victim path from its input port to its receiver's output, once per input edge,
# between markers that acxpi.sta reads.
report_units
foreach edge {rise fall} {
  puts "ACXPI path $edge"
  report_checks -${edge}_from [get_ports $env(ACXPI_FROM)] -to [get_ports $env(ACXPI_TO)] \
    -path_delay max -format full -fields {input_pins slew cap} -digits 4
  puts "ACXPI end $edge"
}

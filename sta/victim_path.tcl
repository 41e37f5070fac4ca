# The victim path from its input port to its receiver's output, once per path delay of
# ACXPI_DELAYS and input edge, between markers that acxpi.sta reads.
report_units
foreach delay $env(ACXPI_DELAYS) {
  foreach edge {rise fall} {
    puts "ACXPI path $edge $delay"
    report_checks -${edge}_from [get_ports $env(ACXPI_FROM)] -to [get_ports $env(ACXPI_TO)] \
      -path_delay $delay -format full -fields {input_pins slew cap} -digits 6
    puts "ACXPI end $edge $delay"
  }
}

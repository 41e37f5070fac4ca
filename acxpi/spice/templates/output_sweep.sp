* acxpi output sweep: {cell} ({kit}) at {corner}; output forced from {vlo:g} to {vhi:g} V
* The input {pin} is held at 0 V, then at VDD, while Vy forces the output past both rails,
* so each channel of the output stage also runs with its source and drain exchanged.
.lib "{models}" {process}
{netlist}
.temp {temp}
.param vdd={vdd} vin=0
VDD vpwr 0 {{vdd}}
VSS vgnd 0 0
Vin a 0 {{vin}}
{side_sources}X1 {dut_ports} {subckt}
* the current out of the driver's output is read through Vm
Vm y yf 0
Vy yf 0 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
alterparam vin=0
reset
dc Vy {vlo:.6e} {vhi:.6e} {step:.6e}
echo "ACXPI begin low"
wrdata low.txt i(Vm)
echo "ACXPI end low"
alterparam vin={vdd}
reset
dc Vy {vlo:.6e} {vhi:.6e} {step:.6e}
echo "ACXPI begin high"
wrdata high.txt i(Vm)
echo "ACXPI end high"
.endc
.end

* acxpi drive deck: {cell} ({kit}) at {corner}; {npoints} points; pin capacitance of {pin}
* Every point is one transient: the input {pin} rises, the output settles, the input falls,
* the output settles. The input is a straight rail-to-rail ramp lasting slew/0.6.
.lib "{models}" {process}
{netlist}
.temp {temp}
.param vdd={vdd} tf=100p cl=10f t1=20p t2=1n tpc=1
VDD vpwr 0 {{vdd}}
VSS vgnd 0 0
* driver under test: the load current is read through Vm
Vin a 0 PWL(0 0 {{t1}} 0 {{t1+tf/0.6}} {{vdd}} {{t2}} {{vdd}} {{t2+tf/0.6}} 0)
{side_sources}X1 {dut_ports} {subckt}
Vm y yc 0
Cl yc 0 {{cl}}
{pincap}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
{points}
.endc
.end

* acxpi pair deck: {cell} ({kit}) at {corner}, RC {rc}; net {net}, {segments} segments, max step {step_ps:g} ps
* Victim and aggressor are the cell itself, each driving its own line of pi segments to
* a receiver of the same cell on the same pin. The lines couple node to node along the
* parallel run, which starts at the drivers. A delay runs from the victim input's 50 %
* to the far end's first or last 50 % crossing. Crossings count from the victim input's
* start, so that a bump left by an early aggressor is never taken for the victim's edge.
.lib "{models}" {process}
{netlist}
.temp {temp}
VDD vpwr 0 {vdd}
VSS vgnd 0 0
* DRIVERS
* Every point rewrites both PWL sources with alter. A reset would rebuild the circuit
* from the model library (about 0.45 s, several times a global transient).
Vvin vin 0 PWL(0 0 1p 0 2p 0)
Vain ain 0 PWL(0 0 1p 0 2p 0)
Xvd {victim_driver} {subckt}
Xad {aggressor_driver} {subckt}
* LADDER
{ladder}
* RECEIVERS
Xvr {victim_receiver} {subckt}
Xar {aggressor_receiver} {subckt}
.control
set num_threads=1
option noinit
{points}
.endc
.end

* pin capacitance of {pin}: charge over swing through Vpc while {pin} ramps up at tpc and
* down 2 ns later (slew {pc_slew_ps:g} ps); the output drives {pc_load_ff:g} fF
Vpc apc 0 PWL(0 0 {{tpc}} 0 {{tpc+{pc_ramp_s:.4e}}} {{vdd}} {{tpc+2n}} {{vdd}} {{tpc+2n+{pc_ramp_s:.4e}}} 0)
{pc_side_sources}X2 {pc_ports} {subckt}
Cpc ypc 0 {pc_load_ff:g}f

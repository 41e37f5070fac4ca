* charge of {pin} up to its own 50 % point at an input slew of {pq_slew_ps:g} ps: {pin} ramps
* up at tpc and down {pq_gap_ps:g} ps after the ramp ends; the output drives {pc_load_ff:g} fF
Vpq{tag} apq{tag} 0 PWL(0 0 {{tpc}} 0 {{tpc+{pq_ramp_s:.4e}}} {{vdd}} {{tpc+{pq_down_s:.4e}}} {{vdd}} {{tpc+{pq_end_s:.4e}}} 0)
{pc_side_sources}Xpq{tag} {pq_ports} {subckt}
Cpq{tag} ypq{tag} 0 {pc_load_ff:g}f

meas tran qpc_rise integ i(Vpc) from={pc_r0:.6e} to={pc_r1:.6e}
meas tran qpc_fall integ i(Vpc) from={pc_f0:.6e} to={pc_f1:.6e}
echo "ACXPI meas {point} {pin}_capacitance qpc_rise $&qpc_rise"
echo "ACXPI meas {point} {pin}_capacitance qpc_fall $&qpc_fall"
* up to the input's own 50 % point, before the cell's output has moved much
meas tran qpc_rise_half integ i(Vpc) from={pc_r0:.6e} to={pc_rh:.6e}
meas tran qpc_fall_half integ i(Vpc) from={pc_f0:.6e} to={pc_fh:.6e}
echo "ACXPI meas {point} {pin}_capacitance qpc_rise_half $&qpc_rise_half"
echo "ACXPI meas {point} {pin}_capacitance qpc_fall_half $&qpc_fall_half"

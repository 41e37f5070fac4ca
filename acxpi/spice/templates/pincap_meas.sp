meas tran qpc_rise integ i(Vpc) from={pc_r0:.6e} to={pc_r1:.6e}
meas tran qpc_fall integ i(Vpc) from={pc_f0:.6e} to={pc_f1:.6e}
echo "ACXPI meas {point} {pin}_capacitance qpc_rise $&qpc_rise"
echo "ACXPI meas {point} {pin}_capacitance qpc_fall $&qpc_fall"

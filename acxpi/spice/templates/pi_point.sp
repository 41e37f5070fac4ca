* point {point}: lead {lead_ps:g} ps, step {step_ps:g} ps
alterparam r={r:.12e}
alterparam cg={cg:.12e}
alterparam cc={cc:.12e}
alterparam cl={cl:.12e}
alterparam rv={rv:.12e}
alterparam ra={ra:.12e}
alterparam vstart={vstart:.12e}
alterparam vend={vend:.12e}
alterparam vswing={vswing:g}
alterparam astart={astart:.12e}
alterparam aend={aend:.12e}
alterparam aswing={aswing:g}
reset
tran {step:.6e} {tran_end:.12e} 0 {step:.6e}
echo "ACXPI begin {point}"
meas tran farmax max v(vf) from={lead:.12e} to={end:.12e}
meas tran farmin min v(vf) from={lead:.12e} to={end:.12e}
echo "ACXPI meas {point} vf max $&farmax"
echo "ACXPI meas {point} vf min $&farmin"
{measures}echo "ACXPI end {point}"

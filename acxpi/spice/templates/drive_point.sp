* point {point}: slew {slew_ps:g} ps, load {load_ff:g} fF; input edges at {t1_ps:g} and {t2_ps:g} ps
alterparam tf={slew_s:.6e}
alterparam cl={load_f:.6e}
alterparam t1={t1_s:.6e}
alterparam t2={t2_s:.6e}
alterparam tpc={tpc_s:.6e}
reset
tran {step_s:.4e} {stop_s:.6e} 0 {step_s:.4e}
echo "ACXPI begin {point}"
{measures}{save}echo "ACXPI end {point}"

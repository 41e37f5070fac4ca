* point {point}
echo "ACXPI begin {point}"
alter @vvin[pwl] = [ {victim_pwl} ]
alter @vain[pwl] = [ {aggressor_pwl} ]
{couplings}tran {step:.4e} {stop:.6e} 0 {step:.4e}
{measures}echo "ACXPI end {point}"

* sweep {point}: the aggressor alone, then the victim alone
echo "ACXPI begin {point}"
alter @vvin[pwl] = [ {victim_held} ]
alter @vain[pwl] = [ {aggressor_pwl} ]
tran {step:.4e} {aggressor_stop:.6e} 0 {step:.4e}
{aggressor_far90}* Vectors die with the plot of the next tran, so the sweep keeps its times in
* variables. A variable holds six digits, and the sources, offsets and windows of the
* sweep are built from those same digits.
set a90 = "$&a90"
alter @vvin[pwl] = [ {victim_pwl} ]
alter @vain[pwl] = [ {aggressor_held} ]
tran {step:.4e} {victim_stop:.6e} 0 {step:.4e}
{victim_far90}set v90 = "$&v90"
let lo = 0 - $a90
echo "ACXPI meas {point} {arc} lo $&lo"
echo "ACXPI meas {point} {arc} hi $v90"
echo "ACXPI end {point}"

* sweep {sweep}: offset {index}, from 0 at lo to {steps} at hi
echo "ACXPI begin {point}"
let t = {first:.6e} + $a90
set vstart = "$&t"
let t = $vstart - $a90 + {index} * ($a90 + $v90) / {steps}
set astart = "$&t"
let t = $vstart + {victim_ramp:.6e}
set vend = "$&t"
let t = $astart + {aggressor_ramp:.6e}
set aend = "$&t"
let t = ($vend + $aend + abs($vend - $aend)) / 2 + {window:g} * ($a90 + $v90 + abs($a90 - $v90)) / 2
set tstop = "$&t"
let offset = $astart - $vstart
echo "ACXPI meas {point} {arc} offset $&offset"
echo "ACXPI meas {point} {arc} stop $tstop"
alter @vvin[pwl] = [ 0 {victim_from:g} $vstart {victim_from:g} $vend {victim_to:g} ]
alter @vain[pwl] = [ 0 {aggressor_from:g} $astart {aggressor_from:g} $aend {aggressor_to:g} ]
tran {step:.4e} $tstop 0 {step:.4e}
{measures}echo "ACXPI end {point}"

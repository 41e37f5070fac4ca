meas tran tin when v({input})={half:.6g} cross=1
meas tran tfirst when v({far})={half:.6g} cross=1 from={start}
meas tran tlast when v({far})={half:.6g} cross=last from={start}
let dfirst = tfirst - tin
let dlast = tlast - tin
echo "ACXPI meas {point} {arc} delay_first $&dfirst"
echo "ACXPI meas {point} {arc} delay_last $&dlast"

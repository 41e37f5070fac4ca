meas tran {tag}t90 when v({far})={level:.6g} {edge}=1 from={start}
let {tag}90 = {tag}t90 - {start}
echo "ACXPI meas {point} {arc} {measurement} $&{tag}90"

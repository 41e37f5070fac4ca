* delay from the victim input to the victim receiver output
meas tran tpath_in when v({input})={half:.6g} cross=1
meas tran tpath_out when v({output})={half:.6g} cross=last from={start}
let dpath = tpath_out - tpath_in
echo "ACXPI meas {point} {arc} path $&dpath"

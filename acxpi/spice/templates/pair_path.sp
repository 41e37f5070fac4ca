* the victim path: from the victim input's 50 % to the driver output's and to the
* receiver output's first and last 50 % crossing after the input starts
meas tran tpath_in when v({input})={half:.6g} cross=1
meas tran tnear_first when v({near})={half:.6g} cross=1 from={start}
meas tran tnear_last when v({near})={half:.6g} cross=last from={start}
meas tran tpath_first when v({output})={half:.6g} cross=1 from={start}
meas tran tpath_last when v({output})={half:.6g} cross=last from={start}
let dnear_first = tnear_first - tpath_in
let dnear_last = tnear_last - tpath_in
let dpath_first = tpath_first - tpath_in
let dpath_last = tpath_last - tpath_in
echo "ACXPI meas {point} {arc} near_first $&dnear_first"
echo "ACXPI meas {point} {arc} near_last $&dnear_last"
echo "ACXPI meas {point} {arc} path_first $&dpath_first"
echo "ACXPI meas {point} {arc} path_last $&dpath_last"

meas tran farmax max v({far})
meas tran farmin min v({far})
meas tran farrest find v({far}) at={start}
echo "ACXPI meas {point} {arc} vmax $&farmax"
echo "ACXPI meas {point} {arc} vmin $&farmin"
echo "ACXPI meas {point} {arc} vrest $&farrest"

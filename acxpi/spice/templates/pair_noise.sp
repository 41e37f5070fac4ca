meas tran farmax max v({far})
meas tran farmin min v({far})
echo "ACXPI meas {point} {arc} vmax $&farmax"
echo "ACXPI meas {point} {arc} vmin $&farmin"

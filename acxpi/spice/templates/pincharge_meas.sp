meas tran qpq{tag}_rise integ i(Vpq{tag}) from={pq_r0:.6e} to={pq_rh:.6e}
meas tran qpq{tag}_fall integ i(Vpq{tag}) from={pq_f0:.6e} to={pq_fh:.6e}
echo "ACXPI meas {point} {pin}_charge qpq{tag}_rise $&qpq{tag}_rise"
echo "ACXPI meas {point} {pin}_charge qpq{tag}_fall $&qpq{tag}_fall"

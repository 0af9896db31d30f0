rc step and ac response for the measurement tests
V1 in 0 PWL(0 0 1p 1) AC 1
R1 in out 1k
C1 out 0 1p

.control
tran 10p 6n
linearize
wrdata tran_pairs.txt v(in) v(out)
set wr_vecnames
set wr_singlescale
wrdata tran_single.txt v(in) v(out)
unset wr_singlescale
unset wr_vecnames
meas tran delay when v(out)=0.5 rise=1
let delay_ps = delay * 1e12
echo "delay_ps = $&delay_ps"
ac dec 10 1e6 1e10
wrdata ac.txt v(out)
.endc
.end

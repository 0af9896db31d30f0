* bias alone from all nodes at 0 V, supply ramps of 10 us and 100 ns

.param ramp=10u
vsupply supply 0 pwl(0 0 {ramp} {vdd})
xbias supply 0 vbn vbp vref bias
.option method=gear reltol=1e-4

.control
save v(supply) v(xbias.degen)
let settle = vector(2)

* slow ramp
tran 1n 14u uic
let final = v(xbias.degen)[length(v(xbias.degen)) - 1]
let error = abs(v(xbias.degen) / final - 1)
let target = 0.95 * v(supply)[length(v(supply)) - 1]
meas tran supplied when v(supply)=target rise=1 > /dev/null
meas tran settled when error=0.05 cross=last > /dev/null
let settle[0] = (settled - supplied) * 1e9

* fast ramp
alterparam ramp=100n
reset
tran 0.1n 4.1u uic
let final = v(xbias.degen)[length(v(xbias.degen)) - 1]
let error = abs(v(xbias.degen) / final - 1)
let target = 0.95 * v(supply)[length(v(supply)) - 1]
meas tran supplied when v(supply)=target rise=1 > /dev/null
meas tran settled when error=0.05 cross=last > /dev/null
let settle[1] = (settled - supplied) * 1e9

* A current already within 5 % when the supply reaches 95 % counts as settled at once.
let worst = vecmax(settle)
if worst < 0
  let worst = 0
end
echo "settle_ns = $&worst"
.endc

.end

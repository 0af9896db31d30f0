* OTA follower with 1 pF and the bus, loop broken at DC by a large inductor

.param vin=0.16
vsupply supply 0 {vdd}
xbias supply 0 vbn vbp vref bias
xota supply 0 bus inn out vbp ota

* one cell on the bus: hold capacitor, read switch, bus wiring
vlevel level 0 {vin}
rlevel level hold 10meg
* the same sizes as a column's hold capacitor and read switch
XHOLD hold 0 cap_cmim w=8.5u l=8.5u
XREAD hold supply bus 0 sg13_lv_nmos w=0.3u l=0.13u
cbus bus 0 50f

* ADC load
cadc out 0 1p

* loop broken at DC by the inductor, driven at AC through the capacitor
lbreak out inn 1g
cinject inn drive 1
vdrive drive 0 dc 0 ac 1

.control
let pm = vector(2)
let gbw = vector(2)

op
let margin = (@n.xota.xmout.nsg13_lv_nmos[vds] - @n.xota.xmout.nsg13_lv_nmos[vdss]) * 1000
set margin = $&margin

save v(out) v(inn)
ac dec 40 10k 10g
let loop = -v(out) / v(inn)
let gain = db(loop)
let phase = cph(loop) * 180 / pi
meas ac unity when gain=0 fall=1 > /dev/null
meas ac turn find phase at=unity > /dev/null
let pm[0] = 180 + turn
let gbw[0] = unity / 1e6

alterparam vin=0.32
reset
ac dec 40 10k 10g
let loop = -v(out) / v(inn)
let gain = db(loop)
let phase = cph(loop) * 180 / pi
meas ac unity when gain=0 fall=1 > /dev/null
meas ac turn find phase at=unity > /dev/null
let pm[1] = 180 + turn
let gbw[1] = unity / 1e6

let worst = 0
if pm[1] < pm[0]
  let worst = 1
end
let pm_worst = pm[worst]
let gbw_worst = gbw[worst]
echo "pm_deg = $&pm_worst"
echo "gbw_mhz = $&gbw_worst"
echo "vdsat_margin_mv = $margin"
.endc

.end

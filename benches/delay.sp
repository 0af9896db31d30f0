* ringsampler delay bench: one clock edge through the line at vctrl 0.3 V and 1.0 V
* Supply ramped from 0 V, because a cold operating point of the starved line does
* not converge. The ramp's corners every nanosecond keep the steps short there.
Vdd vdd 0 pwl(0n {vdd*0/20} 1n {vdd*1/20} 2n {vdd*2/20} 3n {vdd*3/20} 4n {vdd*4/20} 5n {vdd*5/20} 6n {vdd*6/20} 7n {vdd*7/20} 8n {vdd*8/20} 9n {vdd*9/20} 10n {vdd*10/20} 11n {vdd*11/20} 12n {vdd*12/20} 13n {vdd*13/20} 14n {vdd*14/20} 15n {vdd*15/20} 16n {vdd*16/20} 17n {vdd*17/20} 18n {vdd*18/20} 19n {vdd*19/20} 20n {vdd*20/20})
* vctrl at 1.0 V while the supply ramps, so the line clears whatever the ramp
* left in it within a few nanoseconds, then lowered to the run's value with
* the clock idle
Vctrl vctrl 0 pwl(0 1.0 35n 1.0 40n 0.3)
* The latches power up balanced and resolve together part way up the ramp,
* which stopped the transient with "timestep too small" at slow_cold. rst
* follows the supply until the line is idle again, and a clock pulse through
* the line at 1.0 V closes every window. Then one clock edge through 50 ohm,
* held high to the end of the run.
Vclk clks 0 pwl(0 0 22n 0 22.04n {vdd} 26n {vdd} 26.04n 0 60n 0 60.04n {vdd})
Rclk clks clk 50
Vstop stop 0 0
Vrst rst 0 pwl(0 0 20n {vdd} 32n {vdd} 32.04n 0)
* the buffer's output impedance and level on vtrk
Vtrk trks 0 0.25
Rtrk trks vtrk 25
* The bus is held at vref through its reset switch, whose control follows the
* supply ramp. Left floating on the off read switches, the bus stopped the 0.3 V
* transient at fast with "timestep too small", and a control at vdd from t = 0
* did the same at every corner during the ramp.
Vref vref 0 0.26
Vrd rd 0 0
Xcore vdd 0 clk stop vctrl rst vtrk bus vref vdd
+ rd rd rd rd rd rd rd rd rd rd rd rd rd rd rd rd
+ par0 par1 par2 par3 par4 par5 par6 par7 par8 par9 par10 par11 par12 par13 par14 par15
+ wrap core
* the clock's wire up to the core
Cw_clk clk 0 10f
* Integration method and tolerance of the figure, printed with it. At trtol 1
* the figures agree with reltol 1e-4 within 0.2 % at slow and fast; at the
* default trtol 7 the 1.0 V figure came out 3 % long.
.option method=gear reltol=1e-3 trtol=1
.csparam half={vdd/2}
.csparam high={vdd*0.9}
.control
echo "integration gear, reltol 1e-3, trtol 1"
save v(xcore.t6) v(xcore.t21) v(xcore.t24) v(xcore.wr0) v(xcore.wr1) v(xcore.wr2) v(xcore.wr3) v(xcore.wr4) v(xcore.wr5) v(xcore.wr6) v(xcore.wr7) v(xcore.wr8) v(xcore.wr9) v(xcore.wr10) v(xcore.wr11) v(xcore.wr12) v(xcore.wr13) v(xcore.wr14) v(xcore.wr15)

* Both runs end once the edge has taken tap 24, the last, to 90 % of the
* supply, after cell 15 has closed. The largest step is 0.5 ns, since without
* it ngspice holds every step to the 5 ps print step.
stop when time > 60.1n when v(xcore.t24) > $&high
tran 5p 200n 0 0.5n uic
meas tran a6 when v(xcore.t6)=$&half rise=1 td=59n
meas tran a21 when v(xcore.t21)=$&half rise=1 td=59n
let i03 = (a21 - a6) / 15 * 1e12
echo "interval_0v3_ps = $&i03"

alter @vctrl[pwl] = [ 0 1.0 1u 1.0 ]
tran 5p 200n 0 0.5n uic
meas tran b6 when v(xcore.t6)=$&half rise=1 td=59n
meas tran b21 when v(xcore.t21)=$&half rise=1 td=59n
let i10 = (b21 - b6) / 15 * 1e12
echo "interval_1v0_ps = $&i10"

* Spread of the fifteen intervals between the cells' closing edges in this
* pass; every column is drawn alike, so only wires that leave a column
* unequally would spread them.
meas tran c0 when v(xcore.wr0)=$&half fall=1 td=59n
meas tran c1 when v(xcore.wr1)=$&half fall=1 td=59n
meas tran c2 when v(xcore.wr2)=$&half fall=1 td=59n
meas tran c3 when v(xcore.wr3)=$&half fall=1 td=59n
meas tran c4 when v(xcore.wr4)=$&half fall=1 td=59n
meas tran c5 when v(xcore.wr5)=$&half fall=1 td=59n
meas tran c6 when v(xcore.wr6)=$&half fall=1 td=59n
meas tran c7 when v(xcore.wr7)=$&half fall=1 td=59n
meas tran c8 when v(xcore.wr8)=$&half fall=1 td=59n
meas tran c9 when v(xcore.wr9)=$&half fall=1 td=59n
meas tran c10 when v(xcore.wr10)=$&half fall=1 td=59n
meas tran c11 when v(xcore.wr11)=$&half fall=1 td=59n
meas tran c12 when v(xcore.wr12)=$&half fall=1 td=59n
meas tran c13 when v(xcore.wr13)=$&half fall=1 td=59n
meas tran c14 when v(xcore.wr14)=$&half fall=1 td=59n
meas tran c15 when v(xcore.wr15)=$&half fall=1 td=59n
let close = vector(16)
let close[0] = c0
let close[1] = c1
let close[2] = c2
let close[3] = c3
let close[4] = c4
let close[5] = c5
let close[6] = c6
let close[7] = c7
let close[8] = c8
let close[9] = c9
let close[10] = c10
let close[11] = c11
let close[12] = c12
let close[13] = c13
let close[14] = c14
let close[15] = c15
let steps = close[1,15] - close[0,14]
let close_spread = (vecmax(steps) - vecmin(steps)) * 1e12
echo "close_spread_ps = $&close_spread"
rusage totiter traniter tranpoints trantime
.endc
.end

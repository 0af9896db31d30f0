* ringsampler core delay bench: one clock edge through the drawn line at vctrl 1.0 V
* Supply ramped from 0 V, because a cold operating point of the starved line does
* not converge. The ramp's corners every nanosecond keep the steps short there.
Vdd vdd 0 pwl(0n {vdd*0/20} 1n {vdd*1/20} 2n {vdd*2/20} 3n {vdd*3/20} 4n {vdd*4/20} 5n {vdd*5/20} 6n {vdd*6/20} 7n {vdd*7/20} 8n {vdd*8/20} 9n {vdd*9/20} 10n {vdd*10/20} 11n {vdd*11/20} 12n {vdd*12/20} 13n {vdd*13/20} 14n {vdd*14/20} 15n {vdd*15/20} 16n {vdd*16/20} 17n {vdd*17/20} 18n {vdd*18/20} 19n {vdd*19/20} 20n {vdd*20/20})
Vctrl vctrl 0 1.0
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
* the delay bench's method and tolerance
.option method=gear reltol=1e-3 trtol=1
.csparam half={vdd/2}
.csparam high={vdd*0.9}
.control
echo "integration gear, reltol 1e-3, trtol 1"
save v(xcore.t6) v(xcore.t21) v(xcore.t24)
stop when time > 60.1n when v(xcore.t24) > $&high
tran 5p 200n 0 0.5n uic
meas tran b6 when v(xcore.t6)=$&half rise=1 td=59n
meas tran b21 when v(xcore.t21)=$&half rise=1 td=59n
let i10 = (b21 - b6) / 15 * 1e12
echo "interval_1v0_ps = $&i10"
rusage totiter traniter tranpoints trantime
.endc
.end

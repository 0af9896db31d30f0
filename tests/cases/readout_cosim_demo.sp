readout co-simulation demo

* The sign-off tool supplies the models, temperature and .param vdd of its corner.
* The .param below is the default for a run by hand.
.include ../../spice/readout.sp
.param vdd=1.2

* supply and 80 MHz read clock, 100 ps edges through 50 ohm
vdd vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 6.15n 12.5n)
rclock clock_source rclk 50

* reset released at 20 ns, start over the rising edge at 50 ns
vreset reset_source 0 pwl(0 0 20n 0 20.1n {vdd})
rreset reset_source rst_n 50
vstart start_source 0 pwl(0 0 44n 0 44.1n {vdd} 56n {vdd} 56.1n 0)
rstart start_source start 50

* parity word with stop cell 9 after a full pass
vhigh high_source 0 {vdd}
rhigh high_source high 50
vlow low_source 0 0
rlow low_source low 50

xlogic vdd 0 rclk rst_n start
+ high high high high high high high high high high low low low low low low high
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15 bus_rst
+ stop0 stop1 stop2 stop3 valid busy readout

.option method=gear reltol=1e-4
.tran 10p 150n 0 10p

* Expected near 75 and 125 ns, and bus_rst near 31.25 ns (the first falling
* edge after the reset, from which it is held while idle), plus the bridge delays.
.meas tran rd0_rise when v(rd0)={vdd/2} rise=1
.meas tran rd1_rise when v(rd1)={vdd/2} rise=1
.meas tran bus_rst_rise when v(bus_rst)={vdd/2} rise=1

.end

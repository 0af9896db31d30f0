* ringsampler noise bench: an estimate from .noise and kT/C, input-referred
* ngspice's devices are silent in a transient and it has no periodic noise
* analysis, so the sampled noise is estimated from small-signal noise and the
* kT/C of each sampling event.

Vdd vdd 0 {vdd}

* tracking path: 50 ohm source, buffer, vtrk with four open cells and its wire
Vsrc src 0 dc 0.85 ac 1
Rsrc src in 50
Xbias1 vdd 0 vbn1 vbp1 vref1 bias
Xbuf vdd 0 in vtrk vbn1 buffer
* four open cells of 108 fF (8.5u x 8.5u hold capacitors) and 40 fF of wire
Ccells vtrk 0 472f

* read path: the OTA follower with the bus at its input and the ADC load
Xbias2 vdd 0 vbn2 vbp2 vref2 bias
Vbus bus 0 dc 0.25 ac 1
Xota vdd 0 bus out out vbp2 ota
Cadc out 0 1p
.nodeset v(out)=0.25 v(vtrk)=0.25

* absolute temperature, for kT
Bkelvin kelvin 0 v=temper+273.15
Rkelvin kelvin 0 1meg

* the hold capacitor, to take its value from the kit at this corner
Vcap cap 0 dc 0 ac 1
Xch cap 0 cap_cmim w=8.5u l=8.5u

.control
* every result is kept in the const plot, since each analysis opens its own
setplot const
let kt = 0
let gain = 0
let chold = 0
let buffer = 0
let amplifier = 0

* input level for mid-range vtrk, and the buffer's gain there
dc vsrc 0.6 1.2 0.005
meas dc vmid find v(in) when v(vtrk)=0.25
meas dc vlow find v(in) when v(vtrk)=0.24
meas dc vhigh find v(in) when v(vtrk)=0.26
let const.gain = 0.02 / (vhigh - vlow)
let const.kt = 1.380649e-23 * v(kelvin)[0]
alter vsrc dc = $&vmid

* hold capacitance at this corner
ac lin 1 1meg 1meg
let const.chold = abs(i(vcap)) / (2 * pi * 1e6)

noise v(vtrk) vsrc dec 20 1k 30g
setplot noise2
let const.buffer = onoise_total / const.gain

noise v(out) vbus dec 20 1k 10g
setplot noise4
let const.amplifier = onoise_total
setplot const

* kT/C terms: the bus is its wire, 16 read switches, the reset switch and the
* OTA's input (about 50 fF), so a = C_h / (C_h + C_bus)
let cbus = 50e-15
let share = chold / (chold + cbus)
let hold = sqrt(kt / chold) / gain
let busreset = sqrt(kt / cbus) * (1 - share) / (share * gain)
let reading = sqrt(kt / (chold + cbus)) / (share * gain)
let ota = amplifier / (share * gain)
let total = sqrt(buffer^2 + hold^2 + busreset^2 + reading^2 + ota^2) * 1e3
let terms = vector(5)
let terms[0] = buffer * 1e3
let terms[1] = hold * 1e3
let terms[2] = busreset * 1e3
let terms[3] = reading * 1e3
let terms[4] = ota * 1e3

echo "estimate: noise from .noise and kT/C, not from a transient"
echo "terms in mV at the input (buffer, hold, bus reset, reading, ota): $&terms"
echo "buffer gain $&gain, hold capacitor $&chold F, share $&share"
echo "input_mv = $&total"
.endc
.end

## Bias: vref from the PTAT current alone

The first vref was the multiplier's PTAT current into an rppd resistor. The resistor ratio cancels the sheet resistance, but the voltage still rose with temperature, from 0.315 V at slow_cold to 0.425 V at fast_hot for one sizing. A resistor from the NMOS diode's gate to vss, meant to add a Vgs/R part, only took current from the diode (0.6 uA of 3.3 uA at tt in one sizing) and did not flatten vref. We now make vref with a short PMOS follower at high current density, whose Vsg barely moves with temperature, and an NMOS follower whose Vgs moves with process the same way. vref stays between 0.257 and 0.274 V at every corner.

## Bias: start-up branch never let go

In the first cut the start-up pull-up (W = 0.15u, L = 10u) was stronger than its detector (W = 2u, L = 0.13u), whose gate sits at only 0.25 to 0.37 V in a running multiplier. The start-up node stayed high and kept pushing 0.5 to 4 uA into a multiplier that should carry 3 to 7 uA. The pull-up is now 20u long and the detector 1u long, and the start-up device carries under 1 pA once the multiplier runs.

## Bias and OTA: wide single-finger devices

A single-finger PMOS of W = 48u carried 10 uA where twelve 4u fingers carry 103 uA at the same Vsg, because the kit's PMOS model gives far too little current for very wide single fingers. The NMOS model also changes Vth with finger width, so a 32u single finger did not set the multiplier ratio to 8. Every mirror and ratioed device is now drawn in fingers of the unit width (4u), with ng.

## OTA: too slow at the slow corners

The first OTA (1.5 pF Miller capacitor, input pair in moderate inversion) had 37 MHz GBW at slow and slow_cold and settled a 0.2 V step to 0.1 mV in 25 to 37 ns. The input pair is now wider (weaker inversion, more gm) and the Miller capacitor 0.94 pF, which gives 61 MHz at slow and 79 MHz at tt with 79 degrees of phase margin.

## OTA: output device out of saturation at fast_hot

With L = 0.5u at 1.6 uA per um the output NMOS had under 0.1 mV of Vds - Vdsat at fast_hot with the output at 0.16 V. It is now L = 0.3u at 0.65 uA per um (320u in 80 fingers), which leaves 20 mV at fast_hot and 27 mV or more elsewhere.

## OTA: slow tail after a rising step

A rising step at the input lifts the tail node by about 0.13 V, and the tail's Cgd kicks vbp. The bias diode restores vbp with a time constant of tens of ns, so the rising step took up to 24 ns (slow_cold) to settle to 0.1 mV. A 1.35 pF cap_cmim from vbp to vdd inside the OTA holds vbp, and the step now settles in 12 ns or less at every corner.

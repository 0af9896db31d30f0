* ringsampler memory cell: write switch, hold capacitor, read switch

.subckt sampcell vss vtrk bus wr rd
* Minimum length leaks least in this kit (longer channels lose the halo and
* leak more for the same Ron). 4u keeps Ron C_h near 80 ps at slow.
XMW vtrk wr hold vss sg13_lv_nmos w=4u l=0.13u
* 8.5u x 8.5u is 108 fF: 1 us of leakage at fast_hot stays under 2 mV, kT/C is 0.2 mV,
* and a = 0.69 against the bus
XCH hold vss cap_cmim w=8.5u l=8.5u
* the read has 18.75 ns to settle, so a narrow switch, which leaks and injects less
XMR bus rd hold vss sg13_lv_nmos w=0.3u l=0.13u
.ends sampcell

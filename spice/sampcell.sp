* ringsampler memory cell: write switch, hold capacitor, read switch

.subckt sampcell vss vtrk bus wr rd
* 4u keeps Ron C_h near 40 ps at slow, where the gate overdrive is lowest
XMW vtrk wr hold vss sg13_lv_nmos w=4u l=0.13u
* 7u x 7u is 74 fF: kT/C of 0.24 mV, and a = 0.6 against the bus
XCH hold vss cap_cmim w=7u l=7u
* the read has 37 ns to settle, so the smallest switch keeps the bus light
XMR bus rd hold vss sg13_lv_nmos w=1u l=0.13u
.ends sampcell

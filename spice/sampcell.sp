* ringsampler memory cell: write switch, hold capacitor, read switch

.subckt sampcell vss vtrk bus wr rd
* Minimum length leaks least in this kit (longer channels lose the halo and
* leak more for the same Ron). 4u keeps Ron C_h near 55 ps at slow.
XMW vtrk wr hold vss sg13_lv_nmos w=4u l=0.13u
* Trial: 7u x 7u is 75 fF, down from 108 fF, so the stale charge that an opening
* cell puts on vtrk and the hold node's time constant both shrink by a third.
* kT/C rises to 0.24 mV, leakage at fast_hot by half again, and a falls to 0.60.
XCH hold vss cap_cmim w=7u l=7u
* the read has 18.75 ns to settle, so a narrow switch, which leaks and injects less
XMR bus rd hold vss sg13_lv_nmos w=0.3u l=0.13u
.ends sampcell

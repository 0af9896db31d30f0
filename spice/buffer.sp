* ringsampler input buffer: NMOS source follower onto the tracking line

.subckt buffer vdd vss in vtrk vbn
* wide follower: low Vgs keeps the input under 1.05 V, 1/gm near 25 ohm
XMF vdd in vtrk vss sg13_lv_nmos w=80u l=0.13u ng=8
* sink: 100 times the bias diode (2.5 mA); weak inversion keeps Vdsat under 0.1 V
XMS vtrk vbnf vss vss sg13_lv_nmos w=200u l=0.13u ng=20
* vbn filter, about 1.2 ns with the sink's gate. The sink's Cgd kicks vbnf
* whenever vtrk moves, and a slow filter leaves that kick in the next record
* (11 mV at the input with a 3 us filter), so it stays fast.
XRF vbn vbnf vss rppd w=0.5u l=4u
XCF vbnf vss cap_cmim w=7u l=7u
.ends buffer

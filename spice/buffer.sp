* ringsampler input buffer: NMOS source follower onto the tracking line

.subckt buffer vdd vss in vtrk vbn
* The follower carries a fixed current from XMP, and the shunt sink XMS, driven
* from the follower's drain, takes whatever vtrk needs. A plain current sink
* changed its current by a quarter across the range at fast_hot and bent vtrk
* by 4 mV. Its output resistance stayed at 250 to 420 ohm at 2.5 mA for every
* length and width tried.

* follower: near weak inversion, 1/gm about 20 ohm
XMF x in vtrk vss sg13_lv_nmos w=160u l=0.13u ng=16
* shunt sink: holds x near 0.65 V, so XMF keeps 0.3 V of Vds at the top of the range
XMS vtrk x vss vss sg13_lv_nmos w=80u l=0.13u ng=20
* follower current: 25 times XMD, 2.5 mA at tt
XMP x pg vdd vdd sg13_lv_pmos w=400u l=0.5u ng=100

* XMP's Cgd kicks pg whenever x moves, so pg runs at 100 uA and has no filter
* (about 1.5 ns with XMP's gate). A slower pg left 0.6 mV at vtrk 10 ns after a step.
XMN pg vbn vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMD pg pg vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
.ends buffer

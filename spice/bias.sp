* ringsampler bias: beta multiplier, start-up, vbn, vbp and vref

.subckt bias vdd vss vbn vbp vref

* multiplier, about 5 uA a branch at tt
XMP1 ngate pgate vdd vdd sg13_lv_pmos w=4u l=1u  $ unit PMOS, long L so vdd moves the mirror little
XMP2 pgate pgate vdd vdd sg13_lv_pmos w=4u l=1u  $ unit PMOS
XMN1 ngate ngate vss vss sg13_lv_nmos w=4u l=1u  $ unit NMOS, weak inversion
XMN2 pgate ngate degen vss sg13_lv_nmos w=32u l=1u ng=8  $ eight unit fingers
XR1 degen vss vss rppd w=0.5u l=36u  $ 19 kOhm sets the PTAT current

* start-up
XMS3 start vss vdd vdd sg13_lv_pmos w=0.15u l=20u  $ weak pull-up, under 0.5 uA at every corner
XMS1 start ngate vss vss sg13_lv_nmos w=2u l=1u  $ holds start near vss once ngate is up
XMS2 pgate start ngate vss sg13_lv_nmos w=0.5u l=0.13u  $ pulls pgate down only while start is high

* vbn for the input buffer's current sink
XMP3 vbn pgate vdd vdd sg13_lv_pmos w=20u l=1u ng=5  $ five units, 25 uA at tt
XMN3 vbn vbn vss vss sg13_lv_nmos w=2u l=0.13u  $ 13 uA per um of W at L = 0.13u (tt)

* vbp for the OTA: diode XMP4 is one unit (W = 4u, L = 1u) at 6 uA (tt)
XMN4 vbp ngate vss vss sg13_lv_nmos w=4u l=1u  $ unit NMOS
XMP4 vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u  $ the OTA mirrors this unit in 4u fingers

* vref
* The PMOS follower's Vsg at this short L and high density has a small temperature
* coefficient, and the NMOS follower takes off a Vgs that moves with process the same
* way, so vref holds within about 3.5 % over the corners.
XMP5 shift pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=2  $ two units, 10 uA into the PMOS follower
XMP6 vss vss shift shift sg13_lv_pmos w=0.3u l=0.15u  $ small and short on purpose, see above
XMN5 vdd shift vref vss sg13_lv_nmos w=1.5u l=2u  $ source follower, about 7.5 uA at tt
XR2 vref vss vss rppd w=0.5u l=70u  $ 36 kOhm load of the follower
XC1 vref vss cap_cmim w=50u l=50u  $ 3.8 pF holds vref against the bus reset kicks

.ends bias

* ringsampler read amplifier: PMOS-input two-stage Miller OTA

.subckt ota vdd vss inp inn out vbp

* input pair, its n-well tied to tail for headroom at 0.32 V in
XMINN first inn tail tail sg13_lv_pmos w=48u l=0.3u ng=12  $ near weak inversion, gm about 0.8 mS at 50 uA
XMINP second inp tail tail sg13_lv_pmos w=48u l=0.3u ng=12  $ matched to XMINN

* mirror load
XMLOAD first first vss vss sg13_lv_nmos w=80u l=0.3u ng=20  $ low Vgs keeps the pair saturated at 0.16 V in
XMMIRROR second first vss vss sg13_lv_nmos w=80u l=0.3u ng=20  $ matched to XMLOAD

* tail and output current sources, 16 and 32 units of the bias diode
XMTAIL tail vbp vdd vdd sg13_lv_pmos w=64u l=1u ng=16  $ 100 uA at tt
XMSOURCE out vbp vdd vdd sg13_lv_pmos w=128u l=1u ng=32  $ 200 uA at tt

* output stage
XMOUT out second vss vss sg13_lv_nmos w=320u l=0.3u ng=80  $ 4 x XMLOAD, 0.65 uA per um keeps Vdsat under 0.16 V

* compensation
XRZ second zero vss rppd w=1u l=1.2u  $ about 2/gm of XMOUT, puts the zero in the left half plane
XCC zero out cap_cmim w=25u l=25u  $ 0.94 pF sets GBW near 80 MHz at tt

* Hold vbp to vdd here. The tail node steps with the input, and through the tail's Cgd it
* kicks vbp, which the bias diode alone would restore only after tens of ns.
XCB vbp vdd cap_cmim w=30u l=30u  $ 1.35 pF

.ends ota

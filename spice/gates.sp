* ringsampler logic gates for the delay line and core
* Minimum length everywhere: these gates only switch, and speed sets the aperture.

.subckt rs_inv a y vdd vss wn=0.5u wp=1u
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends rs_inv

* a is the input nearest the output, so the late input switches fastest
.subckt rs_nand2 a b y vdd vss wn=0.7u wp=0.7u
XMNA y a n1 vss sg13_lv_nmos w={wn} l=0.13u
XMNB n1 b vss vss sg13_lv_nmos w={wn} l=0.13u
XMPA y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
XMPB y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends rs_nand2

.subckt rs_nand3 a b c y vdd vss wn=0.9u wp=0.7u
XMNA y a n1 vss sg13_lv_nmos w={wn} l=0.13u
XMNB n1 b n2 vss sg13_lv_nmos w={wn} l=0.13u
XMNC n2 c vss vss sg13_lv_nmos w={wn} l=0.13u
XMPA y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
XMPB y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
XMPC y c vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends rs_nand3

.subckt rs_nand4 a b c d y vdd vss wn=1u wp=0.5u
XMNA y a n1 vss sg13_lv_nmos w={wn} l=0.13u
XMNB n1 b n2 vss sg13_lv_nmos w={wn} l=0.13u
XMNC n2 c n3 vss sg13_lv_nmos w={wn} l=0.13u
XMND n3 d vss vss sg13_lv_nmos w={wn} l=0.13u
XMPA y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
XMPB y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
XMPC y c vdd vdd sg13_lv_pmos w={wp} l=0.13u
XMPD y d vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends rs_nand4

.subckt rs_nor2 a b y vdd vss wn=0.5u wp=1.4u
XMNA y a vss vss sg13_lv_nmos w={wn} l=0.13u
XMNB y b vss vss sg13_lv_nmos w={wn} l=0.13u
XMPA y a p1 vdd sg13_lv_pmos w={wp} l=0.13u
XMPB p1 b vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends rs_nor2

* y = not(a and b or c and d); a is nearest the output in its NMOS stack
.subckt rs_aoi22 a b c d y vdd vss wn=1u wp=2u
XMNA y a n1 vss sg13_lv_nmos w={wn} l=0.13u
XMNB n1 b vss vss sg13_lv_nmos w={wn} l=0.13u
XMNC y c n2 vss sg13_lv_nmos w={wn} l=0.13u
XMND n2 d vss vss sg13_lv_nmos w={wn} l=0.13u
XMPA y a p1 vdd sg13_lv_pmos w={wp} l=0.13u
XMPB y b p1 vdd sg13_lv_pmos w={wp} l=0.13u
XMPC p1 c vdd vdd sg13_lv_pmos w={wp} l=0.13u
XMPD p1 d vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends rs_aoi22

* y = not((a or b) and (c or d)); a is nearest the output in its PMOS stack
.subckt rs_oai22 a b c d y vdd vss wn=1u wp=2u
XMNA y a n1 vss sg13_lv_nmos w={wn} l=0.13u
XMNB y b n1 vss sg13_lv_nmos w={wn} l=0.13u
XMNC n1 c vss vss sg13_lv_nmos w={wn} l=0.13u
XMND n1 d vss vss sg13_lv_nmos w={wn} l=0.13u
XMPA y a p1 vdd sg13_lv_pmos w={wp} l=0.13u
XMPB p1 b vdd vdd sg13_lv_pmos w={wp} l=0.13u
XMPC y c p2 vdd sg13_lv_pmos w={wp} l=0.13u
XMPD p2 d vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends rs_oai22

* transmission gate, on while en is high and enb low
.subckt rs_tg a b en enb vdd vss
XMN a en b vss sg13_lv_nmos w=0.5u l=0.13u
XMP a enb b vdd sg13_lv_pmos w=0.5u l=0.13u
.ends rs_tg

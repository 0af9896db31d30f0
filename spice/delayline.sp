* ringsampler delay line: starved stages, arm latches, windows, parity and wrap

* starved stage: non-inverting, xn is the starved (slow) node
.subckt dl_stage in out xn vctrl pbias vfloor vdd vss
* starving devices set the delay; L = 0.2u, and their widths doubled with the
* switches' so that they still set the 200 ps point
XMPS p1 pbias vdd vdd sg13_lv_pmos w=8u l=0.2u
XMNS n1 vctrl vss vss sg13_lv_nmos w=4u l=0.2u
* Floor on the starving current, a copy of the floor reference at twice its
* width. Without it 0.3 V took 3 to 96 ns a stage in deep subthreshold, with an
* exponential gain; with it, about 1 ns at slow_cold and 340 ps at fast_hot.
XMNF n1 vfloor vss vss sg13_lv_nmos w=2u l=1u
* switches: 1u, so 1.0 V takes about 145 ps at slow with 3.5 fF of wire on every tap
XMP xn in p1 vdd sg13_lv_pmos w=2u l=0.13u
XMN xn in n1 vss sg13_lv_nmos w=1u l=0.13u
* restoring inverter: 3u drives the tap's fan-out and its wire
XMRP out xn vdd vdd sg13_lv_pmos w=3u l=0.13u
XMRN out xn vss vss sg13_lv_nmos w=1.5u l=0.13u
.ends dl_stage

* gate load of an arm latch's clock input, for taps that clock no latch
.subckt dl_ckload ck vdd vss
Xinv ck nc vdd vss rs_inv
XMN vss ck vss vss sg13_lv_nmos w=1u l=0.13u
XMP vdd ck vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends dl_ckload

* write-gate driver gated by the close of the cell three places back
.subckt dl_wrdrv qb prev wr vdd vss
* closing edge: the same pull-down as a plain 2u/4u driver
XMN wr qb vss vss sg13_lv_nmos w=2u l=0.13u
* keeps the gate low while the earlier cell is still open; never the fast edge
XMNP wr prev vss vss sg13_lv_nmos w=0.3u l=0.13u
* opening edge through two in series, prev next to the output as it switches last;
* 4u each opens the switch within about a gate delay
XMPQ p1 qb vdd vdd sg13_lv_pmos w=4u l=0.13u
XMPP wr prev p1 vdd sg13_lv_pmos w=4u l=0.13u
.ends dl_wrdrv

* One column of the line: arm latch, window latch, write-gate driver and
* parity toggle.
*   ck    arm tap
*   set   active-high pulse from the tap after the arm tap, which sets the window
*   rstn  active-low pulse from the closing tap, five stages after set
*   dset  active-high pulse a stage after set, which sets the class's dummy
*         window when the cell is not armed
*   dchain, dchainb  previous cell's chain, or rst and stop both low for cell 0
*   prev  open flag of the cell three places back, whose close lets this one open
*   open  this cell's own open flag
*   ckb, ckd  the arm tap inverted and buffered; cell 12's time the chain into cell 0
.subckt dl_cell ck set rstn dset dchain dchainb stop rst wr setdb par q qb chain chainb prev open ckb ckd vdd vss

* arm latch: transparent while ck is low
* A cell arms only behind an armed neighbour, so writing starts at cell 0.
Xd dchainb stop d vdd vss rs_nor2
Xckb ck ckb vdd vss rs_inv
Xtgi d m ckb ck vdd vss rs_tg
Xam m amb vdd vss rs_inv wn=1u wp=2u
Xarm amb rst arm vdd vss rs_nor2
Xab arm armb vdd vss rs_inv
Xtgf arm m ck ckb vdd vss rs_tg

* arm chain: an open cell passes on the previous cell's chain, a closed cell
* its own arm state. Arming must ripple from cell 0 faster than the clock edge
* moves down the line, so the chain bypasses the latch and takes one gate a
* cell, with both polarities side by side. An open cell's own latch never
* holds its chain up: a chain that falls must fall as fast as it rose, or cells
* ahead would keep an arm that the cell behind them never took.
Xckd ckb ckd vdd vss rs_inv wn=1u wp=2u
* a chain edge either way goes through two devices in series, so both are wide
Xcn dchain ckb arm ckd chainb vdd vss rs_aoi22 wn=1u wp=2u
Xcp dchainb ckd armb ckb chain vdd vss rs_oai22 wn=1u wp=2u

* The window latch is set a stage after the arm tap, early enough at every
* corner that the close of the cell three places back, not this path, opens it
Xs set arm sb vdd vss rs_nand2
Xsd dset armb setdb vdd vss rs_nand2
Xq sb qb q vdd vss rs_nand2 wn=1u wp=1u
Xqb rstn q qb vdd vss rs_nand2 wn=1.4u wp=1.4u

* write-gate driver: its fall is the sampling instant. The window opens only
* once the cell three places back has closed, one gate after that close at
* every corner, so the stale charge lands just after a sample and not before.
Xwr qb prev wr vdd vss dl_wrdrv
* open flag: a light copy of the driver's input, so the next cell's opening
* puts no load on this cell's write gate
Xopen qb open vdd vss rs_inv wn=1u wp=2u

* Parity toggle, flipped as the window opens, cleared by rst. It is clocked
* through its own inverters: its transmission gates load their clock by the
* parity they hold, which moved every close by a few ps from pass to pass.
Xtq q tqb vdd vss rs_inv
Xtqb qb tq vdd vss rs_inv
Xtma parb ma tqb tq vdd vss rs_tg
Xmb ma mb vdd vss rs_inv
Xmf mb mf vdd vss rs_inv
Xtmf mf ma tq tqb vdd vss rs_tg
Xtsa mf sa tq tqb vdd vss rs_tg
Xsab sa sab vdd vss rs_inv
Xpar sab rst par vdd vss rs_nor2
Xparb par parb vdd vss rs_inv
Xtsf par sa tqb tq vdd vss rs_tg
.ends dl_cell

* dummy window of one class (i mod 4): set by any blocked cell of the class a
* stage before its slot opens, reset by the class's closing taps. Set wins, so a
* dummy standing in for two blocked cells in a row stays on instead of closing
* and reopening. It opens the way a cell does: its driver waits for the close of
* the cell three places back (prev high while any cell of the next class is open).
.subckt dl_dummy s0 s1 s2 s3 r0 r1 r2 r3 prev dmy vdd vss
Xsa s0 s1 s2 s3 sany vdd vss rs_nand4
Xra r0 r1 r2 r3 rany vdd vss rs_nand4
Xrb rany rb vdd vss rs_inv
Xre rb sany reff vdd vss rs_nor2
Xq reff qb q vdd vss rs_nor2
Xqb sany q qb vdd vss rs_nor2
* the same driver as a cell's write gate, so the dummy opens one gate after
* that close, as a cell does, and closes as fast
Xdmy qb prev dmy vdd vss dl_wrdrv
.ends dl_dummy

.subckt delayline vdd vss clk stop vctrl rst
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15
+ dmy0 dmy1 dmy2 dmy3
+ par0 par1 par2 par3 par4 par5 par6 par7 par8 par9 par10 par11 par12 par13 par14 par15
+ wrap

* Floor reference: a long PMOS held on into a diode. Its current moves less
* from fast_hot to slow_cold (about 1.8 times) than a starving device's at
* 0.3 V, which keeps the 0.3 V end inside its bounds at every corner. Each
* stage's floor device kicks vfloor as its starved node moves, and the diode
* rectifies the ripple. At 0.6u/4u into a 1u diode the node took about 10 ns
* to settle, so the line slowed by 0.7 % over the first passes after an idle
* spell. Ten units of each, at the same density, settle it within two passes.
XMFS vfloor vss vdd vdd sg13_lv_pmos w=0.6u l=4u m=10
XMFD vfloor vfloor vss vss sg13_lv_nmos w=1u l=1u m=10

* PMOS starving bias, at half scale: a copy of one stage's NMOS current and
* floor, so both edges keep their ratio down to the floor
XMM pbias vctrl vss vss sg13_lv_nmos w=2u l=0.2u
XMMF pbias vfloor vss vss sg13_lv_nmos w=1u l=1u
XMD pbias pbias vdd vdd sg13_lv_pmos w=4u l=0.2u

* clock, stop and reset buffers
Xck1 clk ckn vdd vss rs_inv wn=1u wp=2u
Xck2 ckn t_in vdd vss rs_inv wn=1u wp=2u
Xst1 stop stop_n vdd vss rs_inv wn=0.5u wp=1u
Xst2 stop_n stop_i vdd vss rs_inv wn=2u wp=4u
Xrs1 rst rst_n vdd vss rs_inv wn=0.5u wp=1u
Xrs2 rst_n rst_i vdd vss rs_inv wn=3u wp=6u

* chain into cell 0, through a latch that holds while tap 12 is high: from four
* stages before cell 0's arm edge to four stages after it. A release of stop or
* rst in that time waits for tap 12 to fall, so cell 0's latch input never moves
* in the four stages before its edge, and a release caught as tap 12 rises has
* those stages to settle. With the clock idle all taps are low and the latch is
* open, so the chain follows stop. Stop itself still reaches every cell's latch
* input directly. Tap 12 is taken through cell 12's own clock inverters, so its
* load matches the other taps'.
Xgr rst_i stop_i gor vdd vss rs_nor2
Xgti gor gm cb12 cd12 vdd vss rs_tg
* gob drives cell 0's latch input and chain gates and the go inverter
Xgmb gm gob vdd vss rs_inv wn=1u wp=2u
* go drives the widest chain input
Xgo gob go vdd vss rs_inv wn=1u wp=2.8u
Xgtf go gm cd12 cb12 vdd vss rs_tg

* stages: tap k sets cell k-1 and closes cell k-6; stages 22 to 24 only end the
* pulses of taps 19 to 21
Xs0 t_in t0 x0 vctrl pbias vfloor vdd vss dl_stage
Xs1 t0 t1 x1 vctrl pbias vfloor vdd vss dl_stage
Xs2 t1 t2 x2 vctrl pbias vfloor vdd vss dl_stage
Xs3 t2 t3 x3 vctrl pbias vfloor vdd vss dl_stage
Xs4 t3 t4 x4 vctrl pbias vfloor vdd vss dl_stage
Xs5 t4 t5 x5 vctrl pbias vfloor vdd vss dl_stage
Xs6 t5 t6 x6 vctrl pbias vfloor vdd vss dl_stage
Xs7 t6 t7 x7 vctrl pbias vfloor vdd vss dl_stage
Xs8 t7 t8 x8 vctrl pbias vfloor vdd vss dl_stage
Xs9 t8 t9 x9 vctrl pbias vfloor vdd vss dl_stage
Xs10 t9 t10 x10 vctrl pbias vfloor vdd vss dl_stage
Xs11 t10 t11 x11 vctrl pbias vfloor vdd vss dl_stage
Xs12 t11 t12 x12 vctrl pbias vfloor vdd vss dl_stage
Xs13 t12 t13 x13 vctrl pbias vfloor vdd vss dl_stage
Xs14 t13 t14 x14 vctrl pbias vfloor vdd vss dl_stage
Xs15 t14 t15 x15 vctrl pbias vfloor vdd vss dl_stage
Xs16 t15 t16 x16 vctrl pbias vfloor vdd vss dl_stage
Xs17 t16 t17 x17 vctrl pbias vfloor vdd vss dl_stage
Xs18 t17 t18 x18 vctrl pbias vfloor vdd vss dl_stage
Xs19 t18 t19 x19 vctrl pbias vfloor vdd vss dl_stage
Xs20 t19 t20 x20 vctrl pbias vfloor vdd vss dl_stage
Xs21 t20 t21 x21 vctrl pbias vfloor vdd vss dl_stage
Xs22 t21 t22 x22 vctrl pbias vfloor vdd vss dl_stage
Xs23 t22 t23 x23 vctrl pbias vfloor vdd vss dl_stage
Xs24 t23 t24 x24 vctrl pbias vfloor vdd vss dl_stage

* rising-edge pulses: low from tap k rising until tap k+2 has risen
Xp0 t0 x3 pn0 vdd vss rs_nand2
Xp1 t1 x4 pn1 vdd vss rs_nand2
Xp2 t2 x5 pn2 vdd vss rs_nand2
Xp3 t3 x6 pn3 vdd vss rs_nand2
Xp4 t4 x7 pn4 vdd vss rs_nand2
Xp5 t5 x8 pn5 vdd vss rs_nand2
Xp6 t6 x9 pn6 vdd vss rs_nand2
Xp7 t7 x10 pn7 vdd vss rs_nand2
Xp8 t8 x11 pn8 vdd vss rs_nand2
Xp9 t9 x12 pn9 vdd vss rs_nand2
Xp10 t10 x13 pn10 vdd vss rs_nand2
Xp11 t11 x14 pn11 vdd vss rs_nand2
Xp12 t12 x15 pn12 vdd vss rs_nand2
Xp13 t13 x16 pn13 vdd vss rs_nand2
Xp14 t14 x17 pn14 vdd vss rs_nand2
Xp15 t15 x18 pn15 vdd vss rs_nand2
Xp16 t16 x19 pn16 vdd vss rs_nand2
Xp17 t17 x20 pn17 vdd vss rs_nand2
Xp18 t18 x21 pn18 vdd vss rs_nand2
Xp19 t19 x22 pn19 vdd vss rs_nand2
Xp20 t20 x23 pn20 vdd vss rs_nand2
Xp21 t21 x24 pn21 vdd vss rs_nand2
* x0 to x2 have no pulse gate behind them; match their load
Xpx0 vss x0 pnx0 vdd vss rs_nand2
Xpx1 vss x1 pnx1 vdd vss rs_nand2
Xpx2 vss x2 pnx2 vdd vss rs_nand2

* set pulses, active high; taps 18 to 21 only close cells, so they get a dummy inverter
Xi1 pn1 p1 vdd vss rs_inv
Xi2 pn2 p2 vdd vss rs_inv
Xi3 pn3 p3 vdd vss rs_inv
Xi4 pn4 p4 vdd vss rs_inv
Xi5 pn5 p5 vdd vss rs_inv
Xi6 pn6 p6 vdd vss rs_inv
Xi7 pn7 p7 vdd vss rs_inv
Xi8 pn8 p8 vdd vss rs_inv
Xi9 pn9 p9 vdd vss rs_inv
Xi10 pn10 p10 vdd vss rs_inv
Xi11 pn11 p11 vdd vss rs_inv
Xi12 pn12 p12 vdd vss rs_inv
Xi13 pn13 p13 vdd vss rs_inv
Xi14 pn14 p14 vdd vss rs_inv
Xi15 pn15 p15 vdd vss rs_inv
Xi16 pn16 p16 vdd vss rs_inv
Xi17 pn17 p17 vdd vss rs_inv
Xi18 pn18 p18 vdd vss rs_inv
Xi19 pn19 p19 vdd vss rs_inv
Xi20 pn20 p20 vdd vss rs_inv
Xi21 pn21 p21 vdd vss rs_inv

* taps 16 to 22 clock no arm latch
Xcl16 t16 vdd vss dl_ckload
Xcl17 t17 vdd vss dl_ckload
Xcl18 t18 vdd vss dl_ckload
Xcl19 t19 vdd vss dl_ckload
Xcl20 t20 vdd vss dl_ckload
Xcl21 t21 vdd vss dl_ckload
Xcl22 t22 vdd vss dl_ckload
Xcl23 t23 vdd vss dl_ckload
Xcl24 t24 vdd vss dl_ckload

* columns: cell i is armed by tap i, set by tap i+1, opened once cell i-3 has
* closed, and closed by tap i+6; tap i+2 sets the dummy of a cell not armed,
* which opens once cell i-3 has closed
Xc0 t0 p1 pn6 p2 go gob stop_i rst_i wr0 sd0 par0 q0 qb0 ch0 chb0 open13 open0 cb0 cd0 vdd vss dl_cell
Xc1 t1 p2 pn7 p3 ch0 chb0 stop_i rst_i wr1 sd1 par1 q1 qb1 ch1 chb1 open14 open1 cb1 cd1 vdd vss dl_cell
Xc2 t2 p3 pn8 p4 ch1 chb1 stop_i rst_i wr2 sd2 par2 q2 qb2 ch2 chb2 open15 open2 cb2 cd2 vdd vss dl_cell
Xc3 t3 p4 pn9 p5 ch2 chb2 stop_i rst_i wr3 sd3 par3 q3 qb3 ch3 chb3 open0 open3 cb3 cd3 vdd vss dl_cell
Xc4 t4 p5 pn10 p6 ch3 chb3 stop_i rst_i wr4 sd4 par4 q4 qb4 ch4 chb4 open1 open4 cb4 cd4 vdd vss dl_cell
Xc5 t5 p6 pn11 p7 ch4 chb4 stop_i rst_i wr5 sd5 par5 q5 qb5 ch5 chb5 open2 open5 cb5 cd5 vdd vss dl_cell
Xc6 t6 p7 pn12 p8 ch5 chb5 stop_i rst_i wr6 sd6 par6 q6 qb6 ch6 chb6 open3 open6 cb6 cd6 vdd vss dl_cell
Xc7 t7 p8 pn13 p9 ch6 chb6 stop_i rst_i wr7 sd7 par7 q7 qb7 ch7 chb7 open4 open7 cb7 cd7 vdd vss dl_cell
Xc8 t8 p9 pn14 p10 ch7 chb7 stop_i rst_i wr8 sd8 par8 q8 qb8 ch8 chb8 open5 open8 cb8 cd8 vdd vss dl_cell
Xc9 t9 p10 pn15 p11 ch8 chb8 stop_i rst_i wr9 sd9 par9 q9 qb9 ch9 chb9 open6 open9 cb9 cd9 vdd vss dl_cell
Xc10 t10 p11 pn16 p12 ch9 chb9 stop_i rst_i wr10 sd10 par10 q10 qb10 ch10 chb10 open7 open10 cb10 cd10 vdd vss dl_cell
Xc11 t11 p12 pn17 p13 ch10 chb10 stop_i rst_i wr11 sd11 par11 q11 qb11 ch11 chb11 open8 open11 cb11 cd11 vdd vss dl_cell
Xc12 t12 p13 pn18 p14 ch11 chb11 stop_i rst_i wr12 sd12 par12 q12 qb12 ch12 chb12 open9 open12 cb12 cd12 vdd vss dl_cell
Xc13 t13 p14 pn19 p15 ch12 chb12 stop_i rst_i wr13 sd13 par13 q13 qb13 ch13 chb13 open10 open13 cb13 cd13 vdd vss dl_cell
Xc14 t14 p15 pn20 p16 ch13 chb13 stop_i rst_i wr14 sd14 par14 q14 qb14 ch14 chb14 open11 open14 cb14 cd14 vdd vss dl_cell
Xc15 t15 p16 pn21 p17 ch14 chb14 stop_i rst_i wr15 sd15 par15 q15 qb15 ch15 chb15 open12 open15 cb15 cd15 vdd vss dl_cell

* Open flags of the dummies, one for each class. A blocked cell's slot opens
* once the cell three places back has closed, and that cell is of the next
* class. Every later cell of a record is blocked as well, so once that cell has
* closed no cell of the next class opens before the dummy is reset: the dummy of
* class k may open as soon as no cell of class k+1 is open. The NAND4 reads the
* cells' qb, a gate earlier than their open flags, so the dummy opens one gate
* after that close, as a cell does; every cell's qb carries one input of one of
* them. 2u: the opening edge falls through four NMOS in series.
Xdp0 qb1 qb5 qb9 qb13 dprev0 vdd vss rs_nand4 wn=2u wp=0.5u
Xdp1 qb2 qb6 qb10 qb14 dprev1 vdd vss rs_nand4 wn=2u wp=0.5u
Xdp2 qb3 qb7 qb11 qb15 dprev2 vdd vss rs_nand4 wn=2u wp=0.5u
Xdp3 qb0 qb4 qb8 qb12 dprev3 vdd vss rs_nand4 wn=2u wp=0.5u

* dummy windows, one for each class i mod 4
Xd0 sd0 sd4 sd8 sd12 pn6 pn10 pn14 pn18 dprev0 dmy0 vdd vss dl_dummy
Xd1 sd1 sd5 sd9 sd13 pn7 pn11 pn15 pn19 dprev1 dmy1 vdd vss dl_dummy
Xd2 sd2 sd6 sd10 sd14 pn8 pn12 pn16 pn20 dprev2 dmy2 vdd vss dl_dummy
Xd3 sd3 sd7 sd11 sd15 pn9 pn13 pn17 pn21 dprev3 dmy3 vdd vss dl_dummy

* wrap flag: set while cell 15's window is open, cleared by rst
Xw1 rst_i wrapb wrap vdd vss rs_nor2
Xw2 q15 wrap wrapb vdd vss rs_nor2
.ends delayline

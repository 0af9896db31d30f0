* ringsampler delay line: starved stages, arm latches, windows, parity and wrap

* starved stage: non-inverting, xn is the starved (slow) node
.subckt dl_stage in out xn vctrl pbias vdd vss
* starving devices set the delay; L = 0.2u keeps 1.0 V under 200 ps at slow
XMPS p1 pbias vdd vdd sg13_lv_pmos w=4u l=0.2u
XMNS n1 vctrl vss vss sg13_lv_nmos w=2u l=0.2u
XMP xn in p1 vdd sg13_lv_pmos w=1u l=0.13u
XMN xn in n1 vss sg13_lv_nmos w=0.5u l=0.13u
* restoring inverter
XMRP out xn vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XMRN out xn vss vss sg13_lv_nmos w=0.75u l=0.13u
.ends dl_stage

* gate load of an arm latch's clock input, for taps that clock no latch
.subckt dl_ckload ck vdd vss
Xinv ck nc vdd vss rs_inv
XMN vss ck vss vss sg13_lv_nmos w=1u l=0.13u
XMP vdd ck vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends dl_ckload

* write-gate driver gated by the close of the slot three places back
.subckt dl_wrdrv qb prev skip wr vdd vss
* closing edge: the same pull-down as a plain 2u/4u driver
XMN wr qb vss vss sg13_lv_nmos w=2u l=0.13u
* keeps the gate low while the earlier slot is still open; never the fast edge
XMNP wr prev vss vss sg13_lv_nmos w=0.3u l=0.13u
* keeps the gate low in a pass that the cell is not armed for
XMNS wr skip vss vss sg13_lv_nmos w=0.3u l=0.13u
* Opening edge through three in series, prev next to the output as it switches
* last. skip settles stages before the opening, so its device sits at the rail
* and is twice as wide, which keeps the stack near a plain 4u/4u pair.
XMPS p2 skip vdd vdd sg13_lv_pmos w=8u l=0.13u
XMPQ p1 qb p2 vdd sg13_lv_pmos w=4u l=0.13u
XMPP wr prev p1 vdd sg13_lv_pmos w=4u l=0.13u
.ends dl_wrdrv

* One column of the line: arm latch, window latch, write-gate driver, dummy
* driver and parity toggle.
*   ck    arm tap
*   setn  active-low pulse from the tap after the arm tap, which sets the window
*   rstn  active-low pulse from the closing tap, five stages after set
*   dchain, dchainb  previous cell's chain, or the chain into cell 0
*   dset  active-high pulse from the tap after this slot's set tap
*   dmy, dmyn  the class's dummy gate, and the node that opens it when low
*   prevheld  the dummy gate of the slot three places back, inverted
*   prev  open flag of the slot three places back, whose close lets this one open
*   prevshut  closed flag of that slot, for the dummy
*   nexthold, nextshut  hold flag and closed flag of the slot after this one
*   open, shut, hold  this slot's own flags
*   ckb, ckd  the arm tap inverted and buffered; cell 12's time the chain into cell 0
.subckt dl_cell ck setn rstn dset dchain dchainb stop rst wr dmy dmyn prevheld par q qb arm chain chainb
+ prev prevshut nexthold nextshut open shut hold ckb ckd vdd vss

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

* Window latch of the slot, set a stage after the arm tap and reset by the
* closing tap in every pass, armed or not. The arm decision only steers the
* window to the cell's own capacitor or to the class's dummy, so a dummy opens
* and closes, and the slot three places on waits for it, exactly as for a cell.
Xq setn qb q vdd vss rs_nand2 wn=1u wp=1u
Xqb rstn q qb vdd vss rs_nand2 wn=1.4u wp=1.4u
* the decision inverted for the driver, the dummy request and the toggle, so
* that their gates put no load on the latch and the chain
Xskip arm skip vdd vss rs_inv wn=1u wp=2u

* write-gate driver: its fall is the sampling instant. The window opens only
* once the slot three places back has closed, one gate after that close at
* every corner, so the stale charge lands just after a sample and not before.
Xwr qb prev skip wr vdd vss dl_wrdrv
* Flags for the slots around this one, each a light copy so that the long wire
* back from the slot three places on puts no load on this driver's input. open
* and hold are the driver's input inverted, open for the cells' drivers and
* hold for the dummies; shut is a second half latch on the latch's inputs,
* small, so that it rises with the loaded qb.
Xopen qb open vdd vss rs_inv wn=1u wp=2u
Xhold qb hold vdd vss rs_inv wn=1u wp=2u
Xshut rstn q shut vdd vss rs_nand2

* Dummy request in a pass that the cell is not armed for: dmyn falls as the
* slot three places back closes, on its closed flag, so the dummy opens two
* gates after that slot's qb, as a write gate does. Where that slot was not
* armed either, the request also waits for its dummy (the other class's) to
* have closed, on prevheld. dset has risen a stage before and falls about a
* stage before this slot closes, which ends the request. skip sits next to
* dmyn, so that in an armed pass the stack's inner nodes cannot pull it down.
XMRK dmyn skip r1 vss sg13_lv_nmos w=5u l=0.13u
XMRD r1 dset r2 vss sg13_lv_nmos w=5u l=0.13u
XMRH r2 prevheld r3 vss sg13_lv_nmos w=5u l=0.13u
XMRS r3 prevshut vss vss sg13_lv_nmos w=5u l=0.13u
* dmyn is pulled back up from the end of dset until the slot after this one
* closes, the moment the class's next slot may request; the dummy gate holds
* its level until this slot closes.
XMCD dmyn dset c1 vdd sg13_lv_pmos w=4u l=0.13u
XMCN c1 nextshut vdd vdd sg13_lv_pmos w=4u l=0.13u
* Dummy close from the qb edge that closes the write gate, through two in
* series on a heavier node, so just after the cell it stands for and never
* ahead of it. It lets go as the slot after this one closes, before the
* class's next slot opens.
XMDX dmy nexthold dn vss sg13_lv_nmos w=2.5u l=0.13u
XMDQ dn qb vss vss sg13_lv_nmos w=2.5u l=0.13u

* Parity toggle, flipped as the window closes, in a pass that the cell is
* armed for, and cleared by rst. The master follows the mux while the window
* is open, so it takes the arm decision long after it has settled.
Xtxa parb flip arm skip vdd vss rs_tg
Xtxs par flip skip arm vdd vss rs_tg
Xtma flip ma q qb vdd vss rs_tg
Xmb ma mb vdd vss rs_inv
Xmf mb mf vdd vss rs_inv
Xtmf mf ma qb q vdd vss rs_tg
Xtsa mf sa qb q vdd vss rs_tg
Xsab sa sab vdd vss rs_inv
Xpar sab rst par vdd vss rs_nor2
Xparb par parb vdd vss rs_inv
Xtsf par sa q qb vdd vss rs_tg
.ends dl_cell

* Dummy window of one class (i mod 4). A cell of the class that is not armed
* pulls dmyn low to open it; each cell of the class closes it from its own
* close. Between those the gate holds its level.
*   held  the gate inverted, which a cell of the next class waits on
.subckt dl_dummy dmyn dmy held vdd vss
* opening edge: one 6u, for the drains of the four cells on the node
XMP dmy dmyn vdd vdd sg13_lv_pmos w=6u l=0.13u
* keepers for the time between the cells' drives; long and narrow, so every
* cell overrides them
XMW dmyn vss vdd vdd sg13_lv_pmos w=0.3u l=1u
* held also drives four request stacks of the next class
Xsense dmy held vdd vss rs_inv wn=1u wp=2u
XMKN dmy held vss vss sg13_lv_nmos w=0.3u l=1u
XMKP dmy held vdd vdd sg13_lv_pmos w=0.3u l=1u
.ends dl_dummy

.subckt delayline vdd vss clk stop vctrl rst
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15
+ dmy0 dmy1 dmy2 dmy3
+ par0 par1 par2 par3 par4 par5 par6 par7 par8 par9 par10 par11 par12 par13 par14 par15
+ wrap

* PMOS starving bias, a copy of one stage's NMOS current
XMM pbias vctrl vss vss sg13_lv_nmos w=2u l=0.2u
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
Xs0 t_in t0 x0 vctrl pbias vdd vss dl_stage
Xs1 t0 t1 x1 vctrl pbias vdd vss dl_stage
Xs2 t1 t2 x2 vctrl pbias vdd vss dl_stage
Xs3 t2 t3 x3 vctrl pbias vdd vss dl_stage
Xs4 t3 t4 x4 vctrl pbias vdd vss dl_stage
Xs5 t4 t5 x5 vctrl pbias vdd vss dl_stage
Xs6 t5 t6 x6 vctrl pbias vdd vss dl_stage
Xs7 t6 t7 x7 vctrl pbias vdd vss dl_stage
Xs8 t7 t8 x8 vctrl pbias vdd vss dl_stage
Xs9 t8 t9 x9 vctrl pbias vdd vss dl_stage
Xs10 t9 t10 x10 vctrl pbias vdd vss dl_stage
Xs11 t10 t11 x11 vctrl pbias vdd vss dl_stage
Xs12 t11 t12 x12 vctrl pbias vdd vss dl_stage
Xs13 t12 t13 x13 vctrl pbias vdd vss dl_stage
Xs14 t13 t14 x14 vctrl pbias vdd vss dl_stage
Xs15 t14 t15 x15 vctrl pbias vdd vss dl_stage
Xs16 t15 t16 x16 vctrl pbias vdd vss dl_stage
Xs17 t16 t17 x17 vctrl pbias vdd vss dl_stage
Xs18 t17 t18 x18 vctrl pbias vdd vss dl_stage
Xs19 t18 t19 x19 vctrl pbias vdd vss dl_stage
Xs20 t19 t20 x20 vctrl pbias vdd vss dl_stage
Xs21 t20 t21 x21 vctrl pbias vdd vss dl_stage
Xs22 t21 t22 x22 vctrl pbias vdd vss dl_stage
Xs23 t22 t23 x23 vctrl pbias vdd vss dl_stage
Xs24 t23 t24 x24 vctrl pbias vdd vss dl_stage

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

* Taps 17 to 21 only close cells, so their pulses get the load of the window
* latch input that the others set, and every closing pulse carries the same.
Xl17 pn17 nl17 vdd vss rs_inv wn=1u wp=1u
Xl18 pn18 nl18 vdd vss rs_inv wn=1u wp=1u
Xl19 pn19 nl19 vdd vss rs_inv wn=1u wp=1u
Xl20 pn20 nl20 vdd vss rs_inv wn=1u wp=1u
Xl21 pn21 nl21 vdd vss rs_inv wn=1u wp=1u

* pulses inverted, for the dummy requests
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

* columns: cell i is armed by tap i, set by tap i+1, opened once slot i-3 has
* closed, and closed by tap i+6; a cell not armed opens its class's dummy instead
Xc0 t0 pn1 pn6 p2 go gob stop_i rst_i wr0 dmy0 dmyn0 held1 par0 q0 qb0 arm0 ch0 chb0
+ open13 shut13 hold1 shut1 open0 shut0 hold0 cb0 cd0 vdd vss dl_cell
Xc1 t1 pn2 pn7 p3 ch0 chb0 stop_i rst_i wr1 dmy1 dmyn1 held2 par1 q1 qb1 arm1 ch1 chb1
+ open14 shut14 hold2 shut2 open1 shut1 hold1 cb1 cd1 vdd vss dl_cell
Xc2 t2 pn3 pn8 p4 ch1 chb1 stop_i rst_i wr2 dmy2 dmyn2 held3 par2 q2 qb2 arm2 ch2 chb2
+ open15 shut15 hold3 shut3 open2 shut2 hold2 cb2 cd2 vdd vss dl_cell
Xc3 t3 pn4 pn9 p5 ch2 chb2 stop_i rst_i wr3 dmy3 dmyn3 held0 par3 q3 qb3 arm3 ch3 chb3
+ open0 shut0 hold4 shut4 open3 shut3 hold3 cb3 cd3 vdd vss dl_cell
Xc4 t4 pn5 pn10 p6 ch3 chb3 stop_i rst_i wr4 dmy0 dmyn0 held1 par4 q4 qb4 arm4 ch4 chb4
+ open1 shut1 hold5 shut5 open4 shut4 hold4 cb4 cd4 vdd vss dl_cell
Xc5 t5 pn6 pn11 p7 ch4 chb4 stop_i rst_i wr5 dmy1 dmyn1 held2 par5 q5 qb5 arm5 ch5 chb5
+ open2 shut2 hold6 shut6 open5 shut5 hold5 cb5 cd5 vdd vss dl_cell
Xc6 t6 pn7 pn12 p8 ch5 chb5 stop_i rst_i wr6 dmy2 dmyn2 held3 par6 q6 qb6 arm6 ch6 chb6
+ open3 shut3 hold7 shut7 open6 shut6 hold6 cb6 cd6 vdd vss dl_cell
Xc7 t7 pn8 pn13 p9 ch6 chb6 stop_i rst_i wr7 dmy3 dmyn3 held0 par7 q7 qb7 arm7 ch7 chb7
+ open4 shut4 hold8 shut8 open7 shut7 hold7 cb7 cd7 vdd vss dl_cell
Xc8 t8 pn9 pn14 p10 ch7 chb7 stop_i rst_i wr8 dmy0 dmyn0 held1 par8 q8 qb8 arm8 ch8 chb8
+ open5 shut5 hold9 shut9 open8 shut8 hold8 cb8 cd8 vdd vss dl_cell
Xc9 t9 pn10 pn15 p11 ch8 chb8 stop_i rst_i wr9 dmy1 dmyn1 held2 par9 q9 qb9 arm9 ch9 chb9
+ open6 shut6 hold10 shut10 open9 shut9 hold9 cb9 cd9 vdd vss dl_cell
Xc10 t10 pn11 pn16 p12 ch9 chb9 stop_i rst_i wr10 dmy2 dmyn2 held3 par10 q10 qb10 arm10 ch10 chb10
+ open7 shut7 hold11 shut11 open10 shut10 hold10 cb10 cd10 vdd vss dl_cell
Xc11 t11 pn12 pn17 p13 ch10 chb10 stop_i rst_i wr11 dmy3 dmyn3 held0 par11 q11 qb11 arm11 ch11 chb11
+ open8 shut8 hold12 shut12 open11 shut11 hold11 cb11 cd11 vdd vss dl_cell
Xc12 t12 pn13 pn18 p14 ch11 chb11 stop_i rst_i wr12 dmy0 dmyn0 held1 par12 q12 qb12 arm12 ch12 chb12
+ open9 shut9 hold13 shut13 open12 shut12 hold12 cb12 cd12 vdd vss dl_cell
Xc13 t13 pn14 pn19 p15 ch12 chb12 stop_i rst_i wr13 dmy1 dmyn1 held2 par13 q13 qb13 arm13 ch13 chb13
+ open10 shut10 hold14 shut14 open13 shut13 hold13 cb13 cd13 vdd vss dl_cell
Xc14 t14 pn15 pn20 p16 ch13 chb13 stop_i rst_i wr14 dmy2 dmyn2 held3 par14 q14 qb14 arm14 ch14 chb14
+ open11 shut11 hold15 shut15 open14 shut14 hold14 cb14 cd14 vdd vss dl_cell
Xc15 t15 pn16 pn21 p17 ch14 chb14 stop_i rst_i wr15 dmy3 dmyn3 held0 par15 q15 qb15 arm15 ch15 chb15
+ open12 shut12 hold0 shut0 open15 shut15 hold15 cb15 cd15 vdd vss dl_cell

* dummy windows, one for each class i mod 4
Xd0 dmyn0 dmy0 held0 vdd vss dl_dummy
Xd1 dmyn1 dmy1 held1 vdd vss dl_dummy
Xd2 dmyn2 dmy2 held2 vdd vss dl_dummy
Xd3 dmyn3 dmy3 held3 vdd vss dl_dummy

* wrap flag: set while cell 15's window is open in an armed pass, cleared by rst
Xw1 rst_i wrapb wrap vdd vss rs_nor2
Xw2 q15 arm15 wrap wrapb vdd vss rs_aoi21 wp=1.4u
.ends delayline

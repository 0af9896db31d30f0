* ringsampler delay line: starved stages, arm chain, windows, parity and wrap
* Logic gates are the kit's standard cells (sg13g2_stdcell, included from the kit),
* at the smallest drive unless a comment gives the reason for more. The starved
* stages stay transistors, as do the write-gate drivers in gates.sp.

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

* load of a column's arm latch, for taps that clock no column
.subckt dl_ckload ck vdd vss
Xlat nq nqn vss ck vss vdd vss sg13g2_dllr_1
.ends dl_ckload

* load of a column's chain gate, for pulses that time no arm latch
.subckt dl_pnload pn vdd vss
Xcb ncb pn vss vss vdd vss sg13g2_o21ai_1
.ends dl_pnload

* One column.
*   ck    its tap, which clocks the arm latch
*   ckp   pulse of its tap, low for two stages after ck rises
*   ens   pulse of tap i+1, high while the window may open
*   cls   pulse of tap i+6, low to close the window
*   xin   slot i-3 open; the write gate waits for its close
*   xout  this slot open (the cell or its dummy), to the cell three on
*   xdout the same, to the dummy driver of that cell's class
*   cbin  chain from the cell before (low when it is armed), rst for cell 0
*   cbout chain to the next cell
*   h     window of the cell, high while open
*   dqb   dummy window of this slot, low while open
.subckt dl_cell ck ckp ens cls xin xout xdout cbin cbout stop rstn wr dqb par h vdd vss

* arm latch, transparent while ck is low. The chain to the next cell bypasses
* the latch while it is transparent and takes its output once it holds, since
* the kit latch is slower from D to Q at slow than a stage. The chain needs the
* latch's output only while the next cell decides, a stage after ck rises,
* so the tap's own pulse selects it and the tap carries no inverter.
Xd d stop cbin vdd vss sg13g2_nor2_1
Xlat arm armb d ck rstn vdd vss sg13g2_dllr_1
Xcb cbout ckp arm d vdd vss sg13g2_o21ai_1

* window of an armed cell, set a stage after the arm decision; the close pulse wins
Xs setb ens arm vdd vss sg13g2_nand2_1
Xh h setb qb vdd vss sg13g2_nand2_1
* nand2_2: its rise through the write-gate driver is the sampling instant
Xqb qb cls h vdd vss sg13g2_nand2_2

* window of an unarmed cell, which opens the dummy of its class
Xds dsetb ens armb vdd vss sg13g2_nand2_1
Xdh dh dsetb dqb vdd vss sg13g2_nand2_1
Xdqb dqb cls dh vdd vss sg13g2_nand2_2

* The window opens two stages before slot i-3 closes, and the write gate
* follows that close through xin. The close leaves the column through gates
* of its own, xout to the cell three on and xdout to the dummy driver of that
* cell's class. A dummy's close reaches them two inverters late, as long as
* the dummy driver's four-high stack takes to turn its switch off.
Xdd1 dqbn dqb vdd vss sg13g2_inv_1
Xdd2 dqbd dqbn vdd vss sg13g2_inv_1
Xx xout qb dqbd vdd vss sg13g2_nand2_1
Xxd xdout qb dqbd vdd vss sg13g2_nand2_2
Xwr qb xin wr vdd vss dl_wrdrv

* parity, toggled as the window opens and cleared by rst
Xpar par parb h parb rstn vdd vss sg13g2_dfrbp_1
.ends dl_cell

.subckt delayline vdd vss clk stop vctrl rst
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15
+ dmy0 dmy1 dmy2 dmy3
+ par0 par1 par2 par3 par4 par5 par6 par7 par8 par9 par10 par11 par12 par13 par14 par15
+ wrap

* PMOS starving bias, a copy of one stage's NMOS current
XMM pbias vctrl vss vss sg13_lv_nmos w=2u l=0.2u
XMD pbias pbias vdd vdd sg13_lv_pmos w=4u l=0.2u

* clock, stop and reset buffers
Xck1 ckn clk vdd vss sg13g2_inv_2
Xck2 t_in ckn vdd vss sg13g2_inv_2
Xst1 stop_n stop vdd vss sg13g2_inv_1
* inv_4: stop reaches sixteen chain gates
Xst2 stop_i stop_n vdd vss sg13g2_inv_4
Xrs1 rst_n rst vdd vss sg13g2_inv_1
Xrs2 rst_i rst_n vdd vss sg13g2_inv_2
* inv_8: the reset of sixteen latches and flip-flops
Xrs3 rstn_i rst_i vdd vss sg13g2_inv_8

* stages: tap i clocks cell i, tap i+1 sets its window, tap i+6 closes it; stages 22 to 24
* only end the pulses of taps 19 to 21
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

* rising-edge pulses: low from tap k rising until tap k+2 has risen. The late input
* is the tap, on A next to the output.
Xp0 pn0 t0 x3 vdd vss sg13g2_nand2_1
Xp1 pn1 t1 x4 vdd vss sg13g2_nand2_1
Xp2 pn2 t2 x5 vdd vss sg13g2_nand2_1
Xp3 pn3 t3 x6 vdd vss sg13g2_nand2_1
Xp4 pn4 t4 x7 vdd vss sg13g2_nand2_1
Xp5 pn5 t5 x8 vdd vss sg13g2_nand2_1
Xp6 pn6 t6 x9 vdd vss sg13g2_nand2_1
Xp7 pn7 t7 x10 vdd vss sg13g2_nand2_1
Xp8 pn8 t8 x11 vdd vss sg13g2_nand2_1
Xp9 pn9 t9 x12 vdd vss sg13g2_nand2_1
Xp10 pn10 t10 x13 vdd vss sg13g2_nand2_1
Xp11 pn11 t11 x14 vdd vss sg13g2_nand2_1
Xp12 pn12 t12 x15 vdd vss sg13g2_nand2_1
Xp13 pn13 t13 x16 vdd vss sg13g2_nand2_1
Xp14 pn14 t14 x17 vdd vss sg13g2_nand2_1
Xp15 pn15 t15 x18 vdd vss sg13g2_nand2_1
Xp16 pn16 t16 x19 vdd vss sg13g2_nand2_1
Xp17 pn17 t17 x20 vdd vss sg13g2_nand2_1
Xp18 pn18 t18 x21 vdd vss sg13g2_nand2_1
Xp19 pn19 t19 x22 vdd vss sg13g2_nand2_1
Xp20 pn20 t20 x23 vdd vss sg13g2_nand2_1
Xp21 pn21 t21 x24 vdd vss sg13g2_nand2_1
* x0 to x2 have no pulse gate behind them; match their load
Xpx0 pnx0 vss x0 vdd vss sg13g2_nand2_1
Xpx1 pnx1 vss x1 vdd vss sg13g2_nand2_1
Xpx2 pnx2 vss x2 vdd vss sg13g2_nand2_1

* active-high pulses enable the windows; 17 to 21 only close cells, so their
* inverters are loads
Xi1 p1 pn1 vdd vss sg13g2_inv_1
Xi2 p2 pn2 vdd vss sg13g2_inv_1
Xi3 p3 pn3 vdd vss sg13g2_inv_1
Xi4 p4 pn4 vdd vss sg13g2_inv_1
Xi5 p5 pn5 vdd vss sg13g2_inv_1
Xi6 p6 pn6 vdd vss sg13g2_inv_1
Xi7 p7 pn7 vdd vss sg13g2_inv_1
Xi8 p8 pn8 vdd vss sg13g2_inv_1
Xi9 p9 pn9 vdd vss sg13g2_inv_1
Xi10 p10 pn10 vdd vss sg13g2_inv_1
Xi11 p11 pn11 vdd vss sg13g2_inv_1
Xi12 p12 pn12 vdd vss sg13g2_inv_1
Xi13 p13 pn13 vdd vss sg13g2_inv_1
Xi14 p14 pn14 vdd vss sg13g2_inv_1
Xi15 p15 pn15 vdd vss sg13g2_inv_1
Xi16 p16 pn16 vdd vss sg13g2_inv_1
Xi17 p17 pn17 vdd vss sg13g2_inv_1
Xi18 p18 pn18 vdd vss sg13g2_inv_1
Xi19 p19 pn19 vdd vss sg13g2_inv_1
Xi20 p20 pn20 vdd vss sg13g2_inv_1
Xi21 p21 pn21 vdd vss sg13g2_inv_1

* pulses 16 to 21 select no chain
Xpl16 pn16 vdd vss dl_pnload
Xpl17 pn17 vdd vss dl_pnload
Xpl18 pn18 vdd vss dl_pnload
Xpl19 pn19 vdd vss dl_pnload
Xpl20 pn20 vdd vss dl_pnload
Xpl21 pn21 vdd vss dl_pnload

* taps 16 to 24 clock no column
Xcl16 t16 vdd vss dl_ckload
Xcl17 t17 vdd vss dl_ckload
Xcl18 t18 vdd vss dl_ckload
Xcl19 t19 vdd vss dl_ckload
Xcl20 t20 vdd vss dl_ckload
Xcl21 t21 vdd vss dl_ckload
Xcl22 t22 vdd vss dl_ckload
Xcl23 t23 vdd vss dl_ckload
Xcl24 t24 vdd vss dl_ckload

* columns: the write gate of cell i follows the close of slot i-3, so cells 0 to 2
* follow slots 13 to 15 of the edge before
Xc0 t0 pn0 p1 pn6 x13o x0o xd0o rst_i cb0 stop_i rstn_i wr0 dqb0 par0 h0 vdd vss dl_cell
Xc1 t1 pn1 p2 pn7 x14o x1o xd1o cb0 cb1 stop_i rstn_i wr1 dqb1 par1 h1 vdd vss dl_cell
Xc2 t2 pn2 p3 pn8 x15o x2o xd2o cb1 cb2 stop_i rstn_i wr2 dqb2 par2 h2 vdd vss dl_cell
Xc3 t3 pn3 p4 pn9 x0o x3o xd3o cb2 cb3 stop_i rstn_i wr3 dqb3 par3 h3 vdd vss dl_cell
Xc4 t4 pn4 p5 pn10 x1o x4o xd4o cb3 cb4 stop_i rstn_i wr4 dqb4 par4 h4 vdd vss dl_cell
Xc5 t5 pn5 p6 pn11 x2o x5o xd5o cb4 cb5 stop_i rstn_i wr5 dqb5 par5 h5 vdd vss dl_cell
Xc6 t6 pn6 p7 pn12 x3o x6o xd6o cb5 cb6 stop_i rstn_i wr6 dqb6 par6 h6 vdd vss dl_cell
Xc7 t7 pn7 p8 pn13 x4o x7o xd7o cb6 cb7 stop_i rstn_i wr7 dqb7 par7 h7 vdd vss dl_cell
Xc8 t8 pn8 p9 pn14 x5o x8o xd8o cb7 cb8 stop_i rstn_i wr8 dqb8 par8 h8 vdd vss dl_cell
Xc9 t9 pn9 p10 pn15 x6o x9o xd9o cb8 cb9 stop_i rstn_i wr9 dqb9 par9 h9 vdd vss dl_cell
Xc10 t10 pn10 p11 pn16 x7o x10o xd10o cb9 cb10 stop_i rstn_i wr10 dqb10 par10 h10 vdd vss dl_cell
Xc11 t11 pn11 p12 pn17 x8o x11o xd11o cb10 cb11 stop_i rstn_i wr11 dqb11 par11 h11 vdd vss dl_cell
Xc12 t12 pn12 p13 pn18 x9o x12o xd12o cb11 cb12 stop_i rstn_i wr12 dqb12 par12 h12 vdd vss dl_cell
Xc13 t13 pn13 p14 pn19 x10o x13o xd13o cb12 cb13 stop_i rstn_i wr13 dqb13 par13 h13 vdd vss dl_cell
Xc14 t14 pn14 p15 pn20 x11o x14o xd14o cb13 cb14 stop_i rstn_i wr14 dqb14 par14 h14 vdd vss dl_cell
Xc15 t15 pn15 p16 pn21 x12o x15o xd15o cb14 cb15 stop_i rstn_i wr15 dqb15 par15 h15 vdd vss dl_cell

* dummy windows, one for each class i mod 4, each slot behind the close of slot i-3
Xd0 dqb0 xd13o dqb4 xd1o dqb8 xd5o dqb12 xd9o dmy0 vdd vss dl_dmydrv
Xd1 dqb1 xd14o dqb5 xd2o dqb9 xd6o dqb13 xd10o dmy1 vdd vss dl_dmydrv
Xd2 dqb2 xd15o dqb6 xd3o dqb10 xd7o dqb14 xd11o dmy2 vdd vss dl_dmydrv
Xd3 dqb3 xd0o dqb7 xd4o dqb11 xd8o dqb15 xd12o dmy3 vdd vss dl_dmydrv

* wrap flag: set while cell 15's window is open, cleared by rst
Xw1 wrap rst_i wrapb vdd vss sg13g2_nor2_1
Xw2 wrapb h15 wrap vdd vss sg13g2_nor2_1
.ends delayline

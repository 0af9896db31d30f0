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
*   qb    the window's closed flag, for the dummy of the class before
*   ko1, ko2  copies of the arm tap's inverted and buffered clock; cell 12's
*         time the chain into cell 0
.subckt dl_cell ck set rstn dset dchain dchainb stop rst wr setdb par chain chainb prev open qb ko1 ko2 vdd vss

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

* Copies of the arm tap's clocks for the chain latch into cell 0, so that its
* wire back along the row never loads this cell's arm latch
Xko1 ckd ko1 vdd vss rs_inv
Xko2 ckb ko2 vdd vss rs_inv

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


* One column of the row, drawn once and stepped: stage, the pulse gate of the
* tap three places back (its slow input is this stage's starved node, which
* must stay short), the cell with its write and read switches, and the read
* driver. Every net that leaves the column leaves through a gate of its own.
* Columns 0 to 2 have no tap three places back: tback is vss there, and their
* pulse outputs stay open. The dummy windows read each column's closing pulse
* and qb straight: through buffers of their own the dummies opened up to 200
* ps after the close that releases them, too late at slow_cold.
.subckt dl_column tprev t tback pn p set rstn dset chin chbin chout chbout stop rst
+ vctrl pbias vfloor prev open qb setdb par rd wr hold vtrk bus ko1 ko2 vdd vss
Xs tprev t x vctrl pbias vfloor vdd vss dl_stage
* rising-edge pulse of the tap three places back: low from that tap rising until
* this stage's starved node has fallen
Xp tback x pn vdd vss rs_nand2
Xi pn p vdd vss rs_inv
Xc t set rstn dset chin chbin stop rst wr setdb par chout chbout prev open qb ko1 ko2 vdd vss dl_cell
* Minimum length leaks least in this kit (longer channels lose the halo and
* leak more for the same Ron). 4u keeps Ron C_h near 80 ps at slow.
XMW vtrk wr hold vss sg13_lv_nmos w=4u l=0.13u
* the read has 18.75 ns to settle, so a narrow switch, which leaks and injects less
XMR bus g hold vss sg13_lv_nmos w=0.3u l=0.13u
Xr rd g vdd vss rd_driver
.ends dl_column

* A column past cell 15: the stage, its pulse gate and the clock load of an arm
* latch. Stages 16 to 21 close cells 10 to 15, and stages 22 to 24 only end the
* pulses of taps 19 to 21.
.subckt dl_tail tprev t tback pn p vctrl pbias vfloor vdd vss
Xs tprev t x vctrl pbias vfloor vdd vss dl_stage
Xp tback x pn vdd vss rs_nand2
Xi pn p vdd vss rs_inv
Xcl t vdd vss dl_ckload
.ends dl_tail

* read driver: logic level in, switch gate out
.subckt rd_driver a y vdd vss
Xi1 a an vdd vss rs_inv
Xi2 an y vdd vss rs_inv wn=1u wp=2u
.ends rd_driver

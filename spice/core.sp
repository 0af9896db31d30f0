* ringsampler core: delay line, 16 cells, dummy loads, bus reset and read drivers
.include gates.sp
.include delayline.sp

* Head of the row: clock, stop and reset buffers, the chain into cell 0, the
* line's bias, the bus reset and the wrap flag.
.subckt dl_lead clk stop rst t_in go gob stop_i rst_i vctrl pbias vfloor ck12b ck12d
+ bus vref bus_rst wqb wrap vdd vss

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
* input directly. Tap 12 comes as copies of cell 12's clock inverters, a gate
* later, so the wire back along the row loads none of the line's nodes.
Xgr rst_i stop_i gor vdd vss rs_nor2
Xgti gor gm ck12b ck12d vdd vss rs_tg
* gob drives cell 0's latch input and chain gates and the go inverter
Xgmb gm gob vdd vss rs_inv wn=1u wp=2u
* go drives the widest chain input
Xgo gob go vdd vss rs_inv wn=1u wp=2.8u
Xgtf go gm ck12d ck12b vdd vss rs_tg

* bus reset to vref: 2 kohm against 60 fF clears the bus in a cycle
Xrb bus_rst gb vdd vss rd_driver
XMB bus gb vref vss sg13_lv_nmos w=2u l=0.13u

* wrap flag: set while cell 15's window is open, cleared by rst; wqb is cell
* 15's qb
Xwi wqb wq vdd vss rs_inv
Xw1 rst_i wrapb wrap vdd vss rs_nor2
Xw2 wq wrap wrapb vdd vss rs_nor2
.ends dl_lead

* Two dummy windows with their switches; one such block sits at each end of the
* row.
.subckt dl_end sa0 sa1 sa2 sa3 ra0 ra1 ra2 ra3 oa0 oa1 oa2 oa3
+ sb0 sb1 sb2 sb3 rb0 rb1 rb2 rb3 ob0 ob1 ob2 ob3
+ dmya dmyb holdya holdyb vtrk vdd vss

* Open flags of the dummies, one for each class. A blocked cell's slot opens
* once the cell three places back has closed, and that cell is of the next
* class. Every later cell of a record is blocked as well, so once that cell has
* closed no cell of the next class opens before the dummy is reset: the dummy of
* class k may open as soon as no cell of class k+1 is open. The NAND4 reads
* the cells' qb, a gate earlier than their open flags, so the dummy opens one
* gate after that close, as a cell does. 2u: the opening edge falls through
* four NMOS in series.
Xoa oa0 oa1 oa2 oa3 dpreva vdd vss rs_nand4 wn=2u wp=0.5u
Xob ob0 ob1 ob2 ob3 dprevb vdd vss rs_nand4 wn=2u wp=0.5u
Xda sa0 sa1 sa2 sa3 ra0 ra1 ra2 ra3 dpreva dmya vdd vss dl_dummy
Xdb sb0 sb1 sb2 sb3 rb0 rb1 rb2 rb3 dprevb dmyb vdd vss dl_dummy

* dummy loads stand in for blocked cells: the cell's switches, read side tied off
XMWa vtrk dmya holdya vss sg13_lv_nmos w=4u l=0.13u
XMRa vss vss holdya vss sg13_lv_nmos w=0.3u l=0.13u
XMWb vtrk dmyb holdyb vss sg13_lv_nmos w=4u l=0.13u
XMRb vss vss holdyb vss sg13_lv_nmos w=0.3u l=0.13u

.ends dl_end

.subckt core vdd vss clk stop vctrl rst vtrk bus vref bus_rst
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ par0 par1 par2 par3 par4 par5 par6 par7 par8 par9 par10 par11 par12 par13 par14 par15
+ wrap

Xlead clk stop rst t_in go gob stop_i rst_i vctrl pbias vfloor ko1_12 ko2_12
+ bus vref bus_rst qb15 wrap vdd vss dl_lead
Xend0 sd0 sd4 sd8 sd12 pn6 pn10 pn14 pn18 qb1 qb5 qb9 qb13
+ sd1 sd5 sd9 sd13 pn7 pn11 pn15 pn19 qb2 qb6 qb10 qb14
+ dmy0 dmy1 holdy0 holdy1 vtrk vdd vss dl_end

* Columns: cell j is armed by tap j, set by tap j+1, opened once cell j-3 has
* closed, and closed by tap j+6; tap j+2 sets the dummy of a cell not armed.
Xc0 t_in t0 vss pnx0 px0 p1 pn6 p2 go gob ch0 chb0 stop_i rst_i
+ vctrl pbias vfloor open13 open0 qb0 sd0 par0 rd0 wr0 hold0 vtrk bus ko1_0 ko2_0 vdd vss dl_column
Xc1 t0 t1 vss pnx1 px1 p2 pn7 p3 ch0 chb0 ch1 chb1 stop_i rst_i
+ vctrl pbias vfloor open14 open1 qb1 sd1 par1 rd1 wr1 hold1 vtrk bus ko1_1 ko2_1 vdd vss dl_column
Xc2 t1 t2 vss pnx2 px2 p3 pn8 p4 ch1 chb1 ch2 chb2 stop_i rst_i
+ vctrl pbias vfloor open15 open2 qb2 sd2 par2 rd2 wr2 hold2 vtrk bus ko1_2 ko2_2 vdd vss dl_column
Xc3 t2 t3 t0 pn0 p0 p4 pn9 p5 ch2 chb2 ch3 chb3 stop_i rst_i
+ vctrl pbias vfloor open0 open3 qb3 sd3 par3 rd3 wr3 hold3 vtrk bus ko1_3 ko2_3 vdd vss dl_column
Xc4 t3 t4 t1 pn1 p1 p5 pn10 p6 ch3 chb3 ch4 chb4 stop_i rst_i
+ vctrl pbias vfloor open1 open4 qb4 sd4 par4 rd4 wr4 hold4 vtrk bus ko1_4 ko2_4 vdd vss dl_column
Xc5 t4 t5 t2 pn2 p2 p6 pn11 p7 ch4 chb4 ch5 chb5 stop_i rst_i
+ vctrl pbias vfloor open2 open5 qb5 sd5 par5 rd5 wr5 hold5 vtrk bus ko1_5 ko2_5 vdd vss dl_column
Xc6 t5 t6 t3 pn3 p3 p7 pn12 p8 ch5 chb5 ch6 chb6 stop_i rst_i
+ vctrl pbias vfloor open3 open6 qb6 sd6 par6 rd6 wr6 hold6 vtrk bus ko1_6 ko2_6 vdd vss dl_column
Xc7 t6 t7 t4 pn4 p4 p8 pn13 p9 ch6 chb6 ch7 chb7 stop_i rst_i
+ vctrl pbias vfloor open4 open7 qb7 sd7 par7 rd7 wr7 hold7 vtrk bus ko1_7 ko2_7 vdd vss dl_column
Xc8 t7 t8 t5 pn5 p5 p9 pn14 p10 ch7 chb7 ch8 chb8 stop_i rst_i
+ vctrl pbias vfloor open5 open8 qb8 sd8 par8 rd8 wr8 hold8 vtrk bus ko1_8 ko2_8 vdd vss dl_column
Xc9 t8 t9 t6 pn6 p6 p10 pn15 p11 ch8 chb8 ch9 chb9 stop_i rst_i
+ vctrl pbias vfloor open6 open9 qb9 sd9 par9 rd9 wr9 hold9 vtrk bus ko1_9 ko2_9 vdd vss dl_column
Xc10 t9 t10 t7 pn7 p7 p11 pn16 p12 ch9 chb9 ch10 chb10 stop_i rst_i
+ vctrl pbias vfloor open7 open10 qb10 sd10 par10 rd10 wr10 hold10 vtrk bus ko1_10 ko2_10 vdd vss dl_column
Xc11 t10 t11 t8 pn8 p8 p12 pn17 p13 ch10 chb10 ch11 chb11 stop_i rst_i
+ vctrl pbias vfloor open8 open11 qb11 sd11 par11 rd11 wr11 hold11 vtrk bus ko1_11 ko2_11 vdd vss dl_column
Xc12 t11 t12 t9 pn9 p9 p13 pn18 p14 ch11 chb11 ch12 chb12 stop_i rst_i
+ vctrl pbias vfloor open9 open12 qb12 sd12 par12 rd12 wr12 hold12 vtrk bus ko1_12 ko2_12 vdd vss dl_column
Xc13 t12 t13 t10 pn10 p10 p14 pn19 p15 ch12 chb12 ch13 chb13 stop_i rst_i
+ vctrl pbias vfloor open10 open13 qb13 sd13 par13 rd13 wr13 hold13 vtrk bus ko1_13 ko2_13 vdd vss dl_column
Xc14 t13 t14 t11 pn11 p11 p15 pn20 p16 ch13 chb13 ch14 chb14 stop_i rst_i
+ vctrl pbias vfloor open11 open14 qb14 sd14 par14 rd14 wr14 hold14 vtrk bus ko1_14 ko2_14 vdd vss dl_column
Xc15 t14 t15 t12 pn12 p12 p16 pn21 p17 ch14 chb14 ch15 chb15 stop_i rst_i
+ vctrl pbias vfloor open12 open15 qb15 sd15 par15 rd15 wr15 hold15 vtrk bus ko1_15 ko2_15 vdd vss dl_column
* columns past cell 15
Xt16 t15 t16 t13 pn13 p13 vctrl pbias vfloor vdd vss dl_tail
Xt17 t16 t17 t14 pn14 p14 vctrl pbias vfloor vdd vss dl_tail
Xt18 t17 t18 t15 pn15 p15 vctrl pbias vfloor vdd vss dl_tail
Xt19 t18 t19 t16 pn16 p16 vctrl pbias vfloor vdd vss dl_tail
Xt20 t19 t20 t17 pn17 p17 vctrl pbias vfloor vdd vss dl_tail
Xt21 t20 t21 t18 pn18 p18 vctrl pbias vfloor vdd vss dl_tail
Xt22 t21 t22 t19 pn19 p19 vctrl pbias vfloor vdd vss dl_tail
Xt23 t22 t23 t20 pn20 p20 vctrl pbias vfloor vdd vss dl_tail
Xt24 t23 t24 t21 pn21 p21 vctrl pbias vfloor vdd vss dl_tail

Xend1 sd2 sd6 sd10 sd14 pn8 pn12 pn16 pn20 qb3 qb7 qb11 qb15
+ sd3 sd7 sd11 sd15 pn9 pn13 pn17 pn21 qb0 qb4 qb8 qb12
+ dmy2 dmy3 holdy2 holdy3 vtrk vdd vss dl_end

* Hold capacitors, in one row with two dummies at each end.
* 8.5u x 8.5u is 108 fF: 1 us of leakage at fast_hot stays under 2 mV, kT/C is
* 0.2 mV, and a = 0.69 against the bus.
XCY0 holdy0 vss cap_cmim w=8.5u l=8.5u
XCY1 holdy1 vss cap_cmim w=8.5u l=8.5u
XCH0 hold0 vss cap_cmim w=8.5u l=8.5u
XCH1 hold1 vss cap_cmim w=8.5u l=8.5u
XCH2 hold2 vss cap_cmim w=8.5u l=8.5u
XCH3 hold3 vss cap_cmim w=8.5u l=8.5u
XCH4 hold4 vss cap_cmim w=8.5u l=8.5u
XCH5 hold5 vss cap_cmim w=8.5u l=8.5u
XCH6 hold6 vss cap_cmim w=8.5u l=8.5u
XCH7 hold7 vss cap_cmim w=8.5u l=8.5u
XCH8 hold8 vss cap_cmim w=8.5u l=8.5u
XCH9 hold9 vss cap_cmim w=8.5u l=8.5u
XCH10 hold10 vss cap_cmim w=8.5u l=8.5u
XCH11 hold11 vss cap_cmim w=8.5u l=8.5u
XCH12 hold12 vss cap_cmim w=8.5u l=8.5u
XCH13 hold13 vss cap_cmim w=8.5u l=8.5u
XCH14 hold14 vss cap_cmim w=8.5u l=8.5u
XCH15 hold15 vss cap_cmim w=8.5u l=8.5u
XCY2 holdy2 vss cap_cmim w=8.5u l=8.5u
XCY3 holdy3 vss cap_cmim w=8.5u l=8.5u
.ends core

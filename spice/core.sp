* ringsampler core: delay line, 16 cells, dummy loads, bus reset and read drivers
* The kit's standard cells come from the kit's own netlist, through [spice] include.
.include gates.sp
.include delayline.sp
.include sampcell.sp

* read driver: logic level in, switch gate out
.subckt rd_driver a y vdd vss
Xi1 an a vdd vss sg13g2_inv_1
* inv_2 drives the read switch and the bus reset switch
Xi2 y an vdd vss sg13g2_inv_2
.ends rd_driver

.subckt core vdd vss clk stop vctrl rst vtrk bus vref bus_rst
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ par0 par1 par2 par3 par4 par5 par6 par7 par8 par9 par10 par11 par12 par13 par14 par15
+ wrap

Xdl vdd vss clk stop vctrl rst
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15
+ dmy0 dmy1 dmy2 dmy3
+ par0 par1 par2 par3 par4 par5 par6 par7 par8 par9 par10 par11 par12 par13 par14 par15
+ wrap delayline

* cells
Xm0 vss vtrk bus wr0 g0 sampcell
Xm1 vss vtrk bus wr1 g1 sampcell
Xm2 vss vtrk bus wr2 g2 sampcell
Xm3 vss vtrk bus wr3 g3 sampcell
Xm4 vss vtrk bus wr4 g4 sampcell
Xm5 vss vtrk bus wr5 g5 sampcell
Xm6 vss vtrk bus wr6 g6 sampcell
Xm7 vss vtrk bus wr7 g7 sampcell
Xm8 vss vtrk bus wr8 g8 sampcell
Xm9 vss vtrk bus wr9 g9 sampcell
Xm10 vss vtrk bus wr10 g10 sampcell
Xm11 vss vtrk bus wr11 g11 sampcell
Xm12 vss vtrk bus wr12 g12 sampcell
Xm13 vss vtrk bus wr13 g13 sampcell
Xm14 vss vtrk bus wr14 g14 sampcell
Xm15 vss vtrk bus wr15 g15 sampcell

* dummy loads stand in for blocked cells; their read side is tied off
Xy0 vss vtrk vss dmy0 vss sampcell
Xy1 vss vtrk vss dmy1 vss sampcell
Xy2 vss vtrk vss dmy2 vss sampcell
Xy3 vss vtrk vss dmy3 vss sampcell

* read drivers
Xr0 rd0 g0 vdd vss rd_driver
Xr1 rd1 g1 vdd vss rd_driver
Xr2 rd2 g2 vdd vss rd_driver
Xr3 rd3 g3 vdd vss rd_driver
Xr4 rd4 g4 vdd vss rd_driver
Xr5 rd5 g5 vdd vss rd_driver
Xr6 rd6 g6 vdd vss rd_driver
Xr7 rd7 g7 vdd vss rd_driver
Xr8 rd8 g8 vdd vss rd_driver
Xr9 rd9 g9 vdd vss rd_driver
Xr10 rd10 g10 vdd vss rd_driver
Xr11 rd11 g11 vdd vss rd_driver
Xr12 rd12 g12 vdd vss rd_driver
Xr13 rd13 g13 vdd vss rd_driver
Xr14 rd14 g14 vdd vss rd_driver
Xr15 rd15 g15 vdd vss rd_driver

* bus reset to vref: 2 kohm against 60 fF clears the bus in a cycle
Xrb bus_rst gb vdd vss rd_driver
XMB bus gb vref vss sg13_lv_nmos w=2u l=0.13u
.ends core

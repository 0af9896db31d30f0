* ringsampler channel: bias, input buffer, core and read amplifier

.subckt channel vdd vss in vctrl clk stop rst
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15 bus_rst
+ par0 par1 par2 par3 par4 par5 par6 par7 par8 par9 par10 par11 par12 par13 par14 par15 wrap out

Xbias vdd vss vbn vbp vref bias
Xbuf vdd vss in vtrk vbn buffer
Xcore vdd vss clk stop vctrl rst vtrk bus vref bus_rst
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ par0 par1 par2 par3 par4 par5 par6 par7 par8 par9 par10 par11 par12 par13 par14 par15
+ wrap core
Xota vdd vss bus out out vbp ota

* estimated wire loads of the core until it is drawn: vtrk and the bus each
* run 200 um along the columns under a Metal1 shield
Cw_vtrk vtrk vss 40f
Cw_bus bus vss 40f
Cw_vref vref vss 20f
Cw_clk clk vss 10f
.ends channel

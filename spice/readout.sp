* readout logic, run in Icarus through d_cosim

.subckt readout vdd vss rclk rst_n start par0 par1 par2 par3 par4 par5 par6 par7 par8 par9 par10 par11 par12 par13 par14 par15 wrap
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15 bus_rst
+ stop0 stop1 stop2 stop3 valid busy

* inputs against vss, MSB first as in_vec of readout_cosim
ain [%vd(rclk vss) %vd(rst_n vss) %vd(start vss) %vd(par15 vss) %vd(par14 vss)
+ %vd(par13 vss) %vd(par12 vss) %vd(par11 vss) %vd(par10 vss) %vd(par9 vss)
+ %vd(par8 vss) %vd(par7 vss) %vd(par6 vss) %vd(par5 vss) %vd(par4 vss)
+ %vd(par3 vss) %vd(par2 vss) %vd(par1 vss) %vd(par0 vss) %vd(wrap vss)]
+ [d_rclk d_rst_n d_start d_par15 d_par14 d_par13 d_par12 d_par11
+ d_par10 d_par9 d_par8 d_par7 d_par6 d_par5 d_par4 d_par3
+ d_par2 d_par1 d_par0 d_wrap] readout_in
* Threshold at half the supply with no band between, because a band passes X and Icarus takes 0 to X as a rising edge.
.model readout_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* logic, built by mk/readout.mk
alogic [d_rclk d_rst_n d_start d_par15 d_par14 d_par13 d_par12 d_par11
+ d_par10 d_par9 d_par8 d_par7 d_par6 d_par5 d_par4 d_par3
+ d_par2 d_par1 d_par0 d_wrap]
+ [d_rd15 d_rd14 d_rd13 d_rd12 d_rd11 d_rd10 d_rd9 d_rd8
+ d_rd7 d_rd6 d_rd5 d_rd4 d_rd3 d_rd2 d_rd1 d_rd0
+ d_bus_rst d_addr3 d_addr2 d_addr1 d_addr0 d_sample d_stop3 d_stop2
+ d_stop1 d_stop0 d_valid d_busy] readout_logic
* delay=100p as a flop's clock-to-output
.model readout_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/readout.vvp"] delay=100p

* outputs against vss. addr and sample stay digital: nothing analog reads them,
* and their edges would only add time points to every read.
aout [d_rd15 d_rd14 d_rd13 d_rd12 d_rd11 d_rd10 d_rd9 d_rd8
+ d_rd7 d_rd6 d_rd5 d_rd4 d_rd3 d_rd2 d_rd1 d_rd0
+ d_bus_rst d_stop3 d_stop2 d_stop1 d_stop0 d_valid d_busy]
+ [%vd(rd15 vss) %vd(rd14 vss) %vd(rd13 vss) %vd(rd12 vss) %vd(rd11 vss)
+ %vd(rd10 vss) %vd(rd9 vss) %vd(rd8 vss) %vd(rd7 vss) %vd(rd6 vss)
+ %vd(rd5 vss) %vd(rd4 vss) %vd(rd3 vss) %vd(rd2 vss) %vd(rd1 vss)
+ %vd(rd0 vss) %vd(bus_rst vss) %vd(stop3 vss) %vd(stop2 vss) %vd(stop1 vss)
+ %vd(stop0 vss) %vd(valid vss) %vd(busy vss)] readout_out
.model readout_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.ends readout

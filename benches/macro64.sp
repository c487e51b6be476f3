seisense64 bench with the calibrating controller

* The bench around it puts the corner's models and cells, the row decoder, the sense row and the macro ahead
* of this body.
.param aggressor_start=2n

* supplies
vmacro vdd 0 {vdd}
vbench vio 0 {vdd}

* Model the package and board return ideally, since it lies outside the IP
lreturn g return 3n
rreturn return 0 1.73
cdecouple g 0 10p
iaggressor 0 g pulse(0 20m {aggressor_start} 1n 1n 9.25n 20.5n)

* Take the clock from the host, since the calibration's length depends on the corner and only the
* host knows where the 50 MHz read window starts. Its bridge gives 100 ps edges into the kit buffers.
xclock1 clock_source 0 0 vio vio clock_mid sky130_fd_sc_hd__buf_2
xclock2 clock_mid 0 0 vio vio clk sky130_fd_sc_hd__buf_8

* controller and host
* Give outputs more delay than the 100 ps tick of the logic, so that none is due in the past
.model cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/macro64_cosim.vvp"] delay=200p
.model clock_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
* Read dout between 30% and 70% of vdd as unknown, so that a latch left mid-rail is an error
.model data_in adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)
aclock [clk] [clk_d] clock_in
adout [dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2
+ dout1 dout0] [dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d dout7_d
+ dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d] data_in
acontroller [clk_d dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d dout7_d
+ dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d] [ce_d we_d fill_d addr5_d addr4_d addr3_d
+ addr2_d addr1_d addr0_d din15_d din14_d din13_d din12_d din11_d din10_d din9_d din8_d din7_d
+ din6_d din5_d din4_d din3_d din2_d din1_d din0_d sae_code2_d sae_code1_d sae_code0_d clock_d
+ mark_score_d mark_idd_d cal_done_d cal_fail_d finished_d] cosim
alaunch [ce_d we_d fill_d addr5_d addr4_d addr3_d addr2_d addr1_d addr0_d din15_d din14_d din13_d
+ din12_d din11_d din10_d din9_d din8_d din7_d din6_d din5_d din4_d din3_d din2_d din1_d din0_d
+ sae_code2_d sae_code1_d sae_code0_d] [ce_out we_out fill_out addr5_out addr4_out addr3_out
+ addr2_out addr1_out addr0_out din15_out din14_out din13_out din12_out din11_out din10_out din9_out
+ din8_out din7_out din6_out din5_out din4_out din3_out din2_out din1_out din0_out sae_code2_out
+ sae_code1_out sae_code0_out] logic_out
amarks [clock_d mark_score_d mark_idd_d cal_done_d cal_fail_d finished_d] [clock_source mark_score
+ mark_idd cal_done cal_fail finished] logic_out

* input buffers
xdrive_ce ce_out 0 0 vio vio ce sky130_fd_sc_hd__buf_2
xdrive_we we_out 0 0 vio vio we sky130_fd_sc_hd__buf_2
xdrive_fill fill_out 0 0 vio vio fill sky130_fd_sc_hd__buf_2
xdrive_addr5 addr5_out 0 0 vio vio addr5 sky130_fd_sc_hd__buf_2
xdrive_addr4 addr4_out 0 0 vio vio addr4 sky130_fd_sc_hd__buf_2
xdrive_addr3 addr3_out 0 0 vio vio addr3 sky130_fd_sc_hd__buf_2
xdrive_addr2 addr2_out 0 0 vio vio addr2 sky130_fd_sc_hd__buf_2
xdrive_addr1 addr1_out 0 0 vio vio addr1 sky130_fd_sc_hd__buf_2
xdrive_addr0 addr0_out 0 0 vio vio addr0 sky130_fd_sc_hd__buf_2
xdrive_din15 din15_out 0 0 vio vio din15 sky130_fd_sc_hd__buf_2
xdrive_din14 din14_out 0 0 vio vio din14 sky130_fd_sc_hd__buf_2
xdrive_din13 din13_out 0 0 vio vio din13 sky130_fd_sc_hd__buf_2
xdrive_din12 din12_out 0 0 vio vio din12 sky130_fd_sc_hd__buf_2
xdrive_din11 din11_out 0 0 vio vio din11 sky130_fd_sc_hd__buf_2
xdrive_din10 din10_out 0 0 vio vio din10 sky130_fd_sc_hd__buf_2
xdrive_din9 din9_out 0 0 vio vio din9 sky130_fd_sc_hd__buf_2
xdrive_din8 din8_out 0 0 vio vio din8 sky130_fd_sc_hd__buf_2
xdrive_din7 din7_out 0 0 vio vio din7 sky130_fd_sc_hd__buf_2
xdrive_din6 din6_out 0 0 vio vio din6 sky130_fd_sc_hd__buf_2
xdrive_din5 din5_out 0 0 vio vio din5 sky130_fd_sc_hd__buf_2
xdrive_din4 din4_out 0 0 vio vio din4 sky130_fd_sc_hd__buf_2
xdrive_din3 din3_out 0 0 vio vio din3 sky130_fd_sc_hd__buf_2
xdrive_din2 din2_out 0 0 vio vio din2 sky130_fd_sc_hd__buf_2
xdrive_din1 din1_out 0 0 vio vio din1 sky130_fd_sc_hd__buf_2
xdrive_din0 din0_out 0 0 vio vio din0 sky130_fd_sc_hd__buf_2
xdrive_sae_code2 sae_code2_out 0 0 vio vio sae_code2 sky130_fd_sc_hd__buf_2
xdrive_sae_code1 sae_code1_out 0 0 vio vio sae_code1 sky130_fd_sc_hd__buf_2
xdrive_sae_code0 sae_code0_out 0 0 vio vio sae_code0 sky130_fd_sc_hd__buf_2

* macro on the shared return
xdut clk ce we fill addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 din4 din5 din6 din7 din8
+ din9 din10 din11 din12 din13 din14 din15 sae_code0 sae_code1 sae_code2 dout0 dout1 dout2 dout3
+ dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd g
+ seisense64_macro

* output loads
xload0 dout0 0 0 vio vio load0 sky130_fd_sc_hd__buf_2
xload1 dout1 0 0 vio vio load1 sky130_fd_sc_hd__buf_2
xload2 dout2 0 0 vio vio load2 sky130_fd_sc_hd__buf_2
xload3 dout3 0 0 vio vio load3 sky130_fd_sc_hd__buf_2
xload4 dout4 0 0 vio vio load4 sky130_fd_sc_hd__buf_2
xload5 dout5 0 0 vio vio load5 sky130_fd_sc_hd__buf_2
xload6 dout6 0 0 vio vio load6 sky130_fd_sc_hd__buf_2
xload7 dout7 0 0 vio vio load7 sky130_fd_sc_hd__buf_2
xload8 dout8 0 0 vio vio load8 sky130_fd_sc_hd__buf_2
xload9 dout9 0 0 vio vio load9 sky130_fd_sc_hd__buf_2
xload10 dout10 0 0 vio vio load10 sky130_fd_sc_hd__buf_2
xload11 dout11 0 0 vio vio load11 sky130_fd_sc_hd__buf_2
xload12 dout12 0 0 vio vio load12 sky130_fd_sc_hd__buf_2
xload13 dout13 0 0 vio vio load13 sky130_fd_sc_hd__buf_2
xload14 dout14 0 0 vio vio load14 sky130_fd_sc_hd__buf_2
xload15 dout15 0 0 vio vio load15 sky130_fd_sc_hd__buf_2

.control
set num_threads=1
set filetype=binary
save v(clk) v(xdut.iso) v(xdut.sae) v(g) i(vmacro) v(xdut.bl0) v(xdut.blb0) v(xdut.bl1) v(xdut.blb1)
+ v(xdut.bl2) v(xdut.blb2) v(xdut.bl3) v(xdut.blb3) v(xdut.bl4) v(xdut.blb4) v(xdut.bl5)
+ v(xdut.blb5) v(xdut.bl6) v(xdut.blb6) v(xdut.bl7) v(xdut.blb7) v(xdut.bl8) v(xdut.blb8)
+ v(xdut.bl9) v(xdut.blb9) v(xdut.bl10) v(xdut.blb10) v(xdut.bl11) v(xdut.blb11) v(xdut.bl12)
+ v(xdut.blb12) v(xdut.bl13) v(xdut.blb13) v(xdut.bl14) v(xdut.blb14) v(xdut.bl15) v(xdut.blb15)
+ v(xdut.wl14) v(xdut.wl15) v(xdut.wl30) v(xdut.wl31) v(xdut.wl46) v(xdut.wl47) v(xdut.wl62)
+ v(xdut.wl63) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8)
+ v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xdut.xsense.x0.bl_in)
+ v(xdut.xsense.x0.blb_in) v(xdut.xsense.x1.bl_in) v(xdut.xsense.x1.blb_in) v(xdut.xsense.x2.bl_in)
+ v(xdut.xsense.x2.blb_in) v(xdut.xsense.x3.bl_in) v(xdut.xsense.x3.blb_in) v(xdut.xsense.x4.bl_in)
+ v(xdut.xsense.x4.blb_in) v(xdut.xsense.x5.bl_in) v(xdut.xsense.x5.blb_in) v(xdut.xsense.x6.bl_in)
+ v(xdut.xsense.x6.blb_in) v(xdut.xsense.x7.bl_in) v(xdut.xsense.x7.blb_in) v(xdut.xsense.x8.bl_in)
+ v(xdut.xsense.x8.blb_in) v(xdut.xsense.x9.bl_in) v(xdut.xsense.x9.blb_in) v(xdut.xsense.x10.bl_in)
+ v(xdut.xsense.x10.blb_in) v(xdut.xsense.x11.bl_in) v(xdut.xsense.x11.blb_in)
+ v(xdut.xsense.x12.bl_in) v(xdut.xsense.x12.blb_in) v(xdut.xsense.x13.bl_in)
+ v(xdut.xsense.x13.blb_in) v(xdut.xsense.x14.bl_in) v(xdut.xsense.x14.blb_in)
+ v(xdut.xsense.x15.bl_in) v(xdut.xsense.x15.blb_in) v(xdut.xcore.x62_7_q) v(xdut.xcore.x62_7_qb)
+ v(xdut.xcore.x63_7_q) v(xdut.xcore.x63_7_qb) v(mark_score) v(mark_idd) v(finished)
option klu
stop when v(finished) > 0.8
* Cap the step so that the 919 MHz ring of the return keeps 20 points a period
tran 50p 1u 0 50p
write macro64.raw
.endc

.end

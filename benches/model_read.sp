seisense model bench, far words read on the extracted core

* The model bench puts the corner's models and cells ahead of this body, and adds the stimulus (clock,
* address, write enable, data and code sources, all piecewise linear with 100 ps edges) and the .ic of
* the preset words, both written for the core that it reads. It also sets the aggressor's shape and the
* start of its first rising edge, and repeats them in the model.
.param aggressor_amps=20m aggressor_edge=1n aggressor_width=9.25n aggressor_period=20.5n start=40n stop=140n

* supplies
vmacro vdd 0 {vdd}
vbench vio 0 {vdd}

* Model the package and board return ideally, since it lies outside the IP
* The aggressor stays off until start, so that the read-back and pattern reads ahead of the sweep see none.
lreturn g return 3n
rreturn return 0 1.73
cdecouple g 0 10p
iaggressor 0 g pulse(0 {aggressor_amps} {start} {aggressor_edge} {aggressor_edge} {aggressor_width} {aggressor_period})
.csparam run_stop={stop}

* clock
xclock1 clock_source 0 0 vio vio clock_mid sky130_fd_sc_hd__buf_2
xclock2 clock_mid 0 0 vio vio clk sky130_fd_sc_hd__buf_8

* input buffers
vhigh high_source 0 {vdd}
xdrive_ce high_source 0 0 vio vio ce sky130_fd_sc_hd__buf_2
xdrive_we we_source 0 0 vio vio we sky130_fd_sc_hd__buf_2
xdrive_addr0 addr0_source 0 0 vio vio addr0 sky130_fd_sc_hd__buf_2
xdrive_addr1 high_source 0 0 vio vio addr1 sky130_fd_sc_hd__buf_2
xdrive_addr2 high_source 0 0 vio vio addr2 sky130_fd_sc_hd__buf_2
xdrive_addr3 high_source 0 0 vio vio addr3 sky130_fd_sc_hd__buf_2
xdrive_din_even din_even_source 0 0 vio vio din_even sky130_fd_sc_hd__buf_2
xdrive_din_odd din_odd_source 0 0 vio vio din_odd sky130_fd_sc_hd__buf_2
xdrive_sae_code0 code0_source 0 0 vio vio sae_code0 sky130_fd_sc_hd__buf_2
xdrive_sae_code1 code1_source 0 0 vio vio sae_code1 sky130_fd_sc_hd__buf_2
xdrive_sae_code2 code2_source 0 0 vio vio sae_code2 sky130_fd_sc_hd__buf_2

* macro on the shared return
xdut clk ce we addr0 addr1 addr2 addr3
+ din_even din_odd din_even din_odd din_even din_odd din_even din_odd
+ din_even din_odd din_even din_odd din_even din_odd din_even din_odd
+ sae_code0 sae_code1 sae_code2
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd g seisense_macro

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

* Start every dout low
.ic v(xdut.xsense.x0.q)=0 v(xdut.xsense.x0.qb)={vdd}
.ic v(xdut.xsense.x1.q)=0 v(xdut.xsense.x1.qb)={vdd}
.ic v(xdut.xsense.x2.q)=0 v(xdut.xsense.x2.qb)={vdd}
.ic v(xdut.xsense.x3.q)=0 v(xdut.xsense.x3.qb)={vdd}
.ic v(xdut.xsense.x4.q)=0 v(xdut.xsense.x4.qb)={vdd}
.ic v(xdut.xsense.x5.q)=0 v(xdut.xsense.x5.qb)={vdd}
.ic v(xdut.xsense.x6.q)=0 v(xdut.xsense.x6.qb)={vdd}
.ic v(xdut.xsense.x7.q)=0 v(xdut.xsense.x7.qb)={vdd}
.ic v(xdut.xsense.x8.q)=0 v(xdut.xsense.x8.qb)={vdd}
.ic v(xdut.xsense.x9.q)=0 v(xdut.xsense.x9.qb)={vdd}
.ic v(xdut.xsense.x10.q)=0 v(xdut.xsense.x10.qb)={vdd}
.ic v(xdut.xsense.x11.q)=0 v(xdut.xsense.x11.qb)={vdd}
.ic v(xdut.xsense.x12.q)=0 v(xdut.xsense.x12.qb)={vdd}
.ic v(xdut.xsense.x13.q)=0 v(xdut.xsense.x13.qb)={vdd}
.ic v(xdut.xsense.x14.q)=0 v(xdut.xsense.x14.qb)={vdd}
.ic v(xdut.xsense.x15.q)=0 v(xdut.xsense.x15.qb)={vdd}

.control
set num_threads=1
set filetype=binary
save v(clk) v(xdut.iso) v(xdut.sae) v(g) v(xdut.wl14) v(xdut.wl15)
+ v(xdut.bl7) v(xdut.blb7) v(xdut.xsense.x7.bl_in) v(xdut.xsense.x7.blb_in)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(xdut.xcore.x14_7_q) v(xdut.xcore.x14_7_qb) v(xdut.xcore.x15_7_q) v(xdut.xcore.x15_7_qb)
option klu
* Cap the step so that the 919 MHz ring of the return keeps 20 points a period
* (a 200 ps cap took as long at fs and moved the differential at sae by 8%)
tran 50p $&run_stop 0 50p
write model_read.raw
.endc

.end

seisense aggressor phase sweep, far words read back to back while the aggressor's phase walks in 0.1 ns steps

.include spice/row_decoder.spice
.include spice/seisense_macro.spice

* The aggressor runs free at the 20.5 ns period of the macro bench. Each pair of reads, word 14 and then
* word 15 5.0 ns later, takes 10.1 ns, so pair k meets the aggressor 10.1*k ns later against its clock
* edges, modulo 20.5 ns. 101 and 205 share no factor, so 205 pairs give each word every phase of the
* period in 0.1 ns steps. A run reads pairs first to first+pairs-1 of that walk, so that the period can be
* split into runs at once; its aggressor starts where the walk has it at pair first.
* code: the delay code that calibration settles on at this corner
.param first=0
.param pairs=26
.param code=4
.param pair_period=10.1n
.param aggressor_period=20.5n
* First rising clock edge, two aggressor periods in, so that the return has rung through one whole
* aggressor cycle before the first read whatever the aggressor's delay
.param first_edge=41n
.param walked={first*pair_period/aggressor_period}
* The aggressor's delay, within (0, 20.5 ns], is -first*pair_period modulo the period
.param aggressor_delay={aggressor_period*(1 - walked + floor(walked))}
* End of the run, 0.5 ns after the source of the last read's clock would rise again, which leaves room for
* the clock buffers' delay before that read's dout sample, for the control section
.csparam stop_time={first_edge+pairs*pair_period+0.5n}

* supplies
vmacro vdd 0 {vdd}
vbench vio 0 {vdd}

* Model the package and board return ideally, since it lies outside the IP
lreturn g return 3n
rreturn return 0 1.73
cdecouple g 0 10p
iaggressor 0 g pulse(0 20m {aggressor_delay} 1n 1n 9.25n {aggressor_period})
* A copy of the aggressor's waveform, 1 V for 20 mA, from which the post-processing takes each read's phase
vaggressor aggressor 0 pulse(0 1 {aggressor_delay} 1n 1n 9.25n {aggressor_period})

* Clock: word 14 read at first_edge + k*pair_period and word 15 5.0 ns later, each with a 3 ns high half
* and the precharge in the low half, as in the macro bench's walk. The two sources add, and each gives
* pairs pulses, so that no read starts that the run does not finish.
vclock14 clock_source clock_sum pulse(0 {vdd} {first_edge - 50p} 100p 100p 2.9n {pair_period} {pairs})
vclock15 clock_sum 0 pulse(0 {vdd} {first_edge + 4.95n} 100p 100p 2.9n {pair_period} {pairs})
xclock1 clock_source 0 0 vio vio clock_mid sky130_fd_sc_hd__buf_2
xclock2 clock_mid 0 0 vio vio clk sky130_fd_sc_hd__buf_8

* Address word 14, then word 15: addr0 changes on the falling edge that ends each read
vaddr0 addr0_source 0 pulse(0 {vdd} {first_edge + 2.95n} 100p 100p 4.9n {pair_period} {pairs})
vhigh high_source 0 {vdd}
vlow low_source 0 0
vcode0 code0_source 0 {vdd*(code - 2*floor(code/2))}
vcode1 code1_source 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode2 code2_source 0 {vdd*floor(code/4)}

* input buffers
xdrive_ce high_source 0 0 vio vio ce sky130_fd_sc_hd__buf_2
xdrive_we low_source 0 0 vio vio we sky130_fd_sc_hd__buf_2
xdrive_addr0 addr0_source 0 0 vio vio addr0 sky130_fd_sc_hd__buf_2
xdrive_addr1 high_source 0 0 vio vio addr1 sky130_fd_sc_hd__buf_2
xdrive_addr2 high_source 0 0 vio vio addr2 sky130_fd_sc_hd__buf_2
xdrive_addr3 high_source 0 0 vio vio addr3 sky130_fd_sc_hd__buf_2
xdrive_din low_source 0 0 vio vio din sky130_fd_sc_hd__buf_2
xdrive_sae_code0 code0_source 0 0 vio vio sae_code0 sky130_fd_sc_hd__buf_2
xdrive_sae_code1 code1_source 0 0 vio vio sae_code1 sky130_fd_sc_hd__buf_2
xdrive_sae_code2 code2_source 0 0 vio vio sae_code2 sky130_fd_sc_hd__buf_2

* macro on the shared return
xdut clk ce we addr0 addr1 addr2 addr3
+ din din din din din din din din din din din din din din din din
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

* Store all ones in word 14 and all zeros in word 15 in the extracted cells, and start every dout low
.ic v(xdut.xcore.x14_0_q)={vdd} v(xdut.xcore.x14_0_qb)=0 v(xdut.xcore.x15_0_q)=0 v(xdut.xcore.x15_0_qb)={vdd}
.ic v(xdut.xcore.x14_1_q)={vdd} v(xdut.xcore.x14_1_qb)=0 v(xdut.xcore.x15_1_q)=0 v(xdut.xcore.x15_1_qb)={vdd}
.ic v(xdut.xcore.x14_2_q)={vdd} v(xdut.xcore.x14_2_qb)=0 v(xdut.xcore.x15_2_q)=0 v(xdut.xcore.x15_2_qb)={vdd}
.ic v(xdut.xcore.x14_3_q)={vdd} v(xdut.xcore.x14_3_qb)=0 v(xdut.xcore.x15_3_q)=0 v(xdut.xcore.x15_3_qb)={vdd}
.ic v(xdut.xcore.x14_4_q)={vdd} v(xdut.xcore.x14_4_qb)=0 v(xdut.xcore.x15_4_q)=0 v(xdut.xcore.x15_4_qb)={vdd}
.ic v(xdut.xcore.x14_5_q)={vdd} v(xdut.xcore.x14_5_qb)=0 v(xdut.xcore.x15_5_q)=0 v(xdut.xcore.x15_5_qb)={vdd}
.ic v(xdut.xcore.x14_6_q)={vdd} v(xdut.xcore.x14_6_qb)=0 v(xdut.xcore.x15_6_q)=0 v(xdut.xcore.x15_6_qb)={vdd}
.ic v(xdut.xcore.x14_7_q)={vdd} v(xdut.xcore.x14_7_qb)=0 v(xdut.xcore.x15_7_q)=0 v(xdut.xcore.x15_7_qb)={vdd}
.ic v(xdut.xcore.x14_8_q)={vdd} v(xdut.xcore.x14_8_qb)=0 v(xdut.xcore.x15_8_q)=0 v(xdut.xcore.x15_8_qb)={vdd}
.ic v(xdut.xcore.x14_9_q)={vdd} v(xdut.xcore.x14_9_qb)=0 v(xdut.xcore.x15_9_q)=0 v(xdut.xcore.x15_9_qb)={vdd}
.ic v(xdut.xcore.x14_10_q)={vdd} v(xdut.xcore.x14_10_qb)=0 v(xdut.xcore.x15_10_q)=0 v(xdut.xcore.x15_10_qb)={vdd}
.ic v(xdut.xcore.x14_11_q)={vdd} v(xdut.xcore.x14_11_qb)=0 v(xdut.xcore.x15_11_q)=0 v(xdut.xcore.x15_11_qb)={vdd}
.ic v(xdut.xcore.x14_12_q)={vdd} v(xdut.xcore.x14_12_qb)=0 v(xdut.xcore.x15_12_q)=0 v(xdut.xcore.x15_12_qb)={vdd}
.ic v(xdut.xcore.x14_13_q)={vdd} v(xdut.xcore.x14_13_qb)=0 v(xdut.xcore.x15_13_q)=0 v(xdut.xcore.x15_13_qb)={vdd}
.ic v(xdut.xcore.x14_14_q)={vdd} v(xdut.xcore.x14_14_qb)=0 v(xdut.xcore.x15_14_q)=0 v(xdut.xcore.x15_14_qb)={vdd}
.ic v(xdut.xcore.x14_15_q)={vdd} v(xdut.xcore.x14_15_qb)=0 v(xdut.xcore.x15_15_q)=0 v(xdut.xcore.x15_15_qb)={vdd}
.ic v(xdut.xsense0.q)=0 v(xdut.xsense0.qb)={vdd}
.ic v(xdut.xsense1.q)=0 v(xdut.xsense1.qb)={vdd}
.ic v(xdut.xsense2.q)=0 v(xdut.xsense2.qb)={vdd}
.ic v(xdut.xsense3.q)=0 v(xdut.xsense3.qb)={vdd}
.ic v(xdut.xsense4.q)=0 v(xdut.xsense4.qb)={vdd}
.ic v(xdut.xsense5.q)=0 v(xdut.xsense5.qb)={vdd}
.ic v(xdut.xsense6.q)=0 v(xdut.xsense6.qb)={vdd}
.ic v(xdut.xsense7.q)=0 v(xdut.xsense7.qb)={vdd}
.ic v(xdut.xsense8.q)=0 v(xdut.xsense8.qb)={vdd}
.ic v(xdut.xsense9.q)=0 v(xdut.xsense9.qb)={vdd}
.ic v(xdut.xsense10.q)=0 v(xdut.xsense10.qb)={vdd}
.ic v(xdut.xsense11.q)=0 v(xdut.xsense11.qb)={vdd}
.ic v(xdut.xsense12.q)=0 v(xdut.xsense12.qb)={vdd}
.ic v(xdut.xsense13.q)=0 v(xdut.xsense13.qb)={vdd}
.ic v(xdut.xsense14.q)=0 v(xdut.xsense14.qb)={vdd}
.ic v(xdut.xsense15.q)=0 v(xdut.xsense15.qb)={vdd}

.control
set filetype=binary
save v(clk) v(aggressor) v(xdut.sae) v(g) v(xdut.wl14) v(xdut.wl15)
+ v(xdut.bl0) v(xdut.blb0) v(xdut.bl1) v(xdut.blb1) v(xdut.bl2) v(xdut.blb2) v(xdut.bl3) v(xdut.blb3) v(xdut.bl4) v(xdut.blb4) v(xdut.bl5) v(xdut.blb5) v(xdut.bl6) v(xdut.blb6) v(xdut.bl7) v(xdut.blb7)
+ v(xdut.bl8) v(xdut.blb8) v(xdut.bl9) v(xdut.blb9) v(xdut.bl10) v(xdut.blb10) v(xdut.bl11) v(xdut.blb11) v(xdut.bl12) v(xdut.blb12) v(xdut.bl13) v(xdut.blb13) v(xdut.bl14) v(xdut.blb14) v(xdut.bl15) v(xdut.blb15)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(xdut.xcore.x14_0_q) v(xdut.xcore.x15_0_q)
option klu
* Cap the step so that the 919 MHz ring of the return keeps 20 points a period
tran 50p $&stop_time 0 50p
write phase.raw
.endc

.end

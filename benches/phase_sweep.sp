seisense aggressor phase sweep, far words read back to back while the aggressor's phase walks in 0.1 ns steps

.include spice/row_decoder.spice
.include spice/sense_row.spice
.include spice/seisense_macro.spice

* The aggressor runs free at the 20.5 ns period of the macro bench. Each pair of reads, word 14 and then
* word 15 5.0 ns later, takes 10.1 ns, so pair k meets the aggressor 10.1*k ns later against its clock
* edges, modulo 20.5 ns. 101 and 205 share no factor, so 205 pairs give each word every phase of the
* period in 0.1 ns steps. A run reads pairs first to first+pairs-1 of that walk, so that the period can be
* split into runs at once; its aggressor starts where the walk has it at pair first.
* Every run first reads both words back at code 7, one pair period ahead of the walk, because a preset that
* does not match the core's twist would store the complement in odd columns above the strip.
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
.param readback_edge={first_edge - pair_period}
* The code leaves 7 on the falling edge that ends the read-back of word 15
.param code_change={readback_edge + 7.95n}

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
* and the precharge in the low half, as in the macro bench's walk, after the read-back pair. The two
* sources add, and each gives pairs + 1 pulses, so that no read starts that the run does not finish.
vclock14 clock_source clock_sum pulse(0 {vdd} {readback_edge - 50p} 100p 100p 2.9n {pair_period} {pairs + 1})
vclock15 clock_sum 0 pulse(0 {vdd} {readback_edge + 4.95n} 100p 100p 2.9n {pair_period} {pairs + 1})
xclock1 clock_source 0 0 vio vio clock_mid sky130_fd_sc_hd__buf_2
xclock2 clock_mid 0 0 vio vio clk sky130_fd_sc_hd__buf_8

* Address word 14, then word 15: addr0 changes on the falling edge that ends each read
vaddr0 addr0_source 0 pulse(0 {vdd} {readback_edge + 2.95n} 100p 100p 4.9n {pair_period} {pairs + 1})
vhigh high_source 0 {vdd}
vlow low_source 0 0
vcode0 code0_source 0 pwl(0 {vdd} {code_change} {vdd} {code_change + 100p} {vdd*(code - 2*floor(code/2))})
vcode1 code1_source 0 pwl(0 {vdd} {code_change} {vdd} {code_change + 100p} {vdd*(floor(code/2) - 2*floor(code/4))})
vcode2 code2_source 0 pwl(0 {vdd} {code_change} {vdd} {code_change + 100p} {vdd*floor(code/4)})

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
.include spice/far_words_preset.spice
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
save v(clk) v(aggressor) v(xdut.sae) v(g) v(xdut.wl14) v(xdut.wl15)
+ v(xdut.xsense.x0.bl_in) v(xdut.xsense.x0.blb_in) v(xdut.xsense.x1.bl_in) v(xdut.xsense.x1.blb_in) v(xdut.xsense.x2.bl_in) v(xdut.xsense.x2.blb_in) v(xdut.xsense.x3.bl_in) v(xdut.xsense.x3.blb_in) v(xdut.xsense.x4.bl_in) v(xdut.xsense.x4.blb_in) v(xdut.xsense.x5.bl_in) v(xdut.xsense.x5.blb_in) v(xdut.xsense.x6.bl_in) v(xdut.xsense.x6.blb_in) v(xdut.xsense.x7.bl_in) v(xdut.xsense.x7.blb_in)
+ v(xdut.xsense.x8.bl_in) v(xdut.xsense.x8.blb_in) v(xdut.xsense.x9.bl_in) v(xdut.xsense.x9.blb_in) v(xdut.xsense.x10.bl_in) v(xdut.xsense.x10.blb_in) v(xdut.xsense.x11.bl_in) v(xdut.xsense.x11.blb_in) v(xdut.xsense.x12.bl_in) v(xdut.xsense.x12.blb_in) v(xdut.xsense.x13.bl_in) v(xdut.xsense.x13.blb_in) v(xdut.xsense.x14.bl_in) v(xdut.xsense.x14.blb_in) v(xdut.xsense.x15.bl_in) v(xdut.xsense.x15.blb_in)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
option klu
* Cap the step so that the 919 MHz ring of the return keeps 20 points a period
tran 50p $&stop_time 0 50p
write phase.raw
.endc

.end

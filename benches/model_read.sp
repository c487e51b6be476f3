seisense model bench, far words read at every code on the extracted core

* The model bench puts the corner's models and cells ahead of this body. It also sets the aggressor's shape
* and the start of its first rising edge, and repeats them in the model. It reads the codes in four runs, two
* codes a run: code bits bit1 and bit2 are fixed in a run and bit0 steps from 0 to 1. Each run starts with a
* read of word 15 at its first code that is not scored, because the first access after the operating point
* fired sae 40 to 50 ps late at fs, and each run starts the aggressor so that every scored read meets it at
* the phase it would meet in one run of all eight codes.
.param aggressor_amps=20m aggressor_edge=1n aggressor_width=9.25n aggressor_period=20.5n start=1.25n bit1=0 bit2=0
* A read needs a 3 ns high half and a 2 ns low half at every corner (the macro bench's read cycle). The first
* rising edge comes after one low half, since the operating point starts with the bit lines precharged.
.param high=3n low=2n period={high+low} first={low - 50p}

* supplies
vmacro vdd 0 {vdd}
vbench vio 0 {vdd}

* Model the package and board return ideally, since it lies outside the IP
lreturn g return 3n
rreturn return 0 1.73
cdecouple g 0 10p
iaggressor 0 g pulse(0 {aggressor_amps} {start} {aggressor_edge} {aggressor_edge} {aggressor_width} {aggressor_period})

* Clock the reads fast, because the access times itself
* After the first read, cycle k reads word 14 + k%2 at code 4*bit2 + 2*bit1 + k/2, and every input changes on
* a falling edge.
vclock clock_source 0 pulse(0 {vdd} {first} 100p 100p {high - 100p} {period})
xclock1 clock_source 0 0 vio vio clock_mid sky130_fd_sc_hd__buf_2
xclock2 clock_mid 0 0 vio vio clk sky130_fd_sc_hd__buf_8

* address and code sequence
vaddr0 addr0_source 0 pulse({vdd} 0 {first + high} 100p 100p {period - 100p} {2*period})
vcode0 code0_source 0 pulse(0 {vdd} {first + 2*period + high} 100p 100p {2*period - 100p} {4*period})
* Code bit 1 starts high in every run and takes its value 1 ns before the first edge: at fs the operating
* point with every code bit low took about 80 s, three times as long as with bit 1 high.
vcode1 code1_source 0 pwl(0 {vdd} {first - 1n} {vdd} {first - 0.9n} {bit1*vdd})
vcode2 code2_source 0 {bit2*vdd}
vhigh high_source 0 {vdd}
vlow low_source 0 0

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

* Store all ones in word 14 and all zeros in word 15, and start every dout low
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
set num_threads=1
set filetype=binary
save v(clk) v(xdut.iso) v(xdut.sae) v(g) v(xdut.wl14) v(xdut.wl15)
+ v(xdut.bl0) v(xdut.blb0) v(xdut.bl1) v(xdut.blb1) v(xdut.bl2) v(xdut.blb2) v(xdut.bl3) v(xdut.blb3) v(xdut.bl4) v(xdut.blb4) v(xdut.bl5) v(xdut.blb5) v(xdut.bl6) v(xdut.blb6) v(xdut.bl7) v(xdut.blb7)
+ v(xdut.bl8) v(xdut.blb8) v(xdut.bl9) v(xdut.blb9) v(xdut.bl10) v(xdut.blb10) v(xdut.bl11) v(xdut.blb11) v(xdut.bl12) v(xdut.blb12) v(xdut.bl13) v(xdut.blb13) v(xdut.bl14) v(xdut.blb14) v(xdut.bl15) v(xdut.blb15)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(xdut.xcore.x14_7_qb) v(xdut.xcore.x15_7_q)
option klu
* Run past the sixth clock edge, which takes the last read's data, and cap the step so that the 919 MHz ring of the return keeps 20 points a period
* (a 200 ps cap took as long at fs and moved the differential at sae by 8%)
tran 50p 27.5n 0 50p
write model_read.raw
.endc

.end

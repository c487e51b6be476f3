seisense supply current of back-to-back reads, split by block

.include spice/row_decoder.spice
.include spice/sense_row.spice

* Start the aggressor so that the first 50 MHz read's clock edge falls 9.97 ns into its period, as in the
* macro bench's run at tt
.param aggressor_start=19.24n

* supplies
vmacro vdd 0 {vdd}
vbench vio 0 {vdd}

* Sense each block's share of vdd in its own 0 V source
vcore vdd vdd_core 0
vsense vdd vdd_sense 0
vdecoder vdd vdd_decoder 0
vcontrol vdd vdd_control 0
vdelay vdd vdd_delay 0

* Model the package and board return ideally, since it lies outside the IP
lreturn g return 3n
rreturn return 0 1.73
cdecouple g 0 10p
iaggressor 0 g pulse(0 20m {aggressor_start} 1n 1n 9.25n 20.5n)

* Write the 16 words through the pins at the macro bench's write cycle (4.5 ns high, 2 ns low), even words all
* ones and odd words all zeros, read word 13 in a 5 ns cycle, then read words 14, 15, 14 and 15 at 50 MHz.
* Every input changes 0.3 ns after a falling clock edge, and din follows the data of the word read as the
* controller sets it.
vclock clock_source 0 pwl(0 0 2n 0 2.1n {vdd} 6.5n {vdd} 6.6n 0 8.5n 0 8.6n {vdd} 13n {vdd} 13.1n 0 15n 0
+ 15.1n {vdd} 19.5n {vdd} 19.6n 0 21.5n 0 21.6n {vdd} 26n {vdd} 26.1n 0 28n 0 28.1n {vdd} 32.5n {vdd} 32.6n 0
+ 34.5n 0 34.6n {vdd} 39n {vdd} 39.1n 0 41n 0 41.1n {vdd} 45.5n {vdd} 45.6n 0 47.5n 0 47.6n {vdd} 52n {vdd}
+ 52.1n 0 54n 0 54.1n {vdd} 58.5n {vdd} 58.6n 0 60.5n 0 60.6n {vdd} 65n {vdd} 65.1n 0 67n 0 67.1n {vdd}
+ 71.5n {vdd} 71.6n 0 73.5n 0 73.6n {vdd} 78n {vdd} 78.1n 0 80n 0 80.1n {vdd} 84.5n {vdd} 84.6n 0 86.5n 0
+ 86.6n {vdd} 91n {vdd} 91.1n 0 93n 0 93.1n {vdd} 97.5n {vdd} 97.6n 0 99.5n 0 99.6n {vdd} 104n {vdd} 104.1n 0
+ 106n 0 106.1n {vdd} 109n {vdd} 109.1n 0 111n 0 111.1n {vdd} 121n {vdd} 121.1n 0 131n 0 131.1n {vdd}
+ 141n {vdd} 141.1n 0 151n 0 151.1n {vdd} 161n {vdd} 161.1n 0 171n 0 171.1n {vdd} 181n {vdd} 181.1n 0 191n 0
+ 191.1n {vdd})
vwe we_source 0 pwl(0 {vdd} 104.3n {vdd} 104.4n 0)
vaddr0 addr0_source 0 pwl(0 0 6.8n 0 6.9n {vdd} 13.3n {vdd} 13.4n 0 19.8n 0 19.9n {vdd} 26.3n {vdd} 26.4n 0
+ 32.8n 0 32.9n {vdd} 39.3n {vdd} 39.4n 0 45.8n 0 45.9n {vdd} 52.3n {vdd} 52.4n 0 58.8n 0 58.9n {vdd}
+ 65.3n {vdd} 65.4n 0 71.8n 0 71.9n {vdd} 78.3n {vdd} 78.4n 0 84.8n 0 84.9n {vdd} 91.3n {vdd} 91.4n 0 97.8n 0
+ 97.9n {vdd} 109.3n {vdd} 109.4n 0 121.3n 0 121.4n {vdd} 141.3n {vdd} 141.4n 0 161.3n 0 161.4n {vdd})
vaddr1 addr1_source 0 pwl(0 0 13.3n 0 13.4n {vdd} 26.3n {vdd} 26.4n 0 39.3n 0 39.4n {vdd} 52.3n {vdd} 52.4n 0
+ 65.3n 0 65.4n {vdd} 78.3n {vdd} 78.4n 0 91.3n 0 91.4n {vdd} 104.3n {vdd} 104.4n 0 109.3n 0 109.4n {vdd})
vaddr2 addr2_source 0 pwl(0 0 26.3n 0 26.4n {vdd} 52.3n {vdd} 52.4n 0 78.3n 0 78.4n {vdd})
vaddr3 addr3_source 0 pwl(0 0 52.3n 0 52.4n {vdd})
vdin din_source 0 pwl(0 {vdd} 6.8n {vdd} 6.9n 0 13.3n 0 13.4n {vdd} 19.8n {vdd} 19.9n 0 26.3n 0 26.4n {vdd}
+ 32.8n {vdd} 32.9n 0 39.3n 0 39.4n {vdd} 45.8n {vdd} 45.9n 0 52.3n 0 52.4n {vdd} 58.8n {vdd} 58.9n 0 65.3n 0
+ 65.4n {vdd} 71.8n {vdd} 71.9n 0 78.3n 0 78.4n {vdd} 84.8n {vdd} 84.9n 0 91.3n 0 91.4n {vdd} 97.8n {vdd}
+ 97.9n 0 109.3n 0 109.4n {vdd} 121.3n {vdd} 121.4n 0 141.3n 0 141.4n {vdd} 161.3n {vdd} 161.4n 0)
vhigh high_source 0 {vdd}
vlow low_source 0 0

* clock and input buffers
xclock1 clock_source 0 0 vio vio clock_mid sky130_fd_sc_hd__buf_2
xclock2 clock_mid 0 0 vio vio clk sky130_fd_sc_hd__buf_8
xdrive_ce high_source 0 0 vio vio ce sky130_fd_sc_hd__buf_2
xdrive_we we_source 0 0 vio vio we sky130_fd_sc_hd__buf_2
xdrive_addr0 addr0_source 0 0 vio vio addr0 sky130_fd_sc_hd__buf_2
xdrive_addr1 addr1_source 0 0 vio vio addr1 sky130_fd_sc_hd__buf_2
xdrive_addr2 addr2_source 0 0 vio vio addr2 sky130_fd_sc_hd__buf_2
xdrive_addr3 addr3_source 0 0 vio vio addr3 sky130_fd_sc_hd__buf_2
xdrive_din0 din_source 0 0 vio vio din0 sky130_fd_sc_hd__buf_2
xdrive_din1 din_source 0 0 vio vio din1 sky130_fd_sc_hd__buf_2
xdrive_din2 din_source 0 0 vio vio din2 sky130_fd_sc_hd__buf_2
xdrive_din3 din_source 0 0 vio vio din3 sky130_fd_sc_hd__buf_2
xdrive_din4 din_source 0 0 vio vio din4 sky130_fd_sc_hd__buf_2
xdrive_din5 din_source 0 0 vio vio din5 sky130_fd_sc_hd__buf_2
xdrive_din6 din_source 0 0 vio vio din6 sky130_fd_sc_hd__buf_2
xdrive_din7 din_source 0 0 vio vio din7 sky130_fd_sc_hd__buf_2
xdrive_din8 din_source 0 0 vio vio din8 sky130_fd_sc_hd__buf_2
xdrive_din9 din_source 0 0 vio vio din9 sky130_fd_sc_hd__buf_2
xdrive_din10 din_source 0 0 vio vio din10 sky130_fd_sc_hd__buf_2
xdrive_din11 din_source 0 0 vio vio din11 sky130_fd_sc_hd__buf_2
xdrive_din12 din_source 0 0 vio vio din12 sky130_fd_sc_hd__buf_2
xdrive_din13 din_source 0 0 vio vio din13 sky130_fd_sc_hd__buf_2
xdrive_din14 din_source 0 0 vio vio din14 sky130_fd_sc_hd__buf_2
xdrive_din15 din_source 0 0 vio vio din15 sky130_fd_sc_hd__buf_2

* Set the calibrated code of tt (5)
xdrive_sae_code0 high_source 0 0 vio vio sae_code0 sky130_fd_sc_hd__buf_2
xdrive_sae_code1 low_source 0 0 vio vio sae_code1 sky130_fd_sc_hd__buf_2
xdrive_sae_code2 high_source 0 0 vio vio sae_code2 sky130_fd_sc_hd__buf_2

* macro blocks on the shared return, wired as in seisense_macro
xcontrol clk ce we sae_in acc wen rd pre_b iso dummy_b sae vdd_control g access_control
xdelay rd sae_code0 sae_code1 sae_code2 g vdd_delay sae_in vdd_delay g sae_delay
xdecoder addr0 addr1 addr2 addr3 acc
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd_decoder g row_decoder
xcore
+ bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b wen
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 vdd_core g seisense_core
xsense bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9
+ bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 iso dummy_b sae pre_b dout0 dout1 dout2
+ dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd_sense g
+ sense_row

* Estimate the sae and dummy_b wires across the 16 sense amplifiers (40 um of metal 1 each)
cwire_sae sae g 5f
cwire_dummy dummy_b g 5f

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
save v(clk) i(vmacro) i(vcore) i(vsense) i(vdecoder) i(vcontrol) i(vdelay)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
option klu
* Cap the step so that the 919 MHz ring of the return keeps 20 points a period
tran 50p 192n 0 50p
write supply_split.raw
.endc

.end

* seisense macro

.subckt seisense_macro clk ce we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ sae_code0 sae_code1 sae_code2
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd vss

* timing
xcontrol clk ce we sae_in acc wen rd pre_b iso dummy_b sae vdd vss access_control
xdelay rd sae_code0 sae_code1 sae_code2 vss vdd sae_in vdd vss sae_delay
xdecoder addr0 addr1 addr2 addr3 acc
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss row_decoder

* core: bitcell array and column row
xcore
+ bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b wen
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 vdd vss seisense_core

* sense amplifiers
xsense bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9
+ bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 iso dummy_b sae pre_b dout0 dout1 dout2
+ dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd vss
+ sense_row

* Estimate the sae and dummy_b wires across the 16 sense amplifiers, which lie outside the drawn core (40 um of
* metal 1 each)
cwire_sae sae vss 5f
cwire_dummy dummy_b vss 5f

.ends seisense_macro

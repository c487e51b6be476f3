* sense amplifier row

.subckt sense_row bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8
+ bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 iso dummy_b sae pre_b dout0
+ dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd vss

x0 bl0 blb0 iso dummy_b sae pre_b dout0 vdd vss sense_amp
x1 bl1 blb1 iso dummy_b sae pre_b dout1 vdd vss sense_amp
x2 bl2 blb2 iso dummy_b sae pre_b dout2 vdd vss sense_amp
x3 bl3 blb3 iso dummy_b sae pre_b dout3 vdd vss sense_amp
x4 bl4 blb4 iso dummy_b sae pre_b dout4 vdd vss sense_amp
x5 bl5 blb5 iso dummy_b sae pre_b dout5 vdd vss sense_amp
x6 bl6 blb6 iso dummy_b sae pre_b dout6 vdd vss sense_amp
x7 bl7 blb7 iso dummy_b sae pre_b dout7 vdd vss sense_amp
x8 bl8 blb8 iso dummy_b sae pre_b dout8 vdd vss sense_amp
x9 bl9 blb9 iso dummy_b sae pre_b dout9 vdd vss sense_amp
x10 bl10 blb10 iso dummy_b sae pre_b dout10 vdd vss sense_amp
x11 bl11 blb11 iso dummy_b sae pre_b dout11 vdd vss sense_amp
x12 bl12 blb12 iso dummy_b sae pre_b dout12 vdd vss sense_amp
x13 bl13 blb13 iso dummy_b sae pre_b dout13 vdd vss sense_amp
x14 bl14 blb14 iso dummy_b sae pre_b dout14 vdd vss sense_amp
x15 bl15 blb15 iso dummy_b sae pre_b dout15 vdd vss sense_amp

.ends sense_row

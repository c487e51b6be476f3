Bit-line capacitances of the core at read bias

.include spice/sense_row.spice

* Read bias: precharge off, write off, wordlines low, iso low and dummy_b high so that the sense amplifiers
* load the lines, and every bit line held at vdd by its own source.
* The sources are ideal, since they only set the bias and carry the AC drive of the measurement.
vsupply vdd 0 {vdd}
vprecharge pre_b 0 {vdd}
vwrite wen 0 0
vsense sae 0 0
viso iso 0 0
vdummy dummy_b 0 {vdd}

vbl0 bl0 0 dc {vdd} ac 0
vblb0 blb0 0 dc {vdd} ac 0
vbl1 bl1 0 dc {vdd} ac 0
vblb1 blb1 0 dc {vdd} ac 0
vbl2 bl2 0 dc {vdd} ac 0
vblb2 blb2 0 dc {vdd} ac 0
vbl3 bl3 0 dc {vdd} ac 0
vblb3 blb3 0 dc {vdd} ac 0
vbl4 bl4 0 dc {vdd} ac 0
vblb4 blb4 0 dc {vdd} ac 0
vbl5 bl5 0 dc {vdd} ac 0
vblb5 blb5 0 dc {vdd} ac 0
vbl6 bl6 0 dc {vdd} ac 0
vblb6 blb6 0 dc {vdd} ac 0
vbl7 bl7 0 dc {vdd} ac 0
vblb7 blb7 0 dc {vdd} ac 0
vbl8 bl8 0 dc {vdd} ac 0
vblb8 blb8 0 dc {vdd} ac 0
vbl9 bl9 0 dc {vdd} ac 0
vblb9 blb9 0 dc {vdd} ac 0
vbl10 bl10 0 dc {vdd} ac 0
vblb10 blb10 0 dc {vdd} ac 0
vbl11 bl11 0 dc {vdd} ac 0
vblb11 blb11 0 dc {vdd} ac 0
vbl12 bl12 0 dc {vdd} ac 0
vblb12 blb12 0 dc {vdd} ac 0
vbl13 bl13 0 dc {vdd} ac 0
vblb13 blb13 0 dc {vdd} ac 0
vbl14 bl14 0 dc {vdd} ac 0
vblb14 blb14 0 dc {vdd} ac 0
vbl15 bl15 0 dc {vdd} ac 0
vblb15 blb15 0 dc {vdd} ac 0

vwl0 wl0 0 0
vwl1 wl1 0 0
vwl2 wl2 0 0
vwl3 wl3 0 0
vwl4 wl4 0 0
vwl5 wl5 0 0
vwl6 wl6 0 0
vwl7 wl7 0 0
vwl8 wl8 0 0
vwl9 wl9 0 0
vwl10 wl10 0 0
vwl11 wl11 0 0
vwl12 wl12 0 0
vwl13 wl13 0 0
vwl14 wl14 0 0
vwl15 wl15 0 0

vdin0 din0 0 {vdd*(0%2)}
vdin1 din1 0 {vdd*(1%2)}
vdin2 din2 0 {vdd*(2%2)}
vdin3 din3 0 {vdd*(3%2)}
vdin4 din4 0 {vdd*(4%2)}
vdin5 din5 0 {vdd*(5%2)}
vdin6 din6 0 {vdd*(6%2)}
vdin7 din7 0 {vdd*(7%2)}
vdin8 din8 0 {vdd*(8%2)}
vdin9 din9 0 {vdd*(9%2)}
vdin10 din10 0 {vdd*(10%2)}
vdin11 din11 0 {vdd*(11%2)}
vdin12 din12 0 {vdd*(12%2)}
vdin13 din13 0 {vdd*(13%2)}
vdin14 din14 0 {vdd*(14%2)}
vdin15 din15 0 {vdd*(15%2)}

* Core with its 16 sense amplifiers, which load the bit lines
.include spice/bitcell_array.spice
xarray bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 bitcell_array
xcolumn0 bl0 blb0 pre_b wen din0 vdd 0 column_io
xcolumn1 bl1 blb1 pre_b wen din1 vdd 0 column_io
xcolumn2 bl2 blb2 pre_b wen din2 vdd 0 column_io
xcolumn3 bl3 blb3 pre_b wen din3 vdd 0 column_io
xcolumn4 bl4 blb4 pre_b wen din4 vdd 0 column_io
xcolumn5 bl5 blb5 pre_b wen din5 vdd 0 column_io
xcolumn6 bl6 blb6 pre_b wen din6 vdd 0 column_io
xcolumn7 bl7 blb7 pre_b wen din7 vdd 0 column_io
xcolumn8 bl8 blb8 pre_b wen din8 vdd 0 column_io
xcolumn9 bl9 blb9 pre_b wen din9 vdd 0 column_io
xcolumn10 bl10 blb10 pre_b wen din10 vdd 0 column_io
xcolumn11 bl11 blb11 pre_b wen din11 vdd 0 column_io
xcolumn12 bl12 blb12 pre_b wen din12 vdd 0 column_io
xcolumn13 bl13 blb13 pre_b wen din13 vdd 0 column_io
xcolumn14 bl14 blb14 pre_b wen din14 vdd 0 column_io
xcolumn15 bl15 blb15 pre_b wen din15 vdd 0 column_io
xsense bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9
+ bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 iso dummy_b sae pre_b dout0 dout1 dout2
+ dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd 0
+ sense_row

.control
set num_threads=1
* Take every capacitance at 100 MHz, far below any RC corner of the lines
let omega = 2*pi*100e6
echo "bitline_cap: C_BL with every bit line driven by one AC source"
alter @vbl0[acmag] = 1
alter @vblb0[acmag] = 1
alter @vbl1[acmag] = 1
alter @vblb1[acmag] = 1
alter @vbl2[acmag] = 1
alter @vblb2[acmag] = 1
alter @vbl3[acmag] = 1
alter @vblb3[acmag] = 1
alter @vbl4[acmag] = 1
alter @vblb4[acmag] = 1
alter @vbl5[acmag] = 1
alter @vblb5[acmag] = 1
alter @vbl6[acmag] = 1
alter @vblb6[acmag] = 1
alter @vbl7[acmag] = 1
alter @vblb7[acmag] = 1
alter @vbl8[acmag] = 1
alter @vblb8[acmag] = 1
alter @vbl9[acmag] = 1
alter @vblb9[acmag] = 1
alter @vbl10[acmag] = 1
alter @vblb10[acmag] = 1
alter @vbl11[acmag] = 1
alter @vblb11[acmag] = 1
alter @vbl12[acmag] = 1
alter @vblb12[acmag] = 1
alter @vbl13[acmag] = 1
alter @vblb13[acmag] = 1
alter @vbl14[acmag] = 1
alter @vblb14[acmag] = 1
alter @vbl15[acmag] = 1
alter @vblb15[acmag] = 1
ac lin 1 100meg 100meg
let c_bl = -imag(i(vbl7))/omega
let c_blb = -imag(i(vblb7))/omega
alter @vbl0[acmag] = 0
alter @vblb0[acmag] = 0
alter @vbl1[acmag] = 0
alter @vblb1[acmag] = 0
alter @vbl2[acmag] = 0
alter @vblb2[acmag] = 0
alter @vbl3[acmag] = 0
alter @vblb3[acmag] = 0
alter @vbl4[acmag] = 0
alter @vblb4[acmag] = 0
alter @vbl5[acmag] = 0
alter @vblb5[acmag] = 0
alter @vbl6[acmag] = 0
alter @vblb6[acmag] = 0
alter @vbl7[acmag] = 0
alter @vblb7[acmag] = 0
alter @vbl8[acmag] = 0
alter @vblb8[acmag] = 0
alter @vbl9[acmag] = 0
alter @vblb9[acmag] = 0
alter @vbl10[acmag] = 0
alter @vblb10[acmag] = 0
alter @vbl11[acmag] = 0
alter @vblb11[acmag] = 0
alter @vbl12[acmag] = 0
alter @vblb12[acmag] = 0
alter @vbl13[acmag] = 0
alter @vblb13[acmag] = 0
alter @vbl14[acmag] = 0
alter @vblb14[acmag] = 0
alter @vbl15[acmag] = 0
alter @vblb15[acmag] = 0

echo "bitline_cap: C_IB with bl7 alone driven"
alter @vbl7[acmag] = 1
ac lin 1 100meg 100meg
let c_ib = imag(i(vblb7))/omega
alter @vbl7[acmag] = 0

echo "bitline_cap: C_XB with blb7 alone driven"
alter @vblb7[acmag] = 1
ac lin 1 100meg 100meg
let c_xb = imag(i(vbl8))/omega
alter @vblb7[acmag] = 0

* Figures of column 7, away from the edges of the array, from the three AC plots in run order
let c_bl_ff = ac1.c_bl*1e15
let c_blb_ff = ac1.c_blb*1e15
let c_ib_ff = ac2.c_ib*1e15
let c_xb_ff = ac3.c_xb*1e15
if c_bl_ff <= 0 | c_ib_ff < 0 | c_xb_ff < 0
  echo "error: a capacitance came out negative ($&c_bl_ff $&c_ib_ff $&c_xb_ff fF)"
  quit 1
end
let eta_xt_worst = 2*(c_ib_ff + c_xb_ff)/c_bl_ff
let eta_xt_best = 2*c_ib_ff/c_bl_ff
print c_bl_ff c_blb_ff c_ib_ff c_xb_ff
print eta_xt_worst eta_xt_best
.endc

.end

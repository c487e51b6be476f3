Bit-line capacitances of the 64-row core at read bias

.include spice/sense_row.spice

* Read bias: precharge off, write off, wordlines low, iso low so that the sense amplifiers load the lines,
* and every bit line held at vdd by its own source.
* The sources are ideal, since they only set the bias and carry the AC drive of the measurement.
* Run it again with iso_level at vdd for the lines that the sense amplifiers have left, as the model bench does.
.param iso_level=0
vsupply vdd 0 {vdd}
vprecharge pre_b 0 {vdd}
vwrite wen 0 0
vsense sae 0 0
viso iso 0 {iso_level}
vdummy dummy_b 0 {vdd-iso_level}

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

* Every wordline is held low by one source, since all of them are AC ground
vwordline wl 0 0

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

* Core with its 16 sense amplifiers, which load the bit lines; this core's wordlines are its last ports
xcore bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ pre_b wen din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 vdd 0
+ wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl
+ wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl
+ wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl
+ wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl
+ seisense_core64
xsense bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9
+ bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 iso dummy_b sae pre_b dout0 dout1 dout2
+ dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd 0
+ sense_row

.control
set num_threads=1
* Take every capacitance at 100 MHz, far below any RC corner of the lines
let omega = 2*pi*100e6

* Stop unless every cell of columns 6 to 8 holds a stored state, since a core that its supply does not reach, or
* an operating point that was not found, leaves the cells with q near qb and the figures wrong
op
let spread = 10
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  foreach column 6 7 8
    let apart = abs(v(xcore.x{$row}_{$column}_q) - v(xcore.x{$row}_{$column}_qb))
    if apart < spread
      let spread = apart
    end
  end
end
if spread < 0.5
  echo "error: a cell of columns 6 to 8 holds q and qb only $&spread V apart"
  quit 1
end
echo "bitline_cap: q and qb of every cell of columns 6 to 8 at least $&spread V apart"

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

* Drive together the lines of the other columns that fall in a read of all ones, then of 0xAAAA, in which
* column 7 also stores 1, and take what each line of column 7 picks up
echo "bitline_cap: coupling into column 7 from the lines that fall with all ones"
alter @vblb0[acmag] = 1
alter @vblb1[acmag] = 1
alter @vblb2[acmag] = 1
alter @vblb3[acmag] = 1
alter @vblb4[acmag] = 1
alter @vblb5[acmag] = 1
alter @vblb6[acmag] = 1
alter @vblb8[acmag] = 1
alter @vblb9[acmag] = 1
alter @vblb10[acmag] = 1
alter @vblb11[acmag] = 1
alter @vblb12[acmag] = 1
alter @vblb13[acmag] = 1
alter @vblb14[acmag] = 1
alter @vblb15[acmag] = 1
ac lin 1 100meg 100meg
let c_high = imag(i(vbl7))/omega
let c_low = imag(i(vblb7))/omega
alter @vblb0[acmag] = 0
alter @vblb1[acmag] = 0
alter @vblb2[acmag] = 0
alter @vblb3[acmag] = 0
alter @vblb4[acmag] = 0
alter @vblb5[acmag] = 0
alter @vblb6[acmag] = 0
alter @vblb8[acmag] = 0
alter @vblb9[acmag] = 0
alter @vblb10[acmag] = 0
alter @vblb11[acmag] = 0
alter @vblb12[acmag] = 0
alter @vblb13[acmag] = 0
alter @vblb14[acmag] = 0
alter @vblb15[acmag] = 0

echo "bitline_cap: coupling into column 7 from the lines that fall with 0xAAAA"
alter @vbl0[acmag] = 1
alter @vblb1[acmag] = 1
alter @vbl2[acmag] = 1
alter @vblb3[acmag] = 1
alter @vbl4[acmag] = 1
alter @vblb5[acmag] = 1
alter @vbl6[acmag] = 1
alter @vbl8[acmag] = 1
alter @vblb9[acmag] = 1
alter @vbl10[acmag] = 1
alter @vblb11[acmag] = 1
alter @vbl12[acmag] = 1
alter @vblb13[acmag] = 1
alter @vbl14[acmag] = 1
alter @vblb15[acmag] = 1
ac lin 1 100meg 100meg
let c_high = imag(i(vbl7))/omega
let c_low = imag(i(vblb7))/omega
alter @vbl0[acmag] = 0
alter @vblb1[acmag] = 0
alter @vbl2[acmag] = 0
alter @vblb3[acmag] = 0
alter @vbl4[acmag] = 0
alter @vblb5[acmag] = 0
alter @vbl6[acmag] = 0
alter @vbl8[acmag] = 0
alter @vblb9[acmag] = 0
alter @vbl10[acmag] = 0
alter @vblb11[acmag] = 0
alter @vbl12[acmag] = 0
alter @vblb13[acmag] = 0
alter @vbl14[acmag] = 0
alter @vblb15[acmag] = 0

* Figures of column 7, away from the edges of the array, from the five AC plots in run order
* The high line of a read couples to the falling lines through C_IB and the neighbours' share, so
* C_XT = C_IB + c_fall_high for each pattern.
let c_bl_ff = ac1.c_bl*1e15
let c_blb_ff = ac1.c_blb*1e15
let c_ib_ff = ac2.c_ib*1e15
let c_xb_ff = ac3.c_xb*1e15
let c_fall_high_worst_ff = ac4.c_high*1e15
let c_fall_low_worst_ff = ac4.c_low*1e15
let c_fall_high_best_ff = ac5.c_high*1e15
let c_fall_low_best_ff = ac5.c_low*1e15
* A coupling that the layout does not give reads a few zF either side of zero
if c_bl_ff <= 0 | c_ib_ff < 0 | c_xb_ff < 0 | c_fall_high_worst_ff < -0.01 | c_fall_high_best_ff < -0.01
  echo "error: a capacitance came out negative ($&c_bl_ff $&c_ib_ff $&c_xb_ff $&c_fall_high_worst_ff $&c_fall_high_best_ff fF)"
  quit 1
end
let eta_xt_worst = 2*(c_ib_ff + c_fall_high_worst_ff)/c_bl_ff
let eta_xt_best = 2*(c_ib_ff + c_fall_high_best_ff)/c_bl_ff
print c_bl_ff c_blb_ff c_ib_ff c_xb_ff
print c_fall_high_worst_ff c_fall_low_worst_ff c_fall_high_best_ff c_fall_low_best_ff
print eta_xt_worst eta_xt_best
shell sh $ROOT/scripts/processor_time.sh
.endc

.end

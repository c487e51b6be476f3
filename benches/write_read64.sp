four bitcells of a 64-row column written at once with fill, then each read

.param code2=1 code1=0 code0=1
.param bit_wire=42f

.include spice/row_decoder64.spice
.include spice/sense_row.spice

* supplies
vmacro vdd 0 {vdd}
vbench vio 0 {vdd}
vground vss 0 0

* Clock the host's fast cycles, 4.5 ns high for a write and 3 ns for a read, with 2 ns low phases
vclock clock_source 0 pwl(0 0 5n 0 5.1n {vdd} 9.5n {vdd} 9.6n 0 11.5n 0 11.6n {vdd} 14.5n {vdd}
+ 14.6n 0 16.5n 0 16.6n {vdd} 19.5n {vdd} 19.6n 0 21.5n 0 21.6n {vdd} 24.5n {vdd} 24.6n 0 26.5n 0
+ 26.6n {vdd} 29.5n {vdd} 29.6n 0 31.5n 0 31.6n {vdd} 36n {vdd} 36.1n 0 38n 0 38.1n {vdd} 41n {vdd}
+ 41.1n 0 43n 0 43.1n {vdd} 46n {vdd} 46.1n 0 48n 0 48.1n {vdd} 51n {vdd} 51.1n 0 53n 0 53.1n {vdd}
+ 56n {vdd} 56.1n 0)
xclock clock_source 0 0 vio vio clk sky130_fd_sc_hd__buf_2

* Launch on the falling edges: write 0 into words 15, 31, 47 and 63 with fill, read each, write 1 with fill,
* read each again
vaddr4 addr4_source 0 pwl(0 0 14.45n 0 14.55n {vdd} 19.45n {vdd} 19.55n 0 24.45n 0 24.55n {vdd}
+ 29.45n {vdd} 29.55n 0 40.95n 0 41.05n {vdd} 45.95n {vdd} 46.05n 0 50.95n 0 51.05n {vdd})
vaddr5 addr5_source 0 pwl(0 0 19.45n 0 19.55n {vdd} 29.45n {vdd} 29.55n 0 45.95n 0 46.05n {vdd})
vfill fill_source 0 pwl(0 {vdd} 9.45n {vdd} 9.55n 0 29.45n 0 29.55n {vdd} 35.95n {vdd} 36.05n 0)
vwrite we_source 0 pwl(0 {vdd} 9.45n {vdd} 9.55n 0 29.45n 0 29.55n {vdd} 35.95n {vdd} 36.05n 0)
vdata din_source 0 pwl(0 0 29.45n 0 29.55n {vdd})
vhigh high_source 0 {vdd}
vlow low_source 0 0
vcode0 code0_source 0 {code0*vdd}
vcode1 code1_source 0 {code1*vdd}
vcode2 code2_source 0 {code2*vdd}

* input buffers
xdrive_we we_source 0 0 vio vio we sky130_fd_sc_hd__buf_2
xdrive_din din_source 0 0 vio vio din sky130_fd_sc_hd__buf_2
xdrive_fill fill_source 0 0 vio vio fill sky130_fd_sc_hd__buf_2
xdrive_ce high_source 0 0 vio vio ce sky130_fd_sc_hd__buf_2
xdrive_a0 high_source 0 0 vio vio a0 sky130_fd_sc_hd__buf_2
xdrive_a1 high_source 0 0 vio vio a1 sky130_fd_sc_hd__buf_2
xdrive_a2 high_source 0 0 vio vio a2 sky130_fd_sc_hd__buf_2
xdrive_a3 high_source 0 0 vio vio a3 sky130_fd_sc_hd__buf_2
xdrive_a4 addr4_source 0 0 vio vio a4 sky130_fd_sc_hd__buf_2
xdrive_a5 addr5_source 0 0 vio vio a5 sky130_fd_sc_hd__buf_2
xdrive_c0 code0_source 0 0 vio vio c0 sky130_fd_sc_hd__buf_2
xdrive_c1 code1_source 0 0 vio vio c1 sky130_fd_sc_hd__buf_2
xdrive_c2 code2_source 0 0 vio vio c2 sky130_fd_sc_hd__buf_2

* timing and row path of the variant, the delay line's range tied high and rearmed by acc
xcontrol clk ce we sae_in acc wen rd pre_b iso dummy_b sae vdd vss access_control
xdelay rd c0 c1 c2 vdd acc sae_in vdd vss sae_delay
xdecoder a0 a1 a2 a3 a4 a5 fill acc wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13
+ wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 wl32
+ wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47 wl48 wl49 wl50 wl51
+ wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63 vdd vss row_decoder64

* column under test, row 0 next to column_io
xcolumn bl blb pre_b wen din vdd vss column_io
xcell0 bl blb wl0 vdd vss bitcell
xcell1 bl blb wl1 vdd vss bitcell
xcell2 bl blb wl2 vdd vss bitcell
xcell3 bl blb wl3 vdd vss bitcell
xcell4 bl blb wl4 vdd vss bitcell
xcell5 bl blb wl5 vdd vss bitcell
xcell6 bl blb wl6 vdd vss bitcell
xcell7 bl blb wl7 vdd vss bitcell
xcell8 bl blb wl8 vdd vss bitcell
xcell9 bl blb wl9 vdd vss bitcell
xcell10 bl blb wl10 vdd vss bitcell
xcell11 bl blb wl11 vdd vss bitcell
xcell12 bl blb wl12 vdd vss bitcell
xcell13 bl blb wl13 vdd vss bitcell
xcell14 bl blb wl14 vdd vss bitcell
xcell15 bl blb wl15 vdd vss bitcell
xcell16 bl blb wl16 vdd vss bitcell
xcell17 bl blb wl17 vdd vss bitcell
xcell18 bl blb wl18 vdd vss bitcell
xcell19 bl blb wl19 vdd vss bitcell
xcell20 bl blb wl20 vdd vss bitcell
xcell21 bl blb wl21 vdd vss bitcell
xcell22 bl blb wl22 vdd vss bitcell
xcell23 bl blb wl23 vdd vss bitcell
xcell24 bl blb wl24 vdd vss bitcell
xcell25 bl blb wl25 vdd vss bitcell
xcell26 bl blb wl26 vdd vss bitcell
xcell27 bl blb wl27 vdd vss bitcell
xcell28 bl blb wl28 vdd vss bitcell
xcell29 bl blb wl29 vdd vss bitcell
xcell30 bl blb wl30 vdd vss bitcell
xcell31 bl blb wl31 vdd vss bitcell
xcell32 bl blb wl32 vdd vss bitcell
xcell33 bl blb wl33 vdd vss bitcell
xcell34 bl blb wl34 vdd vss bitcell
xcell35 bl blb wl35 vdd vss bitcell
xcell36 bl blb wl36 vdd vss bitcell
xcell37 bl blb wl37 vdd vss bitcell
xcell38 bl blb wl38 vdd vss bitcell
xcell39 bl blb wl39 vdd vss bitcell
xcell40 bl blb wl40 vdd vss bitcell
xcell41 bl blb wl41 vdd vss bitcell
xcell42 bl blb wl42 vdd vss bitcell
xcell43 bl blb wl43 vdd vss bitcell
xcell44 bl blb wl44 vdd vss bitcell
xcell45 bl blb wl45 vdd vss bitcell
xcell46 bl blb wl46 vdd vss bitcell
xcell47 bl blb wl47 vdd vss bitcell
xcell48 bl blb wl48 vdd vss bitcell
xcell49 bl blb wl49 vdd vss bitcell
xcell50 bl blb wl50 vdd vss bitcell
xcell51 bl blb wl51 vdd vss bitcell
xcell52 bl blb wl52 vdd vss bitcell
xcell53 bl blb wl53 vdd vss bitcell
xcell54 bl blb wl54 vdd vss bitcell
xcell55 bl blb wl55 vdd vss bitcell
xcell56 bl blb wl56 vdd vss bitcell
xcell57 bl blb wl57 vdd vss bitcell
xcell58 bl blb wl58 vdd vss bitcell
xcell59 bl blb wl59 vdd vss bitcell
xcell60 bl blb wl60 vdd vss bitcell
xcell61 bl blb wl61 vdd vss bitcell
xcell62 bl blb wl62 vdd vss bitcell
xcell63 bl blb wl63 vdd vss bitcell

* Sense amplifier row: column 0 on the bit lines, the other 15 as the iso, dummy_b and sae load with their
* inputs
* held at vdd
xsense bl blb vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd iso dummy_b sae pre_b dout dout1 dout2 dout3 dout4 dout5 dout6
+ dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd vss sense_row
xload dout 0 0 vio vio load_out sky130_fd_sc_hd__buf_2

* Add the wire of 64 rows, so that each bit line carries about 76 fF with the sense amplifier attached, the
* upper end of the 64-row core's estimate
cbl_wire bl vss {bit_wire}
cblb_wire blb vss {bit_wire}

* Load each written row's wordline with the other 15 cells of its row, their bit lines held at vdd, and the
* wire (0.40 fF a cell). The other wordlines stay low and carry the column's cell alone.
.subckt row_cells wl vdd vss
x1 vdd vdd wl vdd vss bitcell
x2 vdd vdd wl vdd vss bitcell
x3 vdd vdd wl vdd vss bitcell
x4 vdd vdd wl vdd vss bitcell
x5 vdd vdd wl vdd vss bitcell
x6 vdd vdd wl vdd vss bitcell
x7 vdd vdd wl vdd vss bitcell
x8 vdd vdd wl vdd vss bitcell
x9 vdd vdd wl vdd vss bitcell
x10 vdd vdd wl vdd vss bitcell
x11 vdd vdd wl vdd vss bitcell
x12 vdd vdd wl vdd vss bitcell
x13 vdd vdd wl vdd vss bitcell
x14 vdd vdd wl vdd vss bitcell
x15 vdd vdd wl vdd vss bitcell
cwire wl vss 6.4f
.ic v(x1.q)={vdd} v(x1.qb)=0 v(x2.q)={vdd} v(x2.qb)=0 v(x3.q)={vdd} v(x3.qb)=0 v(x4.q)={vdd} v(x4.qb)=0
.ic v(x5.q)={vdd} v(x5.qb)=0 v(x6.q)={vdd} v(x6.qb)=0 v(x7.q)={vdd} v(x7.qb)=0 v(x8.q)={vdd} v(x8.qb)=0
.ic v(x9.q)={vdd} v(x9.qb)=0 v(x10.q)={vdd} v(x10.qb)=0 v(x11.q)={vdd} v(x11.qb)=0 v(x12.q)={vdd} v(x12.qb)=0
.ic v(x13.q)={vdd} v(x13.qb)=0 v(x14.q)={vdd} v(x14.qb)=0 v(x15.q)={vdd} v(x15.qb)=0
.ends row_cells
xrow15 wl15 vdd vss row_cells
xrow31 wl31 vdd vss row_cells
xrow47 wl47 vdd vss row_cells
xrow63 wl63 vdd vss row_cells

* Estimate the wires outside the core
csae_wire sae vss 5f
ciso_wire iso vss 5f
cdummy_wire dummy_b vss 5f
cacc_wire acc vss 5f

* Start the written cells at 1 and the rest of the column in a checkerboard
.ic v(xcell15.q)={vdd} v(xcell15.qb)=0 v(xcell31.q)={vdd} v(xcell31.qb)=0
.ic v(xcell47.q)={vdd} v(xcell47.qb)=0 v(xcell63.q)={vdd} v(xcell63.qb)=0
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd} v(xcell1.q)={vdd} v(xcell1.qb)=0 v(xcell2.q)=0 v(xcell2.qb)={vdd}
.ic v(xcell3.q)={vdd} v(xcell3.qb)=0 v(xcell4.q)=0 v(xcell4.qb)={vdd} v(xcell5.q)={vdd} v(xcell5.qb)=0
.ic v(xcell6.q)=0 v(xcell6.qb)={vdd} v(xcell7.q)={vdd} v(xcell7.qb)=0 v(xcell8.q)=0 v(xcell8.qb)={vdd}
.ic v(xcell9.q)={vdd} v(xcell9.qb)=0 v(xcell10.q)=0 v(xcell10.qb)={vdd} v(xcell11.q)={vdd} v(xcell11.qb)=0
.ic v(xcell12.q)=0 v(xcell12.qb)={vdd} v(xcell13.q)={vdd} v(xcell13.qb)=0 v(xcell14.q)=0 v(xcell14.qb)={vdd}
.ic v(xcell16.q)=0 v(xcell16.qb)={vdd} v(xcell17.q)={vdd} v(xcell17.qb)=0 v(xcell18.q)=0 v(xcell18.qb)={vdd}
.ic v(xcell19.q)={vdd} v(xcell19.qb)=0 v(xcell20.q)=0 v(xcell20.qb)={vdd} v(xcell21.q)={vdd} v(xcell21.qb)=0
.ic v(xcell22.q)=0 v(xcell22.qb)={vdd} v(xcell23.q)={vdd} v(xcell23.qb)=0 v(xcell24.q)=0 v(xcell24.qb)={vdd}
.ic v(xcell25.q)={vdd} v(xcell25.qb)=0 v(xcell26.q)=0 v(xcell26.qb)={vdd} v(xcell27.q)={vdd} v(xcell27.qb)=0
.ic v(xcell28.q)=0 v(xcell28.qb)={vdd} v(xcell29.q)={vdd} v(xcell29.qb)=0 v(xcell30.q)=0 v(xcell30.qb)={vdd}
.ic v(xcell32.q)=0 v(xcell32.qb)={vdd} v(xcell33.q)={vdd} v(xcell33.qb)=0 v(xcell34.q)=0 v(xcell34.qb)={vdd}
.ic v(xcell35.q)={vdd} v(xcell35.qb)=0 v(xcell36.q)=0 v(xcell36.qb)={vdd} v(xcell37.q)={vdd} v(xcell37.qb)=0
.ic v(xcell38.q)=0 v(xcell38.qb)={vdd} v(xcell39.q)={vdd} v(xcell39.qb)=0 v(xcell40.q)=0 v(xcell40.qb)={vdd}
.ic v(xcell41.q)={vdd} v(xcell41.qb)=0 v(xcell42.q)=0 v(xcell42.qb)={vdd} v(xcell43.q)={vdd} v(xcell43.qb)=0
.ic v(xcell44.q)=0 v(xcell44.qb)={vdd} v(xcell45.q)={vdd} v(xcell45.qb)=0 v(xcell46.q)=0 v(xcell46.qb)={vdd}
.ic v(xcell48.q)=0 v(xcell48.qb)={vdd} v(xcell49.q)={vdd} v(xcell49.qb)=0 v(xcell50.q)=0 v(xcell50.qb)={vdd}
.ic v(xcell51.q)={vdd} v(xcell51.qb)=0 v(xcell52.q)=0 v(xcell52.qb)={vdd} v(xcell53.q)={vdd} v(xcell53.qb)=0
.ic v(xcell54.q)=0 v(xcell54.qb)={vdd} v(xcell55.q)={vdd} v(xcell55.qb)=0 v(xcell56.q)=0 v(xcell56.qb)={vdd}
.ic v(xcell57.q)={vdd} v(xcell57.qb)=0 v(xcell58.q)=0 v(xcell58.qb)={vdd} v(xcell59.q)={vdd} v(xcell59.qb)=0
.ic v(xcell60.q)=0 v(xcell60.qb)={vdd} v(xcell61.q)={vdd} v(xcell61.qb)=0 v(xcell62.q)=0 v(xcell62.qb)={vdd}
.ic v(xsense.x0.q)={vdd} v(xsense.x0.qb)=0

.control
set num_threads=1
save v(vdd) v(clk) v(pre_b) v(iso) v(dout) v(bl) v(blb) v(xsense.x0.bl_in) v(xsense.x0.blb_in)
save v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12)
save v(wl13) v(wl14) v(wl15) v(wl16) v(wl17) v(wl18) v(wl19) v(wl20) v(wl21) v(wl22) v(wl23) v(wl24)
save v(wl25) v(wl26) v(wl27) v(wl28) v(wl29) v(wl30) v(wl31) v(wl32) v(wl33) v(wl34) v(wl35) v(wl36)
save v(wl37) v(wl38) v(wl39) v(wl40) v(wl41) v(wl42) v(wl43) v(wl44) v(wl45) v(wl46) v(wl47) v(wl48)
save v(wl49) v(wl50) v(wl51) v(wl52) v(wl53) v(wl54) v(wl55) v(wl56) v(wl57) v(wl58) v(wl59) v(wl60)
save v(wl61) v(wl62) v(wl63)
save v(xcell15.q) v(xcell15.qb) v(xcell31.q) v(xcell31.qb) v(xcell47.q) v(xcell47.qb) v(xcell63.q) v(xcell63.qb)
echo "running a write of four cells, four reads, a write of four cells and four reads"
tran 20p 58n

* Preset every time measure to -1 and every level measure to -10 V, since a failed meas leaves the old value
* in place and a level may lie just below 0
let half = vecmax(v(vdd))/2
let nearly_high = 0.9*vecmax(v(vdd))
let low = 0.1*vecmax(v(vdd))
let ran = 1
let errors = 0

* Check that each cycle raises exactly its own wordlines and leaves every other one low
echo "checking every wordline in every cycle"
let expected = vector(640)*0
let expected[15] = 1
let expected[31] = 1
let expected[47] = 1
let expected[63] = 1
let expected[79] = 1
let expected[159] = 1
let expected[239] = 1
let expected[319] = 1
let expected[335] = 1
let expected[351] = 1
let expected[367] = 1
let expected[383] = 1
let expected[399] = 1
let expected[479] = 1
let expected[559] = 1
let expected[639] = 1
let rises = vector(11)
let rises[0] = 5e-9
let rises[1] = 11.5e-9
let rises[2] = 16.5e-9
let rises[3] = 21.5e-9
let rises[4] = 26.5e-9
let rises[5] = 31.5e-9
let rises[6] = 38e-9
let rises[7] = 43e-9
let rises[8] = 48e-9
let rises[9] = 53e-9
let rises[10] = 58e-9
let unselected_peak = 0
let cycle = 0
while cycle < 10
  let first = rises[cycle]
  let last = rises[cycle + 1]
  let row = 0
  while row < 64
    let peak = -10
    meas tran peak max v(wl$&row) from=$&first to=$&last
    if peak < -9
      let ran = 0
    end
    if expected[64*cycle + row] = 1
      if peak < nearly_high
        echo "error: wordline $&row did not rise in cycle $&cycle"
        let errors = errors + 1
      end
    else
      if peak > unselected_peak
        let unselected_peak = peak
      end
      if peak > half
        echo "error: wordline $&row rose in cycle $&cycle"
        let errors = errors + 1
      end
    end
    let row = row + 1
  end
  let cycle = cycle + 1
end

* Each cell flips from 1 to 0 in the first write and back in the second
echo "measuring the writes"
let flips0 = vector(4)
let flips1 = vector(4)
let flip = -1
meas tran flip when v(xcell15.q)=v(xcell15.qb) fall=1
let flips0[0] = flip
let flip = -1
meas tran flip when v(xcell15.q)=v(xcell15.qb) rise=1
let flips1[0] = flip
let flip = -1
meas tran flip when v(xcell31.q)=v(xcell31.qb) fall=1
let flips0[1] = flip
let flip = -1
meas tran flip when v(xcell31.q)=v(xcell31.qb) rise=1
let flips1[1] = flip
let flip = -1
meas tran flip when v(xcell47.q)=v(xcell47.qb) fall=1
let flips0[2] = flip
let flip = -1
meas tran flip when v(xcell47.q)=v(xcell47.qb) rise=1
let flips1[2] = flip
let flip = -1
meas tran flip when v(xcell63.q)=v(xcell63.qb) fall=1
let flips0[3] = flip
let flip = -1
meas tran flip when v(xcell63.q)=v(xcell63.qb) rise=1
let flips1[3] = flip

* Each written row's wordline rises in the first write, its first read, the second write and its second read
let rows = vector(4)
let rows[0] = 15
let rows[1] = 31
let rows[2] = 47
let rows[3] = 63
let write0 = vector(4)
let write1 = vector(4)
let slack = vector(4)
let index = 0
while index < 4
  let row = rows[index]
  let up0 = -1
  let down0 = -1
  let up2 = -1
  let down2 = -1
  meas tran up0 when v(wl$&row)=$&half rise=1
  meas tran down0 when v(wl$&row)=$&half fall=1
  meas tran up2 when v(wl$&row)=$&half rise=3
  meas tran down2 when v(wl$&row)=$&half fall=3
  if up0 < 0 | down0 < 0 | up2 < 0 | down2 < 0
    let ran = 0
  end
  let flip0 = flips0[index]
  let flip1 = flips1[index]
  let write0[index] = -1
  let write1[index] = -1
  let slack[index] = -1
  if flip0 > up0 & flip0 < down0
    let write0[index] = flip0 - up0
    let slack[index] = down0 - flip0
  else
    echo "error: the write of 0 did not flip the cell of row $&row while its wordline was high"
    let errors = errors + 1
  end
  if flip1 > up2 & flip1 < down2
    let write1[index] = flip1 - up2
    if down2 - flip1 < slack[index]
      let slack[index] = down2 - flip1
    end
  else
    echo "error: the write of 1 did not flip the cell of row $&row while its wordline was high"
    let errors = errors + 1
  end
  let index = index + 1
end

* The write drives bl low in the first write and blb in the second; take each line's restore in the low
* phase that follows, up to the next rising clock edge and to the release of the precharge
echo "measuring the precharge after each write"
let driven_low = 10
let deficit = 0
let pair = 0
let restore = 0
let write_edges = vector(2)
let write_edges[0] = 1
let write_edges[1] = 6
let write = 0
while write < 2
  let edge = write_edges[write]
  let next = edge + 1
  let fall_time = -1
  let rise_time = -1
  let release = -1
  let restored = -1
  meas tran fall_time when v(clk)=$&half fall=$&edge
  meas tran rise_time when v(clk)=$&half rise=$&next
  meas tran release when v(pre_b)=$&nearly_high rise=$&next
  if fall_time < 0 | rise_time < 0 | release < 0
    let ran = 0
  else
    let window = fall_time - 2e-9
    let line_min = -10
    let line_end = -10
    let bl_release = -10
    let blb_release = -10
    if write = 0
      meas tran line_min min v(bl) from=$&window to=$&fall_time
      meas tran line_end find v(bl) at=$&rise_time
      meas tran restored when v(bl)=$&nearly_high rise=1 td=$&fall_time
    else
      meas tran line_min min v(blb) from=$&window to=$&fall_time
      meas tran line_end find v(blb) at=$&rise_time
      meas tran restored when v(blb)=$&nearly_high rise=1 td=$&fall_time
    end
    meas tran bl_release find v(bl) at=$&release
    meas tran blb_release find v(blb) at=$&release
    if line_min < -9 | line_end < -9 | bl_release < -9 | blb_release < -9
      let ran = 0
    end
    if line_min < driven_low
      let driven_low = line_min
    end
    if vecmax(v(vdd)) - line_end > deficit
      let deficit = vecmax(v(vdd)) - line_end
    end
    if abs(bl_release - blb_release) > pair
      let pair = abs(bl_release - blb_release)
    end
    if restored < 0
      let ran = 0
    else
      if restored - fall_time > restore
        let restore = restored - fall_time
      end
    end
  end
  let write = write + 1
end

* Reads are iso's rising edges 2 to 5 and 7 to 10, since iso also rises at the end of each write. Take each
* read as the differential that the isolation held, signed so that right is positive, dout at the end of its
* cycle, and iso's lag behind the clock edge, which shortens if the delay line was not restored in the low phase.
echo "measuring the reads"
let held = vector(8)
let lag = vector(8)
let read = 0
while read < 8
  let edge = read + 2
  let data = 0
  if read > 3
    let edge = read + 3
    let data = 1
  end
  let sample = -1
  let cycle_end = -1
  meas tran sample when v(iso)=$&nearly_high rise=$&edge
  meas tran cycle_end when v(clk)=$&half fall=$&edge
  if sample < 0 | cycle_end < 0
    let ran = 0
  else
    let lag[read] = sample - rises[edge - 1]
    let held_bl = -10
    let held_blb = -10
    let dout_end = -10
    meas tran held_bl find v(xsense.x0.bl_in) at=$&sample
    meas tran held_blb find v(xsense.x0.blb_in) at=$&sample
    meas tran dout_end find v(dout) at=$&cycle_end
    if held_bl < -9 | held_blb < -9 | dout_end < -9
      let ran = 0
    end
    if data = 0
      let held[read] = held_blb - held_bl
      if dout_end > low
        echo "error: read $&read of 0 gave dout = $&dout_end"
        let errors = errors + 1
      end
    else
      let held[read] = held_bl - held_blb
      if dout_end < nearly_high
        echo "error: read $&read of 1 gave dout = $&dout_end"
        let errors = errors + 1
      end
    end
  end
  if held[read] <= 0
    echo "error: read $&read held its differential against its data"
    let errors = errors + 1
  end
  let read = read + 1
end

if ran = 0
  echo "error: a measure did not run"
  quit 1
end

* figures
let write0_ps = vecmax(write0)*1e12
let write1_ps = vecmax(write1)*1e12
let write_slack_ps = vecmin(slack)*1e12
let driven_low_mv = driven_low*1000
let restore_ns = restore*1e9
let restore_deficit_mv = deficit*1000
let pair_at_release_mv = pair*1000
let read_mv = vecmin(held)*1000
let read_max_mv = vecmax(held)*1000
let unselected_peak_mv = unselected_peak*1000
let iso_lag_ns = vecmin(lag)*1e9
let iso_lag_max_ns = vecmax(lag)*1e9
print write0_ps write1_ps write_slack_ps
print driven_low_mv restore_ns restore_deficit_mv pair_at_release_mv
print read_mv read_max_mv unselected_peak_mv
print iso_lag_ns iso_lag_max_ns
print errors
.endc

.end

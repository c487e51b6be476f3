64-word row decoder against the clock, with fill

.param bit_line=70f

.include spice/row_decoder64.spice
.include spice/sense_row.spice

* supplies
vmacro vdd 0 {vdd}
vbench vio 0 {vdd}
vground vss 0 0

* Clock the host's fast cycles, 4.5 ns high for a write and 3 ns for a read, with 2 ns low phases
vclock clock_source 0 pwl(0 0 5n 0 5.1n {vdd} 8n {vdd} 8.1n 0 10n 0 10.1n {vdd} 13n {vdd} 13.1n 0
+ 15n 0 15.1n {vdd} 19.5n {vdd} 19.6n 0 21.5n 0 21.6n {vdd} 24.5n {vdd} 24.6n 0 26.5n 0 26.6n {vdd}
+ 31n {vdd} 31.1n 0 33n 0 33.1n {vdd} 36n {vdd} 36.1n 0 38n 0 38.1n {vdd} 42.5n {vdd} 42.6n 0
+ 44.5n 0 44.6n {vdd} 47.5n {vdd} 47.6n 0)
xclock clock_source 0 0 vio vio clk sky130_fd_sc_hd__buf_2

* Launch every input on the falling edge. Read word 63, then word 0, write word 15 with fill and read word 31,
* write word 48 with fill and read word 42, then write word 42 and read word 5.
vaddr0 addr0_source 0 pwl(0 {vdd} 7.95n {vdd} 8.05n 0 12.95n 0 13.05n {vdd} 24.45n {vdd} 24.55n 0
+ 42.45n 0 42.55n {vdd})
vaddr1 addr1_source 0 pwl(0 {vdd} 7.95n {vdd} 8.05n 0 12.95n 0 13.05n {vdd} 24.45n {vdd} 24.55n 0
+ 30.95n 0 31.05n {vdd} 42.45n {vdd} 42.55n 0)
vaddr2 addr2_source 0 pwl(0 {vdd} 7.95n {vdd} 8.05n 0 12.95n 0 13.05n {vdd} 24.45n {vdd} 24.55n 0
+ 42.45n 0 42.55n {vdd})
vaddr3 addr3_source 0 pwl(0 {vdd} 7.95n {vdd} 8.05n 0 12.95n 0 13.05n {vdd} 24.45n {vdd} 24.55n 0
+ 30.95n 0 31.05n {vdd} 42.45n {vdd} 42.55n 0)
vaddr4 addr4_source 0 pwl(0 {vdd} 7.95n {vdd} 8.05n 0 19.45n 0 19.55n {vdd} 30.95n {vdd} 31.05n 0)
vaddr5 addr5_source 0 pwl(0 {vdd} 7.95n {vdd} 8.05n 0 24.45n 0 24.55n {vdd} 42.45n {vdd} 42.55n 0)
vfill fill_source 0 pwl(0 0 12.95n 0 13.05n {vdd} 19.45n {vdd} 19.55n 0 24.45n 0 24.55n {vdd}
+ 30.95n {vdd} 31.05n 0)
vwrite we_source 0 pwl(0 0 12.95n 0 13.05n {vdd} 19.45n {vdd} 19.55n 0 24.45n 0 24.55n {vdd}
+ 30.95n {vdd} 31.05n 0 35.95n 0 36.05n {vdd} 42.45n {vdd} 42.55n 0)
vhigh high_source 0 {vdd}
vlow low_source 0 0

* input buffers, code 5
xdrive_a0 addr0_source 0 0 vio vio a0 sky130_fd_sc_hd__buf_2
xdrive_a1 addr1_source 0 0 vio vio a1 sky130_fd_sc_hd__buf_2
xdrive_a2 addr2_source 0 0 vio vio a2 sky130_fd_sc_hd__buf_2
xdrive_a3 addr3_source 0 0 vio vio a3 sky130_fd_sc_hd__buf_2
xdrive_a4 addr4_source 0 0 vio vio a4 sky130_fd_sc_hd__buf_2
xdrive_a5 addr5_source 0 0 vio vio a5 sky130_fd_sc_hd__buf_2
xdrive_fill fill_source 0 0 vio vio fill sky130_fd_sc_hd__buf_2
xdrive_we we_source 0 0 vio vio we sky130_fd_sc_hd__buf_2
xdrive_ce high_source 0 0 vio vio ce sky130_fd_sc_hd__buf_2
xdrive_din low_source 0 0 vio vio din sky130_fd_sc_hd__buf_2
xdrive_c0 high_source 0 0 vio vio c0 sky130_fd_sc_hd__buf_2
xdrive_c1 low_source 0 0 vio vio c1 sky130_fd_sc_hd__buf_2
xdrive_c2 high_source 0 0 vio vio c2 sky130_fd_sc_hd__buf_2

* timing blocks of the variant, the delay line's range tied high and its range capacitors rearmed by acc
xcontrol clk ce we sae_in acc wen rd pre_b iso dummy_b sae vdd vss access_control
xdelay rd c0 c1 c2 vdd acc sae_in vdd vss sae_delay
xdecoder a0 a1 a2 a3 a4 a5 fill acc
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31
+ wl32 wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47
+ wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63 vdd vss row_decoder64

* Column row as the pre_b, wen, iso and sae load, each line with 64 rows of cell drains and wire as one
* capacitor, so that it carries about 76 fF as in benches/write_read64.sp
xcolumn0 bl0 blb0 pre_b wen din vdd vss column_io
xcolumn1 bl1 blb1 pre_b wen din vdd vss column_io
xcolumn2 bl2 blb2 pre_b wen din vdd vss column_io
xcolumn3 bl3 blb3 pre_b wen din vdd vss column_io
xcolumn4 bl4 blb4 pre_b wen din vdd vss column_io
xcolumn5 bl5 blb5 pre_b wen din vdd vss column_io
xcolumn6 bl6 blb6 pre_b wen din vdd vss column_io
xcolumn7 bl7 blb7 pre_b wen din vdd vss column_io
xcolumn8 bl8 blb8 pre_b wen din vdd vss column_io
xcolumn9 bl9 blb9 pre_b wen din vdd vss column_io
xcolumn10 bl10 blb10 pre_b wen din vdd vss column_io
xcolumn11 bl11 blb11 pre_b wen din vdd vss column_io
xcolumn12 bl12 blb12 pre_b wen din vdd vss column_io
xcolumn13 bl13 blb13 pre_b wen din vdd vss column_io
xcolumn14 bl14 blb14 pre_b wen din vdd vss column_io
xcolumn15 bl15 blb15 pre_b wen din vdd vss column_io
xsense bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9
+ bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 iso dummy_b sae pre_b dout0 dout1
+ dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd vss
+ sense_row
cbl0 bl0 vss {bit_line}
cblb0 blb0 vss {bit_line}
cbl1 bl1 vss {bit_line}
cblb1 blb1 vss {bit_line}
cbl2 bl2 vss {bit_line}
cblb2 blb2 vss {bit_line}
cbl3 bl3 vss {bit_line}
cblb3 blb3 vss {bit_line}
cbl4 bl4 vss {bit_line}
cblb4 blb4 vss {bit_line}
cbl5 bl5 vss {bit_line}
cblb5 blb5 vss {bit_line}
cbl6 bl6 vss {bit_line}
cblb6 blb6 vss {bit_line}
cbl7 bl7 vss {bit_line}
cblb7 blb7 vss {bit_line}
cbl8 bl8 vss {bit_line}
cblb8 blb8 vss {bit_line}
cbl9 bl9 vss {bit_line}
cblb9 blb9 vss {bit_line}
cbl10 bl10 vss {bit_line}
cblb10 blb10 vss {bit_line}
cbl11 bl11 vss {bit_line}
cblb11 blb11 vss {bit_line}
cbl12 bl12 vss {bit_line}
cblb12 blb12 vss {bit_line}
cbl13 bl13 vss {bit_line}
cblb13 blb13 vss {bit_line}
cbl14 bl14 vss {bit_line}
cblb14 blb14 vss {bit_line}
cbl15 bl15 vss {bit_line}
cblb15 blb15 vss {bit_line}

* Load each wordline that the bench selects with 16 bitcells storing 1, their bit lines held at vdd, and the
* wire of the core (0.40 fF a cell). The other rows carry the same 32 access gates and pull-downs as kit devices
* with m=16, since 1,024 separate cells would hold about 5 GB.
.subckt row_cells wl vdd vss
x0 vdd vdd wl vdd vss bitcell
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
.ic v(x0.q)={vdd} v(x0.qb)=0 v(x1.q)={vdd} v(x1.qb)=0 v(x2.q)={vdd} v(x2.qb)=0 v(x3.q)={vdd} v(x3.qb)=0
.ic v(x4.q)={vdd} v(x4.qb)=0 v(x5.q)={vdd} v(x5.qb)=0 v(x6.q)={vdd} v(x6.qb)=0 v(x7.q)={vdd} v(x7.qb)=0
.ic v(x8.q)={vdd} v(x8.qb)=0 v(x9.q)={vdd} v(x9.qb)=0 v(x10.q)={vdd} v(x10.qb)=0 v(x11.q)={vdd} v(x11.qb)=0
.ic v(x12.q)={vdd} v(x12.qb)=0 v(x13.q)={vdd} v(x13.qb)=0 v(x14.q)={vdd} v(x14.qb)=0 v(x15.q)={vdd} v(x15.qb)=0
.ends row_cells

.subckt row_gates wl vdd vss
xaccess_q vdd wl vdd vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 m=16
xaccess_qb vdd wl qb vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 m=16
xpulldown_qb qb vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=16
cwire wl vss 6.4f
.ends row_gates

xload0 wl0 vdd vss row_cells
xload1 wl1 vdd vss row_gates
xload2 wl2 vdd vss row_gates
xload3 wl3 vdd vss row_gates
xload4 wl4 vdd vss row_gates
xload5 wl5 vdd vss row_cells
xload6 wl6 vdd vss row_gates
xload7 wl7 vdd vss row_gates
xload8 wl8 vdd vss row_gates
xload9 wl9 vdd vss row_gates
xload10 wl10 vdd vss row_gates
xload11 wl11 vdd vss row_gates
xload12 wl12 vdd vss row_gates
xload13 wl13 vdd vss row_gates
xload14 wl14 vdd vss row_gates
xload15 wl15 vdd vss row_cells
xload16 wl16 vdd vss row_cells
xload17 wl17 vdd vss row_gates
xload18 wl18 vdd vss row_gates
xload19 wl19 vdd vss row_gates
xload20 wl20 vdd vss row_gates
xload21 wl21 vdd vss row_gates
xload22 wl22 vdd vss row_gates
xload23 wl23 vdd vss row_gates
xload24 wl24 vdd vss row_gates
xload25 wl25 vdd vss row_gates
xload26 wl26 vdd vss row_gates
xload27 wl27 vdd vss row_gates
xload28 wl28 vdd vss row_gates
xload29 wl29 vdd vss row_gates
xload30 wl30 vdd vss row_gates
xload31 wl31 vdd vss row_cells
xload32 wl32 vdd vss row_cells
xload33 wl33 vdd vss row_gates
xload34 wl34 vdd vss row_gates
xload35 wl35 vdd vss row_gates
xload36 wl36 vdd vss row_gates
xload37 wl37 vdd vss row_gates
xload38 wl38 vdd vss row_gates
xload39 wl39 vdd vss row_gates
xload40 wl40 vdd vss row_gates
xload41 wl41 vdd vss row_gates
xload42 wl42 vdd vss row_cells
xload43 wl43 vdd vss row_gates
xload44 wl44 vdd vss row_gates
xload45 wl45 vdd vss row_gates
xload46 wl46 vdd vss row_gates
xload47 wl47 vdd vss row_cells
xload48 wl48 vdd vss row_cells
xload49 wl49 vdd vss row_gates
xload50 wl50 vdd vss row_gates
xload51 wl51 vdd vss row_gates
xload52 wl52 vdd vss row_gates
xload53 wl53 vdd vss row_gates
xload54 wl54 vdd vss row_gates
xload55 wl55 vdd vss row_gates
xload56 wl56 vdd vss row_gates
xload57 wl57 vdd vss row_gates
xload58 wl58 vdd vss row_gates
xload59 wl59 vdd vss row_gates
xload60 wl60 vdd vss row_gates
xload61 wl61 vdd vss row_gates
xload62 wl62 vdd vss row_gates
xload63 wl63 vdd vss row_cells

* Estimate the wires outside the core
csae_wire sae vss 10f
ciso_wire iso vss 10f
cdummy_wire dummy_b vss 10f
cacc_wire acc vss 5f

.control
set num_threads=1
save v(vdd) v(clk) v(acc) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9)
save v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(wl16) v(wl17) v(wl18) v(wl19) v(wl20) v(wl21)
save v(wl22) v(wl23) v(wl24) v(wl25) v(wl26) v(wl27) v(wl28) v(wl29) v(wl30) v(wl31) v(wl32) v(wl33)
save v(wl34) v(wl35) v(wl36) v(wl37) v(wl38) v(wl39) v(wl40) v(wl41) v(wl42) v(wl43) v(wl44) v(wl45)
save v(wl46) v(wl47) v(wl48) v(wl49) v(wl50) v(wl51) v(wl52) v(wl53) v(wl54) v(wl55) v(wl56) v(wl57)
save v(wl58) v(wl59) v(wl60) v(wl61) v(wl62) v(wl63)
echo "running 8 cycles"
tran 20p 49.5n

* Preset every measure, since a failed meas leaves the old value in place
let half = vecmax(v(vdd))/2
let nearly_high = 0.9*vecmax(v(vdd))
let acc_up = -1
let far = -1
let near = -1
let far_fill = -1
let after_fill = -1
let fall = -1

echo "measuring clk to the wordlines"
meas tran acc_up trig v(clk) val=$&half rise=1 targ v(acc) val=$&half rise=1
meas tran far trig v(clk) val=$&half rise=1 targ v(wl63) val=$&half rise=1
meas tran near trig v(clk) val=$&half rise=2 targ v(wl0) val=$&half rise=1
meas tran far_fill trig v(clk) val=$&half rise=3 targ v(wl63) val=$&half rise=2
meas tran after_fill trig v(clk) val=$&half rise=4 targ v(wl31) val=$&half rise=2
meas tran fall trig v(acc) val=$&half fall=1 targ v(wl63) val=$&half fall=1
if acc_up < 0 | far < 0 | near < 0 | far_fill < 0 | after_fill < 0 | fall < 0
  echo "error: a measure did not run"
  quit 1
end

* Rows that each cycle selects, and the cycles' rising clock edges
let expected = vector(512)*0
let expected[63] = 1
let expected[64] = 1
let expected[143] = 1
let expected[159] = 1
let expected[175] = 1
let expected[191] = 1
let expected[223] = 1
let expected[256] = 1
let expected[272] = 1
let expected[288] = 1
let expected[304] = 1
let expected[362] = 1
let expected[426] = 1
let expected[453] = 1
let rises = vector(9)
let rises[0] = 5e-9
let rises[1] = 10e-9
let rises[2] = 15e-9
let rises[3] = 21.5e-9
let rises[4] = 26.5e-9
let rises[5] = 33e-9
let rises[6] = 38e-9
let rises[7] = 44.5e-9
let rises[8] = 49.5e-9

* Slowest selected row, from each cycle's clock edge
let slowest = 0
let cycle = 0
while cycle < 8
  let edge = cycle + 1
  let start = rises[cycle]
  let row = 0
  while row < 64
    if expected[64*cycle + row] = 1
      let delay = -1
      meas tran delay trig v(clk) val=$&half rise=$&edge targ v(wl$&row) val=$&half rise=1 td=$&start
      if delay < 0
        echo "error: wordline $&row has no rising edge in cycle $&cycle"
        quit 1
      end
      if delay > slowest
        let slowest = delay
      end
    end
    let row = row + 1
  end
  let cycle = cycle + 1
end

* Take each wordline's peak in each cycle
echo "checking every wordline in every cycle"
let errors = 0
let selected = 0
let unselected_peak = 0
let cycle = 0
while cycle < 8
  let first = rises[cycle]
  let last = rises[cycle + 1]
  let row = 0
  while row < 64
    let index = 64*cycle + row
    let peak = -10
    meas tran peak max v(wl$&row) from=$&first to=$&last
    if peak < -9
      echo "error: no peak of wordline $&row in cycle $&cycle"
      quit 1
    end
    if expected[index] = 1
      let selected = selected + 1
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

* figures
let acc_ns = acc_up*1e9
let wl_far_ns = far*1e9
let wl_near_ns = near*1e9
let wl_fill_far_ns = far_fill*1e9
let wl_after_fill_ns = after_fill*1e9
let wl_slowest_ns = slowest*1e9
let acc_to_wl_fall_ns = fall*1e9
let unselected_peak_mv = unselected_peak*1000
print acc_ns wl_far_ns wl_near_ns wl_fill_far_ns wl_after_fill_ns wl_slowest_ns acc_to_wl_fall_ns
print selected unselected_peak_mv errors
.endc

.end

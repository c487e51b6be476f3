bitcell written then read through its column

.param code2=1 code1=0 code0=1
.param bit_wire=4.2f

.include spice/row_decoder.spice
.include spice/sense_row.spice

* supplies
vmacro vdd 0 {vdd}
vbench vio 0 {vdd}
vground vss 0 0

* clock, 50 MHz, rising at 5 ns
vclock clock_source 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
xclock clock_source 0 0 vio vio clk sky130_fd_sc_hd__buf_2

* Launch on the falling edges: write 0, read, write 1, read
vwrite we_source 0 pwl(0 {vdd} 14.95n {vdd} 15.05n 0 34.95n 0 35.05n {vdd} 54.95n {vdd} 55.05n 0)
vdata din_source 0 pwl(0 0 34.95n 0 35.05n {vdd})
vhigh high_source 0 {vdd}
vcode0 code0_source 0 {code0*vdd}
vcode1 code1_source 0 {code1*vdd}
vcode2 code2_source 0 {code2*vdd}

* input buffers
xdrive_we we_source 0 0 vio vio we sky130_fd_sc_hd__buf_2
xdrive_din din_source 0 0 vio vio din sky130_fd_sc_hd__buf_2
xdrive_ce high_source 0 0 vio vio ce sky130_fd_sc_hd__buf_2
xdrive_a0 high_source 0 0 vio vio a0 sky130_fd_sc_hd__buf_2
xdrive_a1 high_source 0 0 vio vio a1 sky130_fd_sc_hd__buf_2
xdrive_a2 high_source 0 0 vio vio a2 sky130_fd_sc_hd__buf_2
xdrive_a3 high_source 0 0 vio vio a3 sky130_fd_sc_hd__buf_2
xdrive_c0 code0_source 0 0 vio vio c0 sky130_fd_sc_hd__buf_2
xdrive_c1 code1_source 0 0 vio vio c1 sky130_fd_sc_hd__buf_2
xdrive_c2 code2_source 0 0 vio vio c2 sky130_fd_sc_hd__buf_2

* timing and row path of the macro, word 15 selected
xcontrol clk ce we sae_in acc wen rd pre_b iso dummy_b sae vdd vss access_control
xdelay rd c0 c1 c2 vss vdd sae_in vdd vss sae_delay
xdecoder a0 a1 a2 a3 acc
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss row_decoder

* column under test, the written cell in row 15 at the far end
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

* Sense amplifier row: column 0 on the bit lines, the other 15 as the iso, dummy_b and sae load with their
* inputs held at vdd
xsense bl blb vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd iso dummy_b sae pre_b dout dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd vss sense_row
xload dout 0 0 vio vio load_out sky130_fd_sc_hd__buf_2

* Add the wire of the core, so that each bit line carries about 17 fF
cbl_wire bl vss {bit_wire}
cblb_wire blb vss {bit_wire}

* Load wordline 15 with the other 15 cells of its row, their bit lines held at vdd
xrow1 vdd vdd wl15 vdd vss bitcell
xrow2 vdd vdd wl15 vdd vss bitcell
xrow3 vdd vdd wl15 vdd vss bitcell
xrow4 vdd vdd wl15 vdd vss bitcell
xrow5 vdd vdd wl15 vdd vss bitcell
xrow6 vdd vdd wl15 vdd vss bitcell
xrow7 vdd vdd wl15 vdd vss bitcell
xrow8 vdd vdd wl15 vdd vss bitcell
xrow9 vdd vdd wl15 vdd vss bitcell
xrow10 vdd vdd wl15 vdd vss bitcell
xrow11 vdd vdd wl15 vdd vss bitcell
xrow12 vdd vdd wl15 vdd vss bitcell
xrow13 vdd vdd wl15 vdd vss bitcell
xrow14 vdd vdd wl15 vdd vss bitcell
xrow15 vdd vdd wl15 vdd vss bitcell

* Estimate the wires outside the core
csae_wire sae vss 5f
ciso_wire iso vss 5f
cdummy_wire dummy_b vss 5f
cacc_wire acc vss 5f

* Start the written cell at 1 and its column neighbours in a checkerboard
.ic v(xcell15.q)={vdd} v(xcell15.qb)=0
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd} v(xcell1.q)={vdd} v(xcell1.qb)=0
.ic v(xcell2.q)=0 v(xcell2.qb)={vdd} v(xcell3.q)={vdd} v(xcell3.qb)=0
.ic v(xcell4.q)=0 v(xcell4.qb)={vdd} v(xcell5.q)={vdd} v(xcell5.qb)=0
.ic v(xcell6.q)=0 v(xcell6.qb)={vdd} v(xcell7.q)={vdd} v(xcell7.qb)=0
.ic v(xcell8.q)=0 v(xcell8.qb)={vdd} v(xcell9.q)={vdd} v(xcell9.qb)=0
.ic v(xcell10.q)=0 v(xcell10.qb)={vdd} v(xcell11.q)={vdd} v(xcell11.qb)=0
.ic v(xcell12.q)=0 v(xcell12.qb)={vdd} v(xcell13.q)={vdd} v(xcell13.qb)=0
.ic v(xcell14.q)=0 v(xcell14.qb)={vdd}
.ic v(xsense.x0.q)={vdd} v(xsense.x0.qb)=0

.control
set num_threads=1
save v(vdd) v(clk) v(wl15) v(iso) v(dout) v(xcell15.q) v(xcell15.qb) v(xsense.x0.bl_in) v(xsense.x0.blb_in)
echo "running write 0, read, write 1, read"
tran 20p 78n

* Preset every measure, since a failed meas leaves the old value in place
let half = vecmax(v(vdd))/2
let nearly_high = 0.9*vecmax(v(vdd))
let low = 0.1*vecmax(v(vdd))
let wl_up0 = -1
let wl_down0 = -1
let wl_up2 = -1
let wl_down2 = -1
let flip0 = -1
let flip1 = -1
let sample0 = -1
let sample1 = -1

echo "measuring the writes"
meas tran wl_up0 when v(wl15)=$&half rise=1
meas tran wl_down0 when v(wl15)=$&half fall=1
meas tran wl_up2 when v(wl15)=$&half rise=3
meas tran wl_down2 when v(wl15)=$&half fall=3
meas tran flip0 when v(xcell15.q)=v(xcell15.qb) fall=1
meas tran flip1 when v(xcell15.q)=v(xcell15.qb) rise=1

* iso also rises at the end of each write, so the reads are its second and fourth edges
echo "measuring the reads"
meas tran sample0 when v(iso)=$&nearly_high rise=2
meas tran sample1 when v(iso)=$&nearly_high rise=4

if wl_up0 < 0 | wl_down0 < 0 | wl_up2 < 0 | wl_down2 < 0 | sample0 < 0 | sample1 < 0
  echo "error: a measure did not run"
  quit 1
end

* Count a write that never flipped the cell as an error, not as a failed measure
let errors = 0
let write0_ps = -1
let write1_ps = -1
let write_slack_ps = -1
if flip0 > wl_up0 & flip0 < wl_down0 + 1n
  let write0_ps = (flip0 - wl_up0)*1e12
  let write_slack_ps = (wl_down0 - flip0)*1e12
else
  echo "error: write 0 did not flip the cell"
  let errors = errors + 1
end
if flip1 > wl_up2 & flip1 < wl_down2 + 1n
  let write1_ps = (flip1 - wl_up2)*1e12
  let slack = (wl_down2 - flip1)*1e12
  if write_slack_ps < 0 | slack < write_slack_ps
    let write_slack_ps = slack
  end
else
  echo "error: write 1 did not flip the cell"
  let errors = errors + 1
end

* Take each read as the differential that the isolation held, signed so that right is positive
meas tran held0 find v(xsense.x0.blb_in) at=$&sample0
meas tran held0b find v(xsense.x0.bl_in) at=$&sample0
meas tran held1 find v(xsense.x0.bl_in) at=$&sample1
meas tran held1b find v(xsense.x0.blb_in) at=$&sample1
let read0_mv = (held0 - held0b)*1000
let read1_mv = (held1 - held1b)*1000
let read_mv = read0_mv
if read1_mv < read0_mv
  let read_mv = read1_mv
end

* dout holds each read until the next one
meas tran dout_read0 find v(dout) at=44n
meas tran dout_read1 find v(dout) at=78n
if dout_read0 > low
  echo "error: the read of 0 gave dout = $&dout_read0"
  let errors = errors + 1
end
if dout_read1 < nearly_high
  echo "error: the read of 1 gave dout = $&dout_read1"
  let errors = errors + 1
end

print write0_ps write1_ps write_slack_ps
print read0_mv read1_mv read_mv
print errors
.endc

.end

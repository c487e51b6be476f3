sae delay line against the selected wordline, one read per code

* Range of the delay steps: 0 as in the 16-word macro, 1 as in the 64-word variant. rearm stays off at both,
* because the 10 ns low phases leave M7 time to restore the range capacitors.
.param range_level=0

.include spice/row_decoder.spice
.include spice/sense_row.spice

* supplies
vmacro vdd 0 {vdd}
vbench vio 0 {vdd}
vground vss 0 0

* clock, 50 MHz, rising at 5 ns
vclock clock_source 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
xclock clock_source 0 0 vio vio clk sky130_fd_sc_hd__buf_2

* Launch every input on the falling edge. Cycles 0 to 7 read with code 0 to 7, alternating
* between words 15 and 14, and cycle 8 writes word 15.
vcode0 code0_source 0 pwl(0 0 14.95n 0 15.05n {vdd} 34.95n {vdd} 35.05n 0 54.95n 0 55.05n {vdd}
+ 74.95n {vdd} 75.05n 0 94.95n 0 95.05n {vdd} 114.95n {vdd} 115.05n 0 134.95n 0 135.05n {vdd})
vcode1 code1_source 0 pwl(0 0 34.95n 0 35.05n {vdd} 74.95n {vdd} 75.05n 0 114.95n 0 115.05n {vdd})
vcode2 code2_source 0 pwl(0 0 74.95n 0 75.05n {vdd})
vaddr0 addr0_source 0 pwl(0 {vdd} 14.95n {vdd} 15.05n 0 34.95n 0 35.05n {vdd} 54.95n {vdd} 55.05n 0
+ 74.95n 0 75.05n {vdd} 94.95n {vdd} 95.05n 0 114.95n 0 115.05n {vdd} 134.95n {vdd} 135.05n 0
+ 154.95n 0 155.05n {vdd})
vwrite we_source 0 pwl(0 0 154.95n 0 155.05n {vdd})
vhigh high_source 0 {vdd}
vlow low_source 0 0
vrange range_source 0 {range_level*vdd}

* input buffers
xdrive_c0 code0_source 0 0 vio vio c0 sky130_fd_sc_hd__buf_2
xdrive_c1 code1_source 0 0 vio vio c1 sky130_fd_sc_hd__buf_2
xdrive_c2 code2_source 0 0 vio vio c2 sky130_fd_sc_hd__buf_2
xdrive_a0 addr0_source 0 0 vio vio a0 sky130_fd_sc_hd__buf_2
xdrive_a1 high_source 0 0 vio vio a1 sky130_fd_sc_hd__buf_2
xdrive_a2 high_source 0 0 vio vio a2 sky130_fd_sc_hd__buf_2
xdrive_a3 high_source 0 0 vio vio a3 sky130_fd_sc_hd__buf_2
xdrive_ce high_source 0 0 vio vio ce sky130_fd_sc_hd__buf_2
xdrive_we we_source 0 0 vio vio we sky130_fd_sc_hd__buf_2
xdrive_din low_source 0 0 vio vio din sky130_fd_sc_hd__buf_2
xdrive_range range_source 0 0 vio vio range sky130_fd_sc_hd__buf_2

* timing blocks
xcontrol clk ce we sae_in acc wen rd pre_b iso dummy_b sae vdd vss access_control
xdelay rd c0 c1 c2 range vdd sae_in vdd vss sae_delay
xdecoder a0 a1 a2 a3 acc
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss row_decoder

* core as the wordline, pre_b and wen load
xcore
+ bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b wen
+ din din din din din din din din din din din din din din din din vdd vss seisense_core

* sense amplifiers as the iso, dummy_b and sae load
xsense bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9
+ bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 iso dummy_b sae pre_b dout0 dout1 dout2
+ dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd vss
+ sense_row

* Estimate the wires outside the core, which has its own from extraction
csae_wire sae vss 10f
ciso_wire iso vss 10f
cdummy_wire dummy_b vss 10f
cacc_wire acc vss 5f

.control
set num_threads=1
save v(vdd) v(clk) v(acc) v(iso) v(sae) v(wl14) v(wl15) v(pre_b)
+ v(xsense.x0.bl_in) v(xsense.x0.blb_in) v(xsense.x1.bl_in) v(xsense.x1.blb_in) v(xsense.x2.bl_in) v(xsense.x2.blb_in) v(xsense.x3.bl_in) v(xsense.x3.blb_in) v(xsense.x4.bl_in) v(xsense.x4.blb_in) v(xsense.x5.bl_in) v(xsense.x5.blb_in) v(xsense.x6.bl_in) v(xsense.x6.blb_in) v(xsense.x7.bl_in) v(xsense.x7.blb_in)
+ v(xsense.x8.bl_in) v(xsense.x8.blb_in) v(xsense.x9.bl_in) v(xsense.x9.blb_in) v(xsense.x10.bl_in) v(xsense.x10.blb_in) v(xsense.x11.bl_in) v(xsense.x11.blb_in) v(xsense.x12.bl_in) v(xsense.x12.blb_in) v(xsense.x13.bl_in) v(xsense.x13.blb_in) v(xsense.x14.bl_in) v(xsense.x14.blb_in) v(xsense.x15.bl_in) v(xsense.x15.blb_in)
* Cap the step at 20 ps, because the figures lie a few picoseconds apart and a 50 ps step moved
* single crossings by up to 7 ps
echo "running 9 cycles"
tran 20p 170n

* Preset every measure, since a failed meas leaves the old value in place
let half = vecmax(v(vdd))/2
let nearly_high = 0.9*vecmax(v(vdd))
let sae0 = -1
let sae1 = -1
let sae2 = -1
let sae3 = -1
let sae4 = -1
let sae5 = -1
let sae6 = -1
let sae7 = -1
let wl_half = -1
let wl_vt = -1
let iso_code0 = -1
let pre_high = -1
let acc_read = -1
let acc_write = -1

* sense enable per code
echo "measuring the delay of each code"
meas tran sae0 trig v(clk) val=$&half rise=1 targ v(sae) val=$&half rise=1
meas tran sae1 trig v(clk) val=$&half rise=2 targ v(sae) val=$&half rise=2
meas tran sae2 trig v(clk) val=$&half rise=3 targ v(sae) val=$&half rise=3
meas tran sae3 trig v(clk) val=$&half rise=4 targ v(sae) val=$&half rise=4
meas tran sae4 trig v(clk) val=$&half rise=5 targ v(sae) val=$&half rise=5
meas tran sae5 trig v(clk) val=$&half rise=6 targ v(sae) val=$&half rise=6
meas tran sae6 trig v(clk) val=$&half rise=7 targ v(sae) val=$&half rise=7
meas tran sae7 trig v(clk) val=$&half rise=8 targ v(sae) val=$&half rise=8

* wordline 15 in the code-0 cycle
meas tran wl_half trig v(clk) val=$&half rise=1 targ v(wl15) val=$&half rise=1
meas tran wl_vt trig v(clk) val=$&half rise=1 targ v(wl15) val=0.45 rise=1

* Hold code 0 against the isolation, because the sense amplifier samples its inputs when iso turns
* the pass devices off, some tens of picoseconds before sae
meas tran iso_code0 trig v(clk) val=$&half rise=1 targ v(iso) val=$&nearly_high rise=1

* precharge released
meas tran pre_high trig v(clk) val=$&half rise=1 targ v(pre_b) val=$&nearly_high rise=1

* end of access, the code-7 read and the write
meas tran acc_read trig v(clk) val=$&half rise=8 targ v(acc) val=$&half fall=8
meas tran acc_write trig v(clk) val=$&half rise=9 targ v(acc) val=$&half fall=9

* Take the pass devices as off once iso passes 90% of vdd, and the tail as still off while sae is
* below 0.4 V. By 100 nA*W/L the pass devices are off from 40 to 77% of vdd and the tail threshold
* is 0.49 to 0.70 V over the corners and crossings, so both levels are on the safe side.
echo "measuring the iso lead and the wordline after sae at each code"
let lead = vector(8)
let wl_after = vector(8)
let ran = 1
let code = 0
while code < 8
  let edge = code + 1
  let t_iso = -1
  let t_tail = -1
  let t_wl = -1
  meas tran t_iso when v(iso)=$&nearly_high rise=$&edge
  meas tran t_tail when v(sae)=0.4 rise=$&edge
  let wl_fall = floor(code/2) + 1
  if code - 2*floor(code/2) = 0
    meas tran t_wl trig v(sae) val=$&half rise=$&edge targ v(wl15) val=$&half fall=$&wl_fall
  else
    meas tran t_wl trig v(sae) val=$&half rise=$&edge targ v(wl14) val=$&half fall=$&wl_fall
  end
  if t_iso < 0 | t_tail < 0 | t_wl < 0
    let ran = 0
  end
  let lead[code] = t_tail - t_iso
  let wl_after[code] = t_wl
  let code = code + 1
end

* Take the highest isolated input of any column after the first clock edge
echo "measuring the highest isolated input"
let first_edge = -1
let input_top = -1
meas tran first_edge when v(clk)=$&half rise=1
foreach node xsense.x0.bl_in xsense.x0.blb_in xsense.x1.bl_in xsense.x1.blb_in xsense.x2.bl_in xsense.x2.blb_in xsense.x3.bl_in xsense.x3.blb_in
+ xsense.x4.bl_in xsense.x4.blb_in xsense.x5.bl_in xsense.x5.blb_in xsense.x6.bl_in xsense.x6.blb_in xsense.x7.bl_in xsense.x7.blb_in
+ xsense.x8.bl_in xsense.x8.blb_in xsense.x9.bl_in xsense.x9.blb_in xsense.x10.bl_in xsense.x10.blb_in xsense.x11.bl_in xsense.x11.blb_in
+ xsense.x12.bl_in xsense.x12.blb_in xsense.x13.bl_in xsense.x13.blb_in xsense.x14.bl_in xsense.x14.blb_in xsense.x15.bl_in xsense.x15.blb_in
  let node_top = -1
  meas tran node_top max v($node) from=$&first_edge to=170n
  if node_top < 0
    let ran = 0
  end
  if node_top > input_top
    let input_top = node_top
  end
end

* check that every measure ran
if sae0 < 0 | sae1 < 0 | sae2 < 0 | sae3 < 0 | sae4 < 0 | sae5 < 0 | sae6 < 0 | sae7 < 0
  let ran = 0
end
if wl_half < 0 | wl_vt < 0 | iso_code0 < 0 | pre_high < 0 | acc_read < 0 | acc_write < 0 | first_edge < 0
  let ran = 0
end
if ran = 0
  echo "error: a measure did not run"
  quit 1
end

* figures
let steps = vector(7)
let steps[0] = sae1 - sae0
let steps[1] = sae2 - sae1
let steps[2] = sae3 - sae2
let steps[3] = sae4 - sae3
let steps[4] = sae5 - sae4
let steps[5] = sae6 - sae5
let steps[6] = sae7 - sae6
let sae_code0_ns = sae0*1e9
let sae_code1_ns = sae1*1e9
let sae_code2_ns = sae2*1e9
let sae_code3_ns = sae3*1e9
let sae_code4_ns = sae4*1e9
let sae_code5_ns = sae5*1e9
let sae_code6_ns = sae6*1e9
let sae_code7_ns = sae7*1e9
let step_min_ps = vecmin(steps)*1e12
let step_max_ps = vecmax(steps)*1e12
let wl_ns = wl_half*1e9
let wl_vt_ns = wl_vt*1e9
let iso_code0_ns = iso_code0*1e9
let code0_margin_ps = (wl_vt - iso_code0)*1e12
let acc_end_ns = acc_read*1e9
let pre_b_ns = pre_high*1e9
let acc_write_ns = acc_write*1e9
let iso_lead_ps = vecmin(lead)*1e12
let iso_lead_max_ps = vecmax(lead)*1e12
let wl_after_sae_ns = vecmax(wl_after)*1e9
let wl_after_sae_min_ns = vecmin(wl_after)*1e9
let inputs_above_vdd_mv = (input_top - vecmax(v(vdd)))*1e3
print sae_code0_ns sae_code1_ns sae_code2_ns sae_code3_ns
print sae_code4_ns sae_code5_ns sae_code6_ns sae_code7_ns
print step_min_ps step_max_ps
print wl_ns wl_vt_ns iso_code0_ns code0_margin_ps pre_b_ns
print acc_end_ns acc_write_ns
print iso_lead_ps iso_lead_max_ps wl_after_sae_ns wl_after_sae_min_ns
print inputs_above_vdd_mv
.endc

.end

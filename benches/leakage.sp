Bitcell array standby leakage


* Supplies
Varray vdd_array 0 {vdd}
Vdrive vdd_drive 0 {vdd}

* Array and column row
* The column row is counted with the array, because its precharge devices hold the bit lines
* against cell leakage and its write stacks leak from them, and it is drawn with the core.
xcore bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b wen
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 vdd_array 0 seisense_core

* Wordlines held low
xwordline0 vdd_drive 0 0 vdd_drive vdd_drive wl0 sky130_fd_sc_hd__inv_1
xwordline1 vdd_drive 0 0 vdd_drive vdd_drive wl1 sky130_fd_sc_hd__inv_1
xwordline2 vdd_drive 0 0 vdd_drive vdd_drive wl2 sky130_fd_sc_hd__inv_1
xwordline3 vdd_drive 0 0 vdd_drive vdd_drive wl3 sky130_fd_sc_hd__inv_1
xwordline4 vdd_drive 0 0 vdd_drive vdd_drive wl4 sky130_fd_sc_hd__inv_1
xwordline5 vdd_drive 0 0 vdd_drive vdd_drive wl5 sky130_fd_sc_hd__inv_1
xwordline6 vdd_drive 0 0 vdd_drive vdd_drive wl6 sky130_fd_sc_hd__inv_1
xwordline7 vdd_drive 0 0 vdd_drive vdd_drive wl7 sky130_fd_sc_hd__inv_1
xwordline8 vdd_drive 0 0 vdd_drive vdd_drive wl8 sky130_fd_sc_hd__inv_1
xwordline9 vdd_drive 0 0 vdd_drive vdd_drive wl9 sky130_fd_sc_hd__inv_1
xwordline10 vdd_drive 0 0 vdd_drive vdd_drive wl10 sky130_fd_sc_hd__inv_1
xwordline11 vdd_drive 0 0 vdd_drive vdd_drive wl11 sky130_fd_sc_hd__inv_1
xwordline12 vdd_drive 0 0 vdd_drive vdd_drive wl12 sky130_fd_sc_hd__inv_1
xwordline13 vdd_drive 0 0 vdd_drive vdd_drive wl13 sky130_fd_sc_hd__inv_1
xwordline14 vdd_drive 0 0 vdd_drive vdd_drive wl14 sky130_fd_sc_hd__inv_1
xwordline15 vdd_drive 0 0 vdd_drive vdd_drive wl15 sky130_fd_sc_hd__inv_1

* Precharge on, write off
xprecharge vdd_drive 0 0 vdd_drive vdd_drive pre_b sky130_fd_sc_hd__inv_2
xwrite vdd_drive 0 0 vdd_drive vdd_drive wen sky130_fd_sc_hd__inv_1

* Alternating write data
xdin0 vdd_drive 0 0 vdd_drive vdd_drive din0 sky130_fd_sc_hd__inv_1
xdin1 0 0 0 vdd_drive vdd_drive din1 sky130_fd_sc_hd__inv_1
xdin2 vdd_drive 0 0 vdd_drive vdd_drive din2 sky130_fd_sc_hd__inv_1
xdin3 0 0 0 vdd_drive vdd_drive din3 sky130_fd_sc_hd__inv_1
xdin4 vdd_drive 0 0 vdd_drive vdd_drive din4 sky130_fd_sc_hd__inv_1
xdin5 0 0 0 vdd_drive vdd_drive din5 sky130_fd_sc_hd__inv_1
xdin6 vdd_drive 0 0 vdd_drive vdd_drive din6 sky130_fd_sc_hd__inv_1
xdin7 0 0 0 vdd_drive vdd_drive din7 sky130_fd_sc_hd__inv_1
xdin8 vdd_drive 0 0 vdd_drive vdd_drive din8 sky130_fd_sc_hd__inv_1
xdin9 0 0 0 vdd_drive vdd_drive din9 sky130_fd_sc_hd__inv_1
xdin10 vdd_drive 0 0 vdd_drive vdd_drive din10 sky130_fd_sc_hd__inv_1
xdin11 0 0 0 vdd_drive vdd_drive din11 sky130_fd_sc_hd__inv_1
xdin12 vdd_drive 0 0 vdd_drive vdd_drive din12 sky130_fd_sc_hd__inv_1
xdin13 0 0 0 vdd_drive vdd_drive din13 sky130_fd_sc_hd__inv_1
xdin14 vdd_drive 0 0 vdd_drive vdd_drive din14 sky130_fd_sc_hd__inv_1
xdin15 0 0 0 vdd_drive vdd_drive din15 sky130_fd_sc_hd__inv_1

* Checkerboard data
.ic v(xcore.x0_0_q)=0 v(xcore.x0_1_q)={vdd} v(xcore.x0_2_q)=0 v(xcore.x0_3_q)={vdd} v(xcore.x0_4_q)=0 v(xcore.x0_5_q)={vdd} v(xcore.x0_6_q)=0 v(xcore.x0_7_q)={vdd}
+ v(xcore.x0_8_q)=0 v(xcore.x0_9_q)={vdd} v(xcore.x0_10_q)=0 v(xcore.x0_11_q)={vdd} v(xcore.x0_12_q)=0 v(xcore.x0_13_q)={vdd} v(xcore.x0_14_q)=0 v(xcore.x0_15_q)={vdd}
.ic v(xcore.x1_0_q)={vdd} v(xcore.x1_1_q)=0 v(xcore.x1_2_q)={vdd} v(xcore.x1_3_q)=0 v(xcore.x1_4_q)={vdd} v(xcore.x1_5_q)=0 v(xcore.x1_6_q)={vdd} v(xcore.x1_7_q)=0
+ v(xcore.x1_8_q)={vdd} v(xcore.x1_9_q)=0 v(xcore.x1_10_q)={vdd} v(xcore.x1_11_q)=0 v(xcore.x1_12_q)={vdd} v(xcore.x1_13_q)=0 v(xcore.x1_14_q)={vdd} v(xcore.x1_15_q)=0
.ic v(xcore.x2_0_q)=0 v(xcore.x2_1_q)={vdd} v(xcore.x2_2_q)=0 v(xcore.x2_3_q)={vdd} v(xcore.x2_4_q)=0 v(xcore.x2_5_q)={vdd} v(xcore.x2_6_q)=0 v(xcore.x2_7_q)={vdd}
+ v(xcore.x2_8_q)=0 v(xcore.x2_9_q)={vdd} v(xcore.x2_10_q)=0 v(xcore.x2_11_q)={vdd} v(xcore.x2_12_q)=0 v(xcore.x2_13_q)={vdd} v(xcore.x2_14_q)=0 v(xcore.x2_15_q)={vdd}
.ic v(xcore.x3_0_q)={vdd} v(xcore.x3_1_q)=0 v(xcore.x3_2_q)={vdd} v(xcore.x3_3_q)=0 v(xcore.x3_4_q)={vdd} v(xcore.x3_5_q)=0 v(xcore.x3_6_q)={vdd} v(xcore.x3_7_q)=0
+ v(xcore.x3_8_q)={vdd} v(xcore.x3_9_q)=0 v(xcore.x3_10_q)={vdd} v(xcore.x3_11_q)=0 v(xcore.x3_12_q)={vdd} v(xcore.x3_13_q)=0 v(xcore.x3_14_q)={vdd} v(xcore.x3_15_q)=0
.ic v(xcore.x4_0_q)=0 v(xcore.x4_1_q)={vdd} v(xcore.x4_2_q)=0 v(xcore.x4_3_q)={vdd} v(xcore.x4_4_q)=0 v(xcore.x4_5_q)={vdd} v(xcore.x4_6_q)=0 v(xcore.x4_7_q)={vdd}
+ v(xcore.x4_8_q)=0 v(xcore.x4_9_q)={vdd} v(xcore.x4_10_q)=0 v(xcore.x4_11_q)={vdd} v(xcore.x4_12_q)=0 v(xcore.x4_13_q)={vdd} v(xcore.x4_14_q)=0 v(xcore.x4_15_q)={vdd}
.ic v(xcore.x5_0_q)={vdd} v(xcore.x5_1_q)=0 v(xcore.x5_2_q)={vdd} v(xcore.x5_3_q)=0 v(xcore.x5_4_q)={vdd} v(xcore.x5_5_q)=0 v(xcore.x5_6_q)={vdd} v(xcore.x5_7_q)=0
+ v(xcore.x5_8_q)={vdd} v(xcore.x5_9_q)=0 v(xcore.x5_10_q)={vdd} v(xcore.x5_11_q)=0 v(xcore.x5_12_q)={vdd} v(xcore.x5_13_q)=0 v(xcore.x5_14_q)={vdd} v(xcore.x5_15_q)=0
.ic v(xcore.x6_0_q)=0 v(xcore.x6_1_q)={vdd} v(xcore.x6_2_q)=0 v(xcore.x6_3_q)={vdd} v(xcore.x6_4_q)=0 v(xcore.x6_5_q)={vdd} v(xcore.x6_6_q)=0 v(xcore.x6_7_q)={vdd}
+ v(xcore.x6_8_q)=0 v(xcore.x6_9_q)={vdd} v(xcore.x6_10_q)=0 v(xcore.x6_11_q)={vdd} v(xcore.x6_12_q)=0 v(xcore.x6_13_q)={vdd} v(xcore.x6_14_q)=0 v(xcore.x6_15_q)={vdd}
.ic v(xcore.x7_0_q)={vdd} v(xcore.x7_1_q)=0 v(xcore.x7_2_q)={vdd} v(xcore.x7_3_q)=0 v(xcore.x7_4_q)={vdd} v(xcore.x7_5_q)=0 v(xcore.x7_6_q)={vdd} v(xcore.x7_7_q)=0
+ v(xcore.x7_8_q)={vdd} v(xcore.x7_9_q)=0 v(xcore.x7_10_q)={vdd} v(xcore.x7_11_q)=0 v(xcore.x7_12_q)={vdd} v(xcore.x7_13_q)=0 v(xcore.x7_14_q)={vdd} v(xcore.x7_15_q)=0
.ic v(xcore.x8_0_q)=0 v(xcore.x8_1_q)={vdd} v(xcore.x8_2_q)=0 v(xcore.x8_3_q)={vdd} v(xcore.x8_4_q)=0 v(xcore.x8_5_q)={vdd} v(xcore.x8_6_q)=0 v(xcore.x8_7_q)={vdd}
+ v(xcore.x8_8_q)=0 v(xcore.x8_9_q)={vdd} v(xcore.x8_10_q)=0 v(xcore.x8_11_q)={vdd} v(xcore.x8_12_q)=0 v(xcore.x8_13_q)={vdd} v(xcore.x8_14_q)=0 v(xcore.x8_15_q)={vdd}
.ic v(xcore.x9_0_q)={vdd} v(xcore.x9_1_q)=0 v(xcore.x9_2_q)={vdd} v(xcore.x9_3_q)=0 v(xcore.x9_4_q)={vdd} v(xcore.x9_5_q)=0 v(xcore.x9_6_q)={vdd} v(xcore.x9_7_q)=0
+ v(xcore.x9_8_q)={vdd} v(xcore.x9_9_q)=0 v(xcore.x9_10_q)={vdd} v(xcore.x9_11_q)=0 v(xcore.x9_12_q)={vdd} v(xcore.x9_13_q)=0 v(xcore.x9_14_q)={vdd} v(xcore.x9_15_q)=0
.ic v(xcore.x10_0_q)=0 v(xcore.x10_1_q)={vdd} v(xcore.x10_2_q)=0 v(xcore.x10_3_q)={vdd} v(xcore.x10_4_q)=0 v(xcore.x10_5_q)={vdd} v(xcore.x10_6_q)=0 v(xcore.x10_7_q)={vdd}
+ v(xcore.x10_8_q)=0 v(xcore.x10_9_q)={vdd} v(xcore.x10_10_q)=0 v(xcore.x10_11_q)={vdd} v(xcore.x10_12_q)=0 v(xcore.x10_13_q)={vdd} v(xcore.x10_14_q)=0 v(xcore.x10_15_q)={vdd}
.ic v(xcore.x11_0_q)={vdd} v(xcore.x11_1_q)=0 v(xcore.x11_2_q)={vdd} v(xcore.x11_3_q)=0 v(xcore.x11_4_q)={vdd} v(xcore.x11_5_q)=0 v(xcore.x11_6_q)={vdd} v(xcore.x11_7_q)=0
+ v(xcore.x11_8_q)={vdd} v(xcore.x11_9_q)=0 v(xcore.x11_10_q)={vdd} v(xcore.x11_11_q)=0 v(xcore.x11_12_q)={vdd} v(xcore.x11_13_q)=0 v(xcore.x11_14_q)={vdd} v(xcore.x11_15_q)=0
.ic v(xcore.x12_0_q)=0 v(xcore.x12_1_q)={vdd} v(xcore.x12_2_q)=0 v(xcore.x12_3_q)={vdd} v(xcore.x12_4_q)=0 v(xcore.x12_5_q)={vdd} v(xcore.x12_6_q)=0 v(xcore.x12_7_q)={vdd}
+ v(xcore.x12_8_q)=0 v(xcore.x12_9_q)={vdd} v(xcore.x12_10_q)=0 v(xcore.x12_11_q)={vdd} v(xcore.x12_12_q)=0 v(xcore.x12_13_q)={vdd} v(xcore.x12_14_q)=0 v(xcore.x12_15_q)={vdd}
.ic v(xcore.x13_0_q)={vdd} v(xcore.x13_1_q)=0 v(xcore.x13_2_q)={vdd} v(xcore.x13_3_q)=0 v(xcore.x13_4_q)={vdd} v(xcore.x13_5_q)=0 v(xcore.x13_6_q)={vdd} v(xcore.x13_7_q)=0
+ v(xcore.x13_8_q)={vdd} v(xcore.x13_9_q)=0 v(xcore.x13_10_q)={vdd} v(xcore.x13_11_q)=0 v(xcore.x13_12_q)={vdd} v(xcore.x13_13_q)=0 v(xcore.x13_14_q)={vdd} v(xcore.x13_15_q)=0
.ic v(xcore.x14_0_q)=0 v(xcore.x14_1_q)={vdd} v(xcore.x14_2_q)=0 v(xcore.x14_3_q)={vdd} v(xcore.x14_4_q)=0 v(xcore.x14_5_q)={vdd} v(xcore.x14_6_q)=0 v(xcore.x14_7_q)={vdd}
+ v(xcore.x14_8_q)=0 v(xcore.x14_9_q)={vdd} v(xcore.x14_10_q)=0 v(xcore.x14_11_q)={vdd} v(xcore.x14_12_q)=0 v(xcore.x14_13_q)={vdd} v(xcore.x14_14_q)=0 v(xcore.x14_15_q)={vdd}
.ic v(xcore.x15_0_q)={vdd} v(xcore.x15_1_q)=0 v(xcore.x15_2_q)={vdd} v(xcore.x15_3_q)=0 v(xcore.x15_4_q)={vdd} v(xcore.x15_5_q)=0 v(xcore.x15_6_q)={vdd} v(xcore.x15_7_q)=0
+ v(xcore.x15_8_q)={vdd} v(xcore.x15_9_q)=0 v(xcore.x15_10_q)={vdd} v(xcore.x15_11_q)=0 v(xcore.x15_12_q)={vdd} v(xcore.x15_13_q)=0 v(xcore.x15_14_q)={vdd} v(xcore.x15_15_q)=0

.control
set num_threads=1
save i(varray) v(xcore.x0_0_q) v(xcore.x0_1_q) v(xcore.x15_14_q) v(xcore.x15_15_q)
echo "leakage: standby transient of 10 ns"
tran 20p 10n

* Check that the extracted cells took and held the checkerboard
let q_low = vecmax(v(xcore.x0_0_q))
let q_high = vecmin(v(xcore.x0_1_q))
let q_low_far = vecmax(v(xcore.x15_15_q))
let q_high_far = vecmin(v(xcore.x15_14_q))
if q_low > 0.2 | q_low_far > 0.2 | q_high < 1.4 | q_high_far < 1.4
  echo "error: the checkerboard did not hold ($&q_low $&q_high $&q_low_far $&q_high_far V)"
  quit 1
end

* Average once the precharge and the cells have settled
meas tran array_current avg i(varray) from=5n to=10n
let array_ua = -1e6 * array_current
print array_ua

* Print this run's processor time
shell sh $ROOT/scripts/processor_time.sh
.endc
.end

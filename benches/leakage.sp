Bitcell array standby leakage

.include spice/bitcell_array.spice

* Supplies
Varray vdd_array 0 {vdd}
Vdrive vdd_drive 0 {vdd}

* Array and column row
* The column row is counted with the array, because its precharge devices hold the bit lines
* against cell leakage and its write stacks leak from them, and it is drawn with the core.
xarray bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd_array 0 bitcell_array
xcolumn0 bl0 blb0 pre_b wen din0 vdd_array 0 column_io
xcolumn1 bl1 blb1 pre_b wen din1 vdd_array 0 column_io
xcolumn2 bl2 blb2 pre_b wen din2 vdd_array 0 column_io
xcolumn3 bl3 blb3 pre_b wen din3 vdd_array 0 column_io
xcolumn4 bl4 blb4 pre_b wen din4 vdd_array 0 column_io
xcolumn5 bl5 blb5 pre_b wen din5 vdd_array 0 column_io
xcolumn6 bl6 blb6 pre_b wen din6 vdd_array 0 column_io
xcolumn7 bl7 blb7 pre_b wen din7 vdd_array 0 column_io
xcolumn8 bl8 blb8 pre_b wen din8 vdd_array 0 column_io
xcolumn9 bl9 blb9 pre_b wen din9 vdd_array 0 column_io
xcolumn10 bl10 blb10 pre_b wen din10 vdd_array 0 column_io
xcolumn11 bl11 blb11 pre_b wen din11 vdd_array 0 column_io
xcolumn12 bl12 blb12 pre_b wen din12 vdd_array 0 column_io
xcolumn13 bl13 blb13 pre_b wen din13 vdd_array 0 column_io
xcolumn14 bl14 blb14 pre_b wen din14 vdd_array 0 column_io
xcolumn15 bl15 blb15 pre_b wen din15 vdd_array 0 column_io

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
.ic v(xarray.x0_0.q)=0 v(xarray.x0_1.q)={vdd} v(xarray.x0_2.q)=0 v(xarray.x0_3.q)={vdd} v(xarray.x0_4.q)=0 v(xarray.x0_5.q)={vdd} v(xarray.x0_6.q)=0 v(xarray.x0_7.q)={vdd}
+ v(xarray.x0_8.q)=0 v(xarray.x0_9.q)={vdd} v(xarray.x0_10.q)=0 v(xarray.x0_11.q)={vdd} v(xarray.x0_12.q)=0 v(xarray.x0_13.q)={vdd} v(xarray.x0_14.q)=0 v(xarray.x0_15.q)={vdd}
.ic v(xarray.x1_0.q)={vdd} v(xarray.x1_1.q)=0 v(xarray.x1_2.q)={vdd} v(xarray.x1_3.q)=0 v(xarray.x1_4.q)={vdd} v(xarray.x1_5.q)=0 v(xarray.x1_6.q)={vdd} v(xarray.x1_7.q)=0
+ v(xarray.x1_8.q)={vdd} v(xarray.x1_9.q)=0 v(xarray.x1_10.q)={vdd} v(xarray.x1_11.q)=0 v(xarray.x1_12.q)={vdd} v(xarray.x1_13.q)=0 v(xarray.x1_14.q)={vdd} v(xarray.x1_15.q)=0
.ic v(xarray.x2_0.q)=0 v(xarray.x2_1.q)={vdd} v(xarray.x2_2.q)=0 v(xarray.x2_3.q)={vdd} v(xarray.x2_4.q)=0 v(xarray.x2_5.q)={vdd} v(xarray.x2_6.q)=0 v(xarray.x2_7.q)={vdd}
+ v(xarray.x2_8.q)=0 v(xarray.x2_9.q)={vdd} v(xarray.x2_10.q)=0 v(xarray.x2_11.q)={vdd} v(xarray.x2_12.q)=0 v(xarray.x2_13.q)={vdd} v(xarray.x2_14.q)=0 v(xarray.x2_15.q)={vdd}
.ic v(xarray.x3_0.q)={vdd} v(xarray.x3_1.q)=0 v(xarray.x3_2.q)={vdd} v(xarray.x3_3.q)=0 v(xarray.x3_4.q)={vdd} v(xarray.x3_5.q)=0 v(xarray.x3_6.q)={vdd} v(xarray.x3_7.q)=0
+ v(xarray.x3_8.q)={vdd} v(xarray.x3_9.q)=0 v(xarray.x3_10.q)={vdd} v(xarray.x3_11.q)=0 v(xarray.x3_12.q)={vdd} v(xarray.x3_13.q)=0 v(xarray.x3_14.q)={vdd} v(xarray.x3_15.q)=0
.ic v(xarray.x4_0.q)=0 v(xarray.x4_1.q)={vdd} v(xarray.x4_2.q)=0 v(xarray.x4_3.q)={vdd} v(xarray.x4_4.q)=0 v(xarray.x4_5.q)={vdd} v(xarray.x4_6.q)=0 v(xarray.x4_7.q)={vdd}
+ v(xarray.x4_8.q)=0 v(xarray.x4_9.q)={vdd} v(xarray.x4_10.q)=0 v(xarray.x4_11.q)={vdd} v(xarray.x4_12.q)=0 v(xarray.x4_13.q)={vdd} v(xarray.x4_14.q)=0 v(xarray.x4_15.q)={vdd}
.ic v(xarray.x5_0.q)={vdd} v(xarray.x5_1.q)=0 v(xarray.x5_2.q)={vdd} v(xarray.x5_3.q)=0 v(xarray.x5_4.q)={vdd} v(xarray.x5_5.q)=0 v(xarray.x5_6.q)={vdd} v(xarray.x5_7.q)=0
+ v(xarray.x5_8.q)={vdd} v(xarray.x5_9.q)=0 v(xarray.x5_10.q)={vdd} v(xarray.x5_11.q)=0 v(xarray.x5_12.q)={vdd} v(xarray.x5_13.q)=0 v(xarray.x5_14.q)={vdd} v(xarray.x5_15.q)=0
.ic v(xarray.x6_0.q)=0 v(xarray.x6_1.q)={vdd} v(xarray.x6_2.q)=0 v(xarray.x6_3.q)={vdd} v(xarray.x6_4.q)=0 v(xarray.x6_5.q)={vdd} v(xarray.x6_6.q)=0 v(xarray.x6_7.q)={vdd}
+ v(xarray.x6_8.q)=0 v(xarray.x6_9.q)={vdd} v(xarray.x6_10.q)=0 v(xarray.x6_11.q)={vdd} v(xarray.x6_12.q)=0 v(xarray.x6_13.q)={vdd} v(xarray.x6_14.q)=0 v(xarray.x6_15.q)={vdd}
.ic v(xarray.x7_0.q)={vdd} v(xarray.x7_1.q)=0 v(xarray.x7_2.q)={vdd} v(xarray.x7_3.q)=0 v(xarray.x7_4.q)={vdd} v(xarray.x7_5.q)=0 v(xarray.x7_6.q)={vdd} v(xarray.x7_7.q)=0
+ v(xarray.x7_8.q)={vdd} v(xarray.x7_9.q)=0 v(xarray.x7_10.q)={vdd} v(xarray.x7_11.q)=0 v(xarray.x7_12.q)={vdd} v(xarray.x7_13.q)=0 v(xarray.x7_14.q)={vdd} v(xarray.x7_15.q)=0
.ic v(xarray.x8_0.q)=0 v(xarray.x8_1.q)={vdd} v(xarray.x8_2.q)=0 v(xarray.x8_3.q)={vdd} v(xarray.x8_4.q)=0 v(xarray.x8_5.q)={vdd} v(xarray.x8_6.q)=0 v(xarray.x8_7.q)={vdd}
+ v(xarray.x8_8.q)=0 v(xarray.x8_9.q)={vdd} v(xarray.x8_10.q)=0 v(xarray.x8_11.q)={vdd} v(xarray.x8_12.q)=0 v(xarray.x8_13.q)={vdd} v(xarray.x8_14.q)=0 v(xarray.x8_15.q)={vdd}
.ic v(xarray.x9_0.q)={vdd} v(xarray.x9_1.q)=0 v(xarray.x9_2.q)={vdd} v(xarray.x9_3.q)=0 v(xarray.x9_4.q)={vdd} v(xarray.x9_5.q)=0 v(xarray.x9_6.q)={vdd} v(xarray.x9_7.q)=0
+ v(xarray.x9_8.q)={vdd} v(xarray.x9_9.q)=0 v(xarray.x9_10.q)={vdd} v(xarray.x9_11.q)=0 v(xarray.x9_12.q)={vdd} v(xarray.x9_13.q)=0 v(xarray.x9_14.q)={vdd} v(xarray.x9_15.q)=0
.ic v(xarray.x10_0.q)=0 v(xarray.x10_1.q)={vdd} v(xarray.x10_2.q)=0 v(xarray.x10_3.q)={vdd} v(xarray.x10_4.q)=0 v(xarray.x10_5.q)={vdd} v(xarray.x10_6.q)=0 v(xarray.x10_7.q)={vdd}
+ v(xarray.x10_8.q)=0 v(xarray.x10_9.q)={vdd} v(xarray.x10_10.q)=0 v(xarray.x10_11.q)={vdd} v(xarray.x10_12.q)=0 v(xarray.x10_13.q)={vdd} v(xarray.x10_14.q)=0 v(xarray.x10_15.q)={vdd}
.ic v(xarray.x11_0.q)={vdd} v(xarray.x11_1.q)=0 v(xarray.x11_2.q)={vdd} v(xarray.x11_3.q)=0 v(xarray.x11_4.q)={vdd} v(xarray.x11_5.q)=0 v(xarray.x11_6.q)={vdd} v(xarray.x11_7.q)=0
+ v(xarray.x11_8.q)={vdd} v(xarray.x11_9.q)=0 v(xarray.x11_10.q)={vdd} v(xarray.x11_11.q)=0 v(xarray.x11_12.q)={vdd} v(xarray.x11_13.q)=0 v(xarray.x11_14.q)={vdd} v(xarray.x11_15.q)=0
.ic v(xarray.x12_0.q)=0 v(xarray.x12_1.q)={vdd} v(xarray.x12_2.q)=0 v(xarray.x12_3.q)={vdd} v(xarray.x12_4.q)=0 v(xarray.x12_5.q)={vdd} v(xarray.x12_6.q)=0 v(xarray.x12_7.q)={vdd}
+ v(xarray.x12_8.q)=0 v(xarray.x12_9.q)={vdd} v(xarray.x12_10.q)=0 v(xarray.x12_11.q)={vdd} v(xarray.x12_12.q)=0 v(xarray.x12_13.q)={vdd} v(xarray.x12_14.q)=0 v(xarray.x12_15.q)={vdd}
.ic v(xarray.x13_0.q)={vdd} v(xarray.x13_1.q)=0 v(xarray.x13_2.q)={vdd} v(xarray.x13_3.q)=0 v(xarray.x13_4.q)={vdd} v(xarray.x13_5.q)=0 v(xarray.x13_6.q)={vdd} v(xarray.x13_7.q)=0
+ v(xarray.x13_8.q)={vdd} v(xarray.x13_9.q)=0 v(xarray.x13_10.q)={vdd} v(xarray.x13_11.q)=0 v(xarray.x13_12.q)={vdd} v(xarray.x13_13.q)=0 v(xarray.x13_14.q)={vdd} v(xarray.x13_15.q)=0
.ic v(xarray.x14_0.q)=0 v(xarray.x14_1.q)={vdd} v(xarray.x14_2.q)=0 v(xarray.x14_3.q)={vdd} v(xarray.x14_4.q)=0 v(xarray.x14_5.q)={vdd} v(xarray.x14_6.q)=0 v(xarray.x14_7.q)={vdd}
+ v(xarray.x14_8.q)=0 v(xarray.x14_9.q)={vdd} v(xarray.x14_10.q)=0 v(xarray.x14_11.q)={vdd} v(xarray.x14_12.q)=0 v(xarray.x14_13.q)={vdd} v(xarray.x14_14.q)=0 v(xarray.x14_15.q)={vdd}
.ic v(xarray.x15_0.q)={vdd} v(xarray.x15_1.q)=0 v(xarray.x15_2.q)={vdd} v(xarray.x15_3.q)=0 v(xarray.x15_4.q)={vdd} v(xarray.x15_5.q)=0 v(xarray.x15_6.q)={vdd} v(xarray.x15_7.q)=0
+ v(xarray.x15_8.q)={vdd} v(xarray.x15_9.q)=0 v(xarray.x15_10.q)={vdd} v(xarray.x15_11.q)=0 v(xarray.x15_12.q)={vdd} v(xarray.x15_13.q)=0 v(xarray.x15_14.q)={vdd} v(xarray.x15_15.q)=0

.control
save i(varray)
echo "leakage: standby transient of 10 ns"
tran 20p 10n

* Average once the precharge and the cells have settled
meas tran array_current avg i(varray) from=5n to=10n
let array_ua = -1e6 * array_current
print array_ua
.endc
.end

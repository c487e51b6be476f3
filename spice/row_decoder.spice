* row decoder

.subckt row_decoder a0 a1 a2 a3 acc wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd vss

* address buffers
xbuf0 a0 a0t a0c vdd vss addr_buf
xbuf1 a1 a1t a1c vdd vss addr_buf
xbuf2 a2 a2t a2c vdd vss addr_buf
xbuf3 a3 a3t a3c vdd vss addr_buf

* low predecoder, a1 a0
xlow0 a0c a1c acc low0 vdd vss nand3
xlow1 a0t a1c acc low1 vdd vss nand3
xlow2 a0c a1t acc low2 vdd vss nand3
xlow3 a0t a1t acc low3 vdd vss nand3

* high predecoder, a3 a2
xhigh0 a2c a3c acc high0 vdd vss nand3
xhigh1 a2t a3c acc high1 vdd vss nand3
xhigh2 a2c a3t acc high2 vdd vss nand3
xhigh3 a2t a3t acc high3 vdd vss nand3

* row select
xsel0 low0 high0 row0 vdd vss nor2
xsel1 low1 high0 row1 vdd vss nor2
xsel2 low2 high0 row2 vdd vss nor2
xsel3 low3 high0 row3 vdd vss nor2
xsel4 low0 high1 row4 vdd vss nor2
xsel5 low1 high1 row5 vdd vss nor2
xsel6 low2 high1 row6 vdd vss nor2
xsel7 low3 high1 row7 vdd vss nor2
xsel8 low0 high2 row8 vdd vss nor2
xsel9 low1 high2 row9 vdd vss nor2
xsel10 low2 high2 row10 vdd vss nor2
xsel11 low3 high2 row11 vdd vss nor2
xsel12 low0 high3 row12 vdd vss nor2
xsel13 low1 high3 row13 vdd vss nor2
xsel14 low2 high3 row14 vdd vss nor2
xsel15 low3 high3 row15 vdd vss nor2

* wordline drivers
xdrv0 row0 wl0 vdd vss wl_driver
xdrv1 row1 wl1 vdd vss wl_driver
xdrv2 row2 wl2 vdd vss wl_driver
xdrv3 row3 wl3 vdd vss wl_driver
xdrv4 row4 wl4 vdd vss wl_driver
xdrv5 row5 wl5 vdd vss wl_driver
xdrv6 row6 wl6 vdd vss wl_driver
xdrv7 row7 wl7 vdd vss wl_driver
xdrv8 row8 wl8 vdd vss wl_driver
xdrv9 row9 wl9 vdd vss wl_driver
xdrv10 row10 wl10 vdd vss wl_driver
xdrv11 row11 wl11 vdd vss wl_driver
xdrv12 row12 wl12 vdd vss wl_driver
xdrv13 row13 wl13 vdd vss wl_driver
xdrv14 row14 wl14 vdd vss wl_driver
xdrv15 row15 wl15 vdd vss wl_driver

.ends

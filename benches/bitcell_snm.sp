Bitcell read static noise margin

* Read condition
* The 100 ohm feeds stand in for the precharge devices and the wordline driver, and drop
* about 10 mV at the read current.
Vsupply vdd 0 {vdd}
Rwl vdd wl 100
Rbl vdd bl 100
Rblb vdd blb 100
x1 bl blb wl vdd 0 bitcell

* Butterfly forcing
* Each storage node has its own source behind a resistor that alter moves between 1 mOhm and
* 1 TOhm, so both halves of the butterfly come from the one instance and its one mismatch draw.
Vforce_q force_q 0 0
Vforce_qb force_qb 0 0
Rforce_q force_q x1.q 1e-3
Rforce_qb force_qb x1.qb 1e12

.control
set num_threads=1
save v(vdd) v(bl) v(x1.q) v(x1.qb)
let supply = @vsupply[dc]

* Force q, read qb
echo "bitcell_snm: sweeping q to $&supply V"
dc Vforce_q 0 $&supply 0.005

* Force qb, read q
echo "bitcell_snm: sweeping qb to $&supply V"
alter Rforce_q 1e12
alter Rforce_qb 1e-3
dc Vforce_qb 0 $&supply 0.005

* Read current with qb held at the rail
let last = length(v(bl)) - 1
let read_ua = 1e6 * (v(vdd)[last] - v(bl)[last]) / 100
print read_ua

* Write both halves into one plot
let q_reverse = v(x1.q)
let qb_reverse = v(x1.qb)
let q_forward = dc1.v(x1.q)
let qb_forward = dc1.v(x1.qb)
set filetype=binary
write snm.raw q_forward qb_forward q_reverse qb_reverse

* Print this run's processor time
shell sh $ROOT/scripts/processor_time.sh
.endc
.end

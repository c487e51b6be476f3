sense amplifier offset and decision time

.param vcm={vdd-0.05}
.param dwide=0.12
.param range_volts=0.12
.param rbit=5k
.param cbit=17f
.csparam vcm={vcm} dwide={dwide} range_volts={range_volts}
.csparam half={vdd/2}

* Apply the supply
vsupply vdd 0 {vdd}

* Drive iso, dummy_b and sae every 4 ns through kit gates
* As in the macro, sae is iso gated by a read enable, so iso leads sae by the two stages of the
* and2. iso falls 0.2 ns after the enable, once sae has reset the latch. The 3.1 ns until the next
* edge let bl and blb settle after a 240 mV step and the kickback of the isolated inputs, to within
* 0.2 mV at tt, where the 1.1 ns of a 500 MHz cycle left up to 3 mV.
* dummy_b falls as iso rises and rises 0.2 ns after iso has fallen, as the access control drives it.
viso iso_source 0 pulse(0 {vdd} 1n 50p 50p 0.85n 4n)
vdummy dummy_source 0 pulse({vdd} 0 1n 50p 50p 1.05n 4n)
venable enable_source 0 pulse(0 {vdd} 1n 50p 50p 0.65n 4n)
xiso_buffer iso_source 0 0 vdd vdd iso sky130_fd_sc_hd__buf_2
xdummy_buffer dummy_source 0 0 vdd vdd dummy_b sky130_fd_sc_hd__buf_2
xenable_buffer enable_source 0 0 vdd vdd enable sky130_fd_sc_hd__buf_2
xsae_gate iso enable 0 0 vdd vdd sae sky130_fd_sc_hd__and2_2

* Model the bit lines
* Every run starts with a decision at -dwide, which leaves the output latch low and the amplifier's
* tail as a read leaves it (near 1.1 V at tt, against 1.38 V at the operating point). From 2.3 ns
* the lines follow vbl and vblb, whose levels the control block sets before each run, and from
* 6.3 ns they are back at -dwide.
* The 5 kohm and 17 fF let the charge of the isolated inputs show on bl and blb when they reconnect.
vbl bl_level 0 {vcm}
vblb blb_level 0 {vcm}
vcondition condition 0 pwl(0 1 2.2n 1 2.3n 0 6.2n 0 6.3n 1)
bbl bl_source 0 v=v(condition)*(vcm-dwide/2) + (1-v(condition))*v(bl_level)
bblb blb_source 0 v=v(condition)*(vcm+dwide/2) + (1-v(condition))*v(blb_level)
rbl bl_source bl {rbit}
rblb blb_source blb {rbit}
cbl bl 0 {cbit}
cblb blb 0 {cbit}

* Hold the input precharge off
* The bit-line sources stand for lines during a read, when pre_b is high in the macro.
vprecharge pre_b 0 {vdd}

* Load the amplifier with a kit buffer and wire
xdut bl blb iso dummy_b sae pre_b dout vdd 0 sense_amp
xload dout 0 0 vdd vdd load_out sky130_fd_sc_hd__buf_2
cwire dout 0 5f

* Start the output latch low
* The held state pulls the threshold toward itself by about 3 mV, so each step of the search is a
* transient of its own from this state.
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

* Tighten reltol because a decision turns on a fraction of a millivolt.
.option reltol=1e-4

.control
set num_threads=1
save v(sae) v(dout) v(xdut.set_n) v(xdut.reset_n)

* Search for the offset
* Eight halvings of the 240 mV range leave 0.94 mV, and the middle of the last interval is printed,
* so the figure lies within 0.47 mV of the threshold. The bounds are held as whole steps of 0.94 mV
* because ngspice keeps six digits when it puts a number into a variable.
* Each search step scores the second decision of its transient. dout is read at 6.9 ns, after sae
* has fallen at every corner (6.15 ns at ss) and before the next iso edge, and a level between 10%
* and 90% of the supply is a decision that did not resolve.
* The time step is capped at 25 ps. A 5 ps cap gave the same offsets for 30 samples at tt, and
* decision times within 1.4 ps, for three times the run time.
echo "searching -120 to +120 mV in eight decisions"
set low = 0
set high = 256
set step = 1
set resolved = 1
repeat 8
  let middle = ($low + $high) / 2
  let difference = (middle / 128 - 1) * range_volts
  let bl_volts = vcm + difference / 2
  let blb_volts = vcm - difference / 2
  alter vbl dc = bl_volts
  alter vblb dc = blb_volts
  tran 5p 6.9n 0 25p
  let level = v(dout)[length(v(dout)) - 1] / half
  echo "decision $step at $&difference V gives dout at $&level of half the supply"
  if level > 1.8
    set high = "$&middle"
  else
    if level < 0.2
      set low = "$&middle"
    else
      echo "error: decision $step left dout between 10% and 90% of the supply"
      set resolved = 0
      break
    end
  end
  let next = $step + 1
  set step = "$&next"
  destroy all
end

* Print the offset
* A search whose every decision went one way ends within 0.94 mV of the range's edge, and the
* offset may lie beyond it.
if $resolved = 1
  if $low = 0 or $high = 256
    echo "error: the search reached the edge of the -120 to +120 mV range"
  else
    let offset_mv = (($low + $high) / 256 - 1) * range_volts * 1000
    echo "offset_mv = $&offset_mv"
  end
end

* Time two full-swing decisions
echo "timing the decisions at +-dwide"
let bl_volts = vcm + dwide / 2
let blb_volts = vcm - dwide / 2
alter vbl dc = bl_volts
alter vblb dc = blb_volts
tran 5p 10n 0 25p
let t_rise_sae = 0
let t_rise_latch = 0
let t_rise_out = 0
meas tran t_rise_sae when v(sae)=$&half rise=1 td=4.5n
meas tran t_rise_latch when v(xdut.set_n)=$&half fall=1 td=4.5n
meas tran t_rise_out when v(dout)=$&half rise=1 td=4.5n
let t_fall_sae = 0
let t_fall_latch = 0
let t_fall_out = 0
meas tran t_fall_sae when v(sae)=$&half rise=1 td=8.5n
meas tran t_fall_latch when v(xdut.reset_n)=$&half fall=1 td=8.5n
meas tran t_fall_out when v(dout)=$&half fall=1 td=8.5n
if t_fall_out > t_fall_sae and t_fall_sae > 0 and t_rise_out > t_rise_sae and t_rise_sae > 0
  let fall_ps = (t_fall_out - t_fall_sae) * 1e12
  let rise_ps = (t_rise_out - t_rise_sae) * 1e12
  let sae_to_dout_ps = fall_ps
  if rise_ps > fall_ps
    let sae_to_dout_ps = rise_ps
  end
  echo "sae_to_dout_fall_ps = $&fall_ps"
  echo "sae_to_dout_rise_ps = $&rise_ps"
  echo "sae_to_dout_ps = $&sae_to_dout_ps"
else
  echo "error: a full-swing decision did not reach dout"
end
if t_fall_latch > t_fall_sae and t_rise_latch > t_rise_sae
  let latch_fall_ps = (t_fall_latch - t_fall_sae) * 1e12
  let latch_rise_ps = (t_rise_latch - t_rise_sae) * 1e12
  let sae_to_latch_ps = latch_fall_ps
  if latch_rise_ps > latch_fall_ps
    let sae_to_latch_ps = latch_rise_ps
  end
  echo "sae_to_latch_ps = $&sae_to_latch_ps"
else
  echo "error: a full-swing decision did not reach the latch"
end

* Print this run's processor time
shell sh $ROOT/scripts/processor_time.sh
.endc

.end

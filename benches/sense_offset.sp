sense amplifier offset and decision time

.param vcm={vdd-0.05}
.param dmax=0.04 dwide=0.12
.param rbit=5k
.param cbit=17f
.csparam half={vdd/2}

* Apply the supply
vsupply vdd 0 {vdd}

* Drive iso and sae at 500 MHz through kit gates
* As in the macro, sae is iso gated by a read enable, so iso leads sae by the two stages of the
* and2. iso falls 0.2 ns after the enable, once sae has reset the latch, and the 1.1 ns until the
* next edge lets bl and blb settle after the isolated inputs reconnect.
viso iso_source 0 pulse(0 {vdd} 1n 50p 50p 0.85n 2n)
venable enable_source 0 pulse(0 {vdd} 1n 50p 50p 0.65n 2n)
xiso_buffer iso_source 0 0 vdd vdd iso sky130_fd_sc_hd__buf_2
xenable_buffer enable_source 0 0 vdd vdd enable sky130_fd_sc_hd__buf_2
xsae_gate iso enable 0 0 vdd vdd sae sky130_fd_sc_hd__and2_2

* Model the bit lines
* Ramp the differential from -dmax to +dmax over 100 ns, then step it twice for two full-swing decisions.
* With 50 decisions on the ramp each reads 1.6 mV more than the last, which adds 0.46 mV rms to a sigma of
* about 5 mV. Outside it the ramp runs on to +-dwide in 16 mV steps, so that a latch with more than 40 mV of
* offset still gives a figure (one sample of the planted latch fault read over 40 mV at ff).
* The 5 kohm and 17 fF let the charge of the isolated inputs show on bl and blb when they reconnect.
vbl bl_source 0 pwl(0 {vcm-dwide/2} 10n {vcm-dwide/2} 20n {vcm-dmax/2} 120n {vcm+dmax/2} 130n {vcm+dwide/2}
+ 140.2n {vcm+dwide/2} 140.3n {vcm-dwide/2} 144.2n {vcm-dwide/2} 144.3n {vcm+dwide/2})
vblb blb_source 0 pwl(0 {vcm+dwide/2} 10n {vcm+dwide/2} 20n {vcm+dmax/2} 120n {vcm-dmax/2} 130n {vcm-dwide/2}
+ 140.2n {vcm-dwide/2} 140.3n {vcm+dwide/2} 144.2n {vcm+dwide/2} 144.3n {vcm-dwide/2})
rbl bl_source bl {rbit}
rblb blb_source blb {rbit}
cbl bl 0 {cbit}
cblb blb 0 {cbit}

* Load the amplifier with a kit buffer and wire
xdut bl blb iso sae dout vdd 0 sense_amp
xload dout 0 0 vdd vdd load_out sky130_fd_sc_hd__buf_2
cwire dout 0 5f

* Start the output latch low
* The held state pulls the threshold toward itself by about 3 mV, so every sample starts from the same state.
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

* Tighten reltol because a decision turns on a fraction of a millivolt.
.option reltol=1e-4

.control
save v(bl_source) v(blb_source) v(bl) v(blb) v(iso) v(sae) v(dout) v(xdut.set_n) v(xdut.reset_n)
echo "running the 148 ns ramp"
* A bare tran 5p would cap the step at 5 ps through the quiet half-cycles, at 2.4 times the run time for the
* same offsets (30 samples at tt agreed within 0.001 mV), so the cap is 25 ps.
tran 5p 148n 0 25p

* Find the first rising dout edge of the ramp
echo "finding the offset"
let t_up = 0
meas tran t_up when v(dout)=$&half rise=1 td=10n
if t_up > 10e-9
  let t_search = t_up - 1n
  let t_edge = 0
  meas tran t_edge when v(sae)=$&half rise=1 td=$&t_search
  if t_edge > t_search
    let difference = v(bl_source) - v(blb_source)
    let d_edge = 1
    meas tran d_edge find difference at=$&t_edge
    if abs(d_edge) < 0.5
      let offset_mv = d_edge * 1000
      echo "offset_mv = $&offset_mv"
    else
      echo "error: no differential found at the sae edge"
    end
  else
    echo "error: no sae edge before the dout edge"
  end
else
  echo "error: dout never rose during the ramp"
end

* Time the two full-swing decisions
echo "timing the decisions at +-dwide"
let t_fall_sae = 0
let t_fall_out = 0
let t_fall_latch = 0
meas tran t_fall_sae when v(sae)=$&half rise=1 td=140.5n
meas tran t_fall_latch when v(xdut.reset_n)=$&half fall=1 td=140.5n
meas tran t_fall_out when v(dout)=$&half fall=1 td=140.5n
let t_rise_sae = 0
let t_rise_out = 0
let t_rise_latch = 0
meas tran t_rise_sae when v(sae)=$&half rise=1 td=144.5n
meas tran t_rise_latch when v(xdut.set_n)=$&half fall=1 td=144.5n
meas tran t_rise_out when v(dout)=$&half rise=1 td=144.5n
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
.endc

.end

seisense model currents, one bitcell reading a stored 1 through blb

* The model bench puts the corner's models and cells ahead of this body, and sets the ranges below from the
* transistor read of the same corner.
.param g_low=-0.2 g_high=0.25 g_step=0.05
.param delta_low=0 delta_high=0.3 delta_step=0.03
.param wordline_low=0.45 levels=9
.param swing=0.4 storage_bias=0.1
.csparam vdd_level=vdd
.csparam g_low=g_low
.csparam g_high=g_high
.csparam g_step=g_step
.csparam delta_low=delta_low
.csparam delta_high=delta_high
.csparam delta_step=delta_step
.csparam wordline_low=wordline_low
.csparam levels=levels
.csparam swing=swing
.csparam storage_bias=storage_bias

* Node G, and the storage node qb held at delta above it
* qb is forced through its own source, so that the access current flows in vblb and the
* drive current is the access current less the current in vdelta.
vsupply vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 {vdd}
vg g 0 0
vdelta xcell.qb g dc 0.1 ac 0
xcell bl blb wl vdd g bitcell

.control
set num_threads=1
set filetype=binary
set appendwrite

* Sweep qb and G at each wordline level
let index = 0
while index < levels
  let level = wordline_low + index*(vdd_level - wordline_low)/(levels - 1)
  alter vwl dc = level
  dc vdelta $&delta_low $&delta_high $&delta_step vg $&g_low $&g_high $&g_step
  write model_currents.raw v(wl) v(g) v(xcell.qb) v(blb) i(vblb) i(vdelta)
  let index = index + 1
end

* Sweep the falling bit line at the full wordline
alter vwl dc = vdd_level
let index = 0
while index < 5
  let level = vdd_level - index*swing/4
  alter vblb dc = level
  dc vdelta $&delta_low $&delta_high $&delta_step vg $&g_low $&g_high $&g_step
  write model_bitline.raw v(wl) v(g) v(xcell.qb) v(blb) i(vblb) i(vdelta)
  let index = index + 1
end
alter vblb dc = vdd_level

* Take the storage node capacitance at read bias
alter vdelta dc = $&storage_bias
alter @vdelta[acmag] = 1
ac lin 1 100meg 100meg
let c_storage_ff = -imag(i(vdelta))/(2*pi*100e6)*1e15
if c_storage_ff <= 0
  echo "error: storage node capacitance came out at $&c_storage_ff fF"
  quit 1
end
print c_storage_ff
.endc

.end

Linear access and drive currents written as a model-bench sweep

* The access current is 80 uA*wl/1.8 - 130 uA/V*qb + 20 uA/V*g + 5 uA/V*(blb - 1.8),
* the drive current 900 uA/V*(qb - g), with the node names of the model bench's bitcell sweep.
vblb blb 0 1.8
vwl wl 0 1.8
vg g 0 0
vdelta xcell.qb g 0.1
baccess blb xcell.qb i=80u*v(wl)/1.8 - 130u*v(xcell.qb) + 20u*v(g) + 5u*(v(blb) - 1.8)
bdrive xcell.qb g i=900u*(v(xcell.qb) - v(g))

.control
set num_threads=1
set filetype=binary
set appendwrite
alter vwl dc = 0.9
dc vdelta 0 0.1 0.02 vg -0.1 0.2 0.05
write sweep.raw v(wl) v(g) v(xcell.qb) v(blb) i(vblb) i(vdelta)
alter vwl dc = 1.8
dc vdelta 0 0.1 0.02 vg -0.1 0.2 0.05
write sweep.raw v(wl) v(g) v(xcell.qb) v(blb) i(vblb) i(vdelta)
alter vblb dc = 1.5
dc vdelta 0 0.1 0.02 vg -0.1 0.2 0.05
write bitline.raw v(wl) v(g) v(xcell.qb) v(blb) i(vblb) i(vdelta)
alter vblb dc = 1.8
dc vdelta 0 0.1 0.02 vg -0.1 0.2 0.05
write bitline.raw v(wl) v(g) v(xcell.qb) v(blb) i(vblb) i(vdelta)
.endc

.end

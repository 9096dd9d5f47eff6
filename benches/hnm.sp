porcim bitcell hold noise margin

vdd vdd 0 {vdd}
vwl wl 0 0
vbl bl 0 {vdd}
vblb blb 0 {vdd}
val al 0 0
x1 wl bl blb al d vdd 0 porcim_bitcell
cd d 0 25f

* each half-cell is swept with the other output opened through 1e15 ohm
vq force_q 0 0
vqb force_qb 0 0
rq force_q x1.q 1e-3
rqb force_qb x1.qb 1e15

.control
op
let top = v(vdd)
set top = $&top
dc vq 0 $top 2m
wrdata hnm_q.txt v(x1.qb)
alter rq = 1e15
alter rqb = 1e-3
dc vqb 0 $top 2m
wrdata hnm_qb.txt v(x1.q)
.endc
.end

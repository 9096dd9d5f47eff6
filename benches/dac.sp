porcim threshold dac: taps through the mux and full-range settling

vdd vdd 0 {vdd}
vref vref 0 {vref}
xrsrc vref vref_i 0 rppd w=1u l=3.6u b=0
xdac th0 th1 th2 th3 th4 th5 vref_i vth vdd 0 porcim_dac

* code bits for the dc taps
* the b sources count in gray code and move the one changing bit in quarter steps, because a full-swing
* input step costs the mos models over 100 newton iterations at one point. they sit at 0 in the transient.
.func bit(n, weight) = floor(n / weight + 1e-6) - 2 * floor(n / (2 * weight) + 1e-6)
.func gray(n, weight) = bit(n, weight) + bit(n, 2 * weight) - 2 * bit(n, weight) * bit(n, 2 * weight)
.func level(x, weight) = gray(floor(x + 1e-6), weight) + (gray(floor(x + 1e-6) + 1, weight) - gray(floor(x + 1e-6), weight)) * (x - floor(x + 1e-6))
vindex index 0 0
bbit0 c0 0 v = {vdd} * level(v(index), 1)
bbit1 c1 0 v = {vdd} * level(v(index), 2)
bbit2 c2 0 v = {vdd} * level(v(index), 4)
bbit3 c3 0 v = {vdd} * level(v(index), 8)
bbit4 c4 0 v = {vdd} * level(v(index), 16)
bbit5 c5 0 v = {vdd} * level(v(index), 32)

* steps in the transient: code 0, 63 at 1 ns, 0 at 16 ns, 32 at 31 ns
vstep0 s0 c0 pwl(0 0 1n 0 1.1n {vdd} 16n {vdd} 16.1n 0)
vstep1 s1 c1 pwl(0 0 1n 0 1.1n {vdd} 16n {vdd} 16.1n 0)
vstep2 s2 c2 pwl(0 0 1n 0 1.1n {vdd} 16n {vdd} 16.1n 0)
vstep3 s3 c3 pwl(0 0 1n 0 1.1n {vdd} 16n {vdd} 16.1n 0)
vstep4 s4 c4 pwl(0 0 1n 0 1.1n {vdd} 16n {vdd} 16.1n 0)
vstep5 s5 c5 pwl(0 0 1n 0 1.1n {vdd} 16n {vdd} 16.1n 0 31n 0 31.1n {vdd})
xrs0 s0 th0 0 rppd w=0.5u l=2u b=0
xrs1 s1 th1 0 rppd w=0.5u l=2u b=0
xrs2 s2 th2 0 rppd w=0.5u l=2u b=0
xrs3 s3 th3 0 rppd w=0.5u l=2u b=0
xrs4 s4 th4 0 rppd w=0.5u l=2u b=0
xrs5 s5 th5 0 rppd w=0.5u l=2u b=0

* comparator as the load, held in reset
vline lines 0 {vref/2}
xrline lines line 0 rppd w=0.5u l=20u b=0
xcline line 0 cap_cmim w=17u l=17u
xrclk 0 cmpclk 0 rppd w=0.5u l=2u b=0
xcmp line vth cmpclk dout vdd 0 porcim_cmp

.control
shell rm -f dac_taps.txt dac_step.txt
save v(vth) v(vref_i) i(vref) v(th0) v(th1) v(th2) v(th3) v(th4) v(th5)
dc vindex 0 63 0.25
wrdata dac_taps.txt v(vth) v(vref_i) i(vref) v(th0) v(th1) v(th2) v(th3) v(th4) v(th5)

save v(vth) v(th0) v(th1) v(th2) v(th3) v(th4) v(th5)
tran 0.2n 46n
wrdata dac_step.txt v(vth) v(th0) v(th1) v(th2) v(th3) v(th4) v(th5)
.endc
.end

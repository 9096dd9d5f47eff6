porcim compute array alone: 17 line levels, one share cycle each, driven as in the column

* supplies and the reference, loaded by the threshold string's 64 units (10.3 kOhm)
vvdd vdd 0 {vdd}
vvss vss 0 0
vvref vref_pin 0 {vref}
xrsrc vref_pin vref vss rppd w=1u l=3.6u b=0
xstring7 vref s7 vss string_eighth
xstring6 s7 s6 vss string_eighth
xstring5 s6 s5 vss string_eighth
xstring4 s5 s4 vss string_eighth
xstring3 s4 s3 vss string_eighth
xstring2 s3 s2 vss string_eighth
xstring1 s2 s1 vss string_eighth
xstring0 s1 vss vss string_eighth

.subckt string_eighth top bottom vss
xr7 top n6 vss rppd w=4u l=2.2u b=0
xr6 n6 n5 vss rppd w=4u l=2.2u b=0
xr5 n5 n4 vss rppd w=4u l=2.2u b=0
xr4 n4 n3 vss rppd w=4u l=2.2u b=0
xr3 n3 n2 vss rppd w=4u l=2.2u b=0
xr2 n2 n1 vss rppd w=4u l=2.2u b=0
xr1 n1 n0 vss rppd w=4u l=2.2u b=0
xr0 n0 bottom vss rppd w=4u l=2.2u b=0
.ends

* row driver pull-up and pull-down of AL, then the bitcell read port holding a one
.subckt row a d vref vdd vss
xinb act_b a vss vss sg13_lv_nmos w=0.3u l=0.13u
xipb act_b a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xin act act_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xip act act_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpu vref act al vss sg13_lv_nmos w=2u l=0.5u
xpd al act_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xm7 al vdd d vss sg13_lv_nmos w=1u l=0.5u
xm8 d vss vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends

* one warm-up cycle at count 0, then counts 0 to 16 in cycles 1 to 17 of 18 ns
* row i turns on in cycle i + 2, during the compute phase
va0 a0_src 0 pwl(0 0 36.5n 0 36.7n {vdd})
va1 a1_src 0 pwl(0 0 54.5n 0 54.7n {vdd})
va2 a2_src 0 pwl(0 0 72.5n 0 72.7n {vdd})
va3 a3_src 0 pwl(0 0 90.5n 0 90.7n {vdd})
va4 a4_src 0 pwl(0 0 108.5n 0 108.7n {vdd})
va5 a5_src 0 pwl(0 0 126.5n 0 126.7n {vdd})
va6 a6_src 0 pwl(0 0 144.5n 0 144.7n {vdd})
va7 a7_src 0 pwl(0 0 162.5n 0 162.7n {vdd})
va8 a8_src 0 pwl(0 0 180.5n 0 180.7n {vdd})
va9 a9_src 0 pwl(0 0 198.5n 0 198.7n {vdd})
va10 a10_src 0 pwl(0 0 216.5n 0 216.7n {vdd})
va11 a11_src 0 pwl(0 0 234.5n 0 234.7n {vdd})
va12 a12_src 0 pwl(0 0 252.5n 0 252.7n {vdd})
va13 a13_src 0 pwl(0 0 270.5n 0 270.7n {vdd})
va14 a14_src 0 pwl(0 0 288.5n 0 288.7n {vdd})
va15 a15_src 0 pwl(0 0 306.5n 0 306.7n {vdd})
xra0 a0_src a0 vss rppd w=0.5u l=2u b=0
xra1 a1_src a1 vss rppd w=0.5u l=2u b=0
xra2 a2_src a2 vss rppd w=0.5u l=2u b=0
xra3 a3_src a3 vss rppd w=0.5u l=2u b=0
xra4 a4_src a4 vss rppd w=0.5u l=2u b=0
xra5 a5_src a5 vss rppd w=0.5u l=2u b=0
xra6 a6_src a6 vss rppd w=0.5u l=2u b=0
xra7 a7_src a7 vss rppd w=0.5u l=2u b=0
xra8 a8_src a8 vss rppd w=0.5u l=2u b=0
xra9 a9_src a9 vss rppd w=0.5u l=2u b=0
xra10 a10_src a10 vss rppd w=0.5u l=2u b=0
xra11 a11_src a11 vss rppd w=0.5u l=2u b=0
xra12 a12_src a12 vss rppd w=0.5u l=2u b=0
xra13 a13_src a13 vss rppd w=0.5u l=2u b=0
xra14 a14_src a14 vss rppd w=0.5u l=2u b=0
xra15 a15_src a15 vss rppd w=0.5u l=2u b=0
xrow0 a0 d0 vref vdd vss row
xrow1 a1 d1 vref vdd vss row
xrow2 a2 d2 vref vdd vss row
xrow3 a3 d3 vref vdd vss row
xrow4 a4 d4 vref vdd vss row
xrow5 a5 d5 vref vdd vss row
xrow6 a6 d6 vref vdd vss row
xrow7 a7 d7 vref vdd vss row
xrow8 a8 d8 vref vdd vss row
xrow9 a9 d9 vref vdd vss row
xrow10 a10 d10 vref vdd vss row
xrow11 a11 d11 vref vdd vss row
xrow12 a12 d12 vref vdd vss row
xrow13 a13 d13 vref vdd vss row
xrow14 a14 d14 vref vdd vss row
xrow15 a15 d15 vref vdd vss row

* compute until 7 ns, CS ramp from the gate driver, reset off at 10.3 ns, share from 10.8 to 16.5 ns
vcsf csf_src 0 pulse(0 {vdd} 7n 0.2n 0.2n 10.5n 18n)
xrcsf csf_src csf vss rppd w=0.5u l=2u b=0
* the gate driver as netlisted from its schematic; this configuration judges the array alone, and a
* listed schematic leaf would leave its row met on the schematic only
.include $ROOT/build/porcim_gdrv.spice
xgate csf cs vdd vss porcim_gdrv

* CS also drives the phase generator's CS-low detector, its pair device and two gates
xdetpair vdd cs vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2
xdetcs vdd cs vdd vdd sg13_lv_pmos w=1u l=0.13u
xarmcs vss cs vss vss sg13_lv_nmos w=0.3u l=0.13u
vrstl rstl_src 0 pulse({vdd} 0 10.3n 0.2n 0.2n 6.4n 18n)
xrrstl rstl_src rstl vss rppd w=0.5u l=2u b=0
vrun run_src 0 pulse({vdd} 0 10.8n 0.2n 0.2n 5.5n 18n)
xrrun run_src run vss rppd w=0.5u l=2u b=0

* the phase generator's share stage, RSTL delayed by two inverters
xpdelaya rstl_b rstl vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xndelaya rstl_b rstl vss vss sg13_lv_nmos w=0.15u l=0.13u
xpdelayb rstl_late rstl_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xndelayb rstl_late rstl_b vss vss sg13_lv_nmos w=0.15u l=1u
xmnsha sh rstl_late vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnshb sh run vss vss sg13_lv_nmos w=0.8u l=0.13u
xmpsha sh_stack run vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmpshb sh rstl_late sh_stack vdd sg13_lv_pmos w=1.5u l=0.13u

* the array, and the comparator's input transistor with its drain held low by the reset
xarray d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 cl cs sh rstl vss porcim_carray
xinput vss cl vss vdd sg13_lv_pmos w=16u l=0.3u ng=4

.save v(cl) v(vref) v(cs) v(sh) v(csf)
.tran 0.5n 324n

.control
run

* the line 0.25 ns before the share stage starts to close, in cycles 1 to 17
echo "# count volts" > carray.txt
let cycle = 1
while cycle < 18
  let count = cycle - 1
  let when = cycle * 18e-9 + 16.25e-9
  let level = -1
  meas tran level find v(cl) at=$&when
  echo "$&count $&level" >> carray.txt
  let cycle = cycle + 1
end
meas tran vref_i avg v(vref) from=0 to=324n
.endc
.end

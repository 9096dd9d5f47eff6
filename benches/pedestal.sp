porcim pedestal: each unit's step as its compute switch opens, at vref_i and at ground, in the column
.include column_drive.spice

* an idle cycle, every row written with ones, then count 16 (every unit at vref_i) and count 0
.model pedestal_vectors d_source(input_file="$ROOT/benches/pedestal.vec")
avectors [a0_d a1_d a2_d a3_d a4_d a5_d a6_d a7_d a8_d a9_d a10_d a11_d a12_d a13_d a14_d a15_d wls0_d wls1_d wls2_d wls3_d wls4_d wls5_d wls6_d wls7_d wls8_d wls9_d wls10_d wls11_d wls12_d wls13_d wls14_d wls15_d wen_d din_d th0_d th1_d th2_d th3_d th4_d th5_d] pedestal_vectors

.save v(vdd) v(xcol.csf) v(xcol.cs) v(xcol.sh)
+ v(xcol.d0) v(xcol.d1) v(xcol.d2) v(xcol.d3) v(xcol.d4) v(xcol.d5) v(xcol.d6) v(xcol.d7)
+ v(xcol.d8) v(xcol.d9) v(xcol.d10) v(xcol.d11) v(xcol.d12) v(xcol.d13) v(xcol.d14) v(xcol.d15)
+ v(xcol.xarray.t0) v(xcol.xarray.t1) v(xcol.xarray.t2) v(xcol.xarray.t3) v(xcol.xarray.t4) v(xcol.xarray.t5)
+ v(xcol.xarray.t6) v(xcol.xarray.t7) v(xcol.xarray.t8) v(xcol.xarray.t9) v(xcol.xarray.t10) v(xcol.xarray.t11)
+ v(xcol.xarray.t12) v(xcol.xarray.t13) v(xcol.xarray.t14) v(xcol.xarray.t15)
.tran 0.1n 80n

.control
run

* each unit from the CSF rise, where the ramp starts, to the SH rise, where the share begins
set data = pedestal.dat
echo "run unit before after driven" > $data
let half = 0.5 * v(vdd)[0]
let early = 0.1 * v(vdd)[0]
foreach pass 2 3
  if $pass = 2
    set run = vref
  else
    set run = ground
  end
  let from = $pass * 20e-9
  let to = from + 20e-9
  let start = -99
  let stop = -99
  meas tran start when v(xcol.csf)=$&half rise=1 from=$&from to=$&to
  meas tran stop when v(xcol.sh)=$&early rise=1 from=$&from to=$&to
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let t_before = -99
    let t_after = -99
    let d_before = -99
    meas tran t_before find v(xcol.xarray.t$i) at=$&start
    meas tran t_after find v(xcol.xarray.t$i) at=$&stop
    meas tran d_before find v(xcol.d$i) at=$&start
    echo "$run $i $&t_before $&t_after $&d_before" >> $data
  end
  let cs_end = -99
  meas tran cs_end find v(xcol.cs) at=$&stop
  echo "cs $run $&cs_end" >> $data
  let t_high = -99
  let t_low = -99
  let t_end = -99
  meas tran t_high when v(xcol.cs)=0.7 fall=1 from=$&start to=$&to
  meas tran t_low when v(xcol.cs)=0.3 fall=1 from=$&start to=$&to
  meas tran t_end when v(xcol.cs)=0.05 fall=1 from=$&start to=$&to
  echo "ramp $run $&start $&t_high $&t_low $&t_end" >> $data
end
.endc

.end

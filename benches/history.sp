porcim line levels after count 0 and after count 16
.include column_drive.spice

* an idle cycle, every row written with ones, then each count once after count 0 and once after count 16
.model history_vectors d_source(input_file="$ROOT/benches/history.vec")
avectors [a0_d a1_d a2_d a3_d a4_d a5_d a6_d a7_d a8_d a9_d a10_d a11_d a12_d a13_d a14_d a15_d wls0_d wls1_d wls2_d wls3_d wls4_d wls5_d wls6_d wls7_d wls8_d wls9_d wls10_d wls11_d wls12_d wls13_d wls14_d wls15_d wen_d din_d th0_d th1_d th2_d th3_d th4_d th5_d] history_vectors

* trap without a step cap stopped with timestep too small at 928 ns at ff. with the levels bench's
* 0.1 ns cap it runs through, 0.0239 LSB against 0.0231 under gear at reltol 1e-4, in under half the time

.save v(vdd) v(VREF) v(xcol.cl) v(xcol.cmpclk)
.tran 0.5n 1.401u 0 0.1n

.control
run

* the line and vref_i just before each comparator clock rise, in its own cycle
* the first cycle after power-up can carry no decision, the second only writes
let cycle = 2
let early = 0.1 * v(vdd)[0]
echo "# cycle volts reference" > history.txt
while cycle < 70
  let start = cycle * 20e-9 + 1e-9
  let stop = start + 19.05e-9
  let edge = -1
  meas tran edge when v(xcol.cmpclk)=$&early rise=1 from=$&start to=$&stop
  if edge > 0
    meas tran level find v(xcol.cl) at=$&edge
    meas tran reference find v(VREF) at=$&edge
    echo "$&cycle $&level $&reference" >> history.txt
  else
    echo "$&cycle no-decision" >> history.txt
  end
  let cycle = cycle + 1
end
.endc
.end

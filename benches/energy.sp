porcim energy per operation
.include energy_drive.spice

* an idle cycle, every row written with ones, then seventeen operations that each write a row, move the
* code and change the activations, the same seventeen without the write, and four at full activity
.model energy_vectors d_source(input_file="$ROOT/benches/energy.vec")
avectors [a0_d a1_d a2_d a3_d a4_d a5_d a6_d a7_d a8_d a9_d a10_d a11_d a12_d a13_d a14_d a15_d wls0_d wls1_d wls2_d wls3_d wls4_d wls5_d wls6_d wls7_d wls8_d wls9_d wls10_d wls11_d wls12_d wls13_d wls14_d wls15_d wen_d din_d th0_d th1_d th2_d th3_d th4_d th5_d] energy_vectors

.save v(vdd) v(vref_src) i(vdd) i(vref)
* a 0.2 ns step cap, as in the function bench
.tran 0.5n 840n 0 0.2n

.control
run

* the supply, which also feeds the input and clock buffers, and the reference
let power = -v(vdd) * i(vdd) - v(vref_src) * i(vref)
meas tran written integ power from=40n to=380n
meas tran unwritten integ power from=380n to=720n
meas tran busiest integ power from=760n to=840n
let energy_pj = written / 17 * 1e12
let energy_nowrite_pj = unwritten / 17 * 1e12
let energy_max_pj = busiest / 4 * 1e12
print energy_pj energy_nowrite_pj energy_max_pj
.endc
.end

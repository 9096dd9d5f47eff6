porcim write with DIN early and the old row select late
.include column_drive.spice

* row 3 holds a 1, then a write of a 0 into row 4 whose DIN moves 0.7 ns before its WLS
.model skew_vectors d_source(input_file="$ROOT/benches/write_skew.vec")
avectors [a0_d a1_d a2_d a3_d a4_d a5_d a6_d a7_d a8_d a9_d a10_d a11_d a12_d a13_d a14_d a15_d wls0_d wls1_d wls2_d wls3_d wls4_d wls5_d wls6_d wls7_d wls8_d wls9_d wls10_d wls11_d wls12_d wls13_d wls14_d wls15_d wen_d din_d th0_d th1_d th2_d th3_d th4_d th5_d] skew_vectors

.save v(vdd) v(CLK) v(WLS3) v(WLS4) v(DIN) v(xcol.wlp) v(xcol.xcell3.q) v(xcol.xcell4.q)
.tran 0.1n 100n

.control
run

let half = 0.5 * v(vdd)[0]
let clock = -1
let pulse = -1
let old_off = -1
let kept = -1
let written = -1
meas tran clock when v(CLK)=$&half rise=1 from=59n to=61n
meas tran pulse when v(xcol.wlp)=$&half rise=1 from=60n to=80n
meas tran old_off when v(WLS3)=$&half fall=1 from=60n to=80n
meas tran kept find v(xcol.xcell3.q) at=95n
meas tran written find v(xcol.xcell4.q) at=95n
let ok = 0
if kept > 0.9 * v(vdd)[0]
  if written < 0.1 * v(vdd)[0]
    if pulse > old_off
      let ok = 1
    end
  end
end
let wlp_start_ns = (pulse - clock) * 1e9
let select_margin_ns = (pulse - old_off) * 1e9
print ok wlp_start_ns select_margin_ns kept written
.endc
.end

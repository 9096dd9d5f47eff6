porcim noise estimates: rppd thermal noise, a unit's sampled kT/C and the comparator's input pair

* ngspice has no periodic noise analysis and its devices are silent in transient, so each figure here is
* an estimate from .noise on a network held in one phase of the cycle
.option sparse

vdd vdd 0 {vdd}

* rppd: one threshold string unit into 1 pF, its low-frequency density against 4kTR of a copy at 0.25 V
vstring string_in 0 dc 0 ac 1
xunit string_in string_out 0 rppd w=4u l=2.2u b=0
cstring string_out 0 1p
vcopy copy_in 0 dc 0.25
xcopy copy_in 0 0 rppd w=4u l=2.2u b=0

* compute phase: one unit charged through its compute switch from a stiff vref
vunit unit_in 0 dc {vref} ac 1
xcompute unit_in vdd unit_top 0 sg13_lv_nmos w=0.3u l=0.5u
xcap unit_top 0 cap_cmim w=4u l=4u

* the comparator's first stage while it integrates: its tail and pair as drawn, the drains held near
* their mid-swing of 0.2 V by resistors in place of the integrating nodes
vcm pair_in 0 dc 0.2 ac 1
vref_in pair_ref 0 dc 0.2
xtail tail 0 vdd vdd sg13_lv_pmos w=1.7u l=0.5u
xpairp d1 pair_in tail vdd sg13_lv_pmos w=16u l=0.3u ng=4
xpairn d2 pair_ref tail vdd sg13_lv_pmos w=16u l=0.3u ng=4
rd1 d1 0 10k
rd2 d2 0 10k

.control
* every analysis opens new plots, so results are read back by plot name and kept in strings
let kelvin = $temp + 273.15
set kelvin_text = $&kelvin

* rppd against 4kTR, R from the operating point
op
let resistance = 0.25 / abs(i(vcopy))
set resistance_text = $&resistance
noise v(string_out) vstring dec 10 1k 10meg 1
let rppd_noise_ratio = noise1.onoise_spectrum[0] / sqrt(4 * 1.380649e-23 * $kelvin_text * $resistance_text)
print rppd_noise_ratio
echo "string_unit_ohm = $resistance_text"

* one unit's sampled noise, integrated to 1 THz
noise v(unit_top) vunit dec 20 1 1t 1
let unit_kt_c_uv = noise4.onoise_total * 1e6
print unit_kt_c_uv

* the pair's input-referred density in its thermal floor, over the noise bandwidth 1 / (2 T) of an
* integration time T of 0.5 ns, about half the decision delay at ss
noise v(d1, d2) vcm dec 10 1meg 100meg 1
let pair_density_nv = noise5.inoise_spectrum[length(noise5.inoise_spectrum) - 1] * 1e9
let comparator_noise_uv = pair_density_nv * 1e-9 * sqrt(1 / (2 * 0.5e-9)) * 1e6
print pair_density_nv comparator_noise_uv
.endc
.end

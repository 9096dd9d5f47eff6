porcim phase generator and gate driver, edges and energy, one supply each
.include $ROOT/netlist/porcim_carray.spice

vp vddp 0 {vdd}
vg vddg 0 {vdd}
vc vddc 0 {vdd}
vr vref_src 0 {vref}
xrref vref_src vref 0 rppd w=0.5e-6 l=1.67e-6 b=0

* clock rises at 2, 22, 42 and 62 ns, wen high for the first two cycles
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 10n 20n)
xrclk clk_src clk 0 rppd w=0.5e-6 l=2e-6 b=0
vwen wen_src 0 pwl(0 {vdd} 41n {vdd} 41.2n 0)
xrwen wen_src wen 0 rppd w=0.5e-6 l=2e-6 b=0

* half the units at vref, half at ground
xarray vref vref vref vref vref vref vref vref 0 0 0 0 0 0 0 0 cl cs sh rstl 0 porcim_carray
xgdrv csf cs vddg 0 porcim_gdrv
xphase clk wen cs csf wlp rstl sh cmpclk vddp 0 porcim_phase
vth vth_src 0 0.2
xrvth vth_src vth 0 rppd w=1u l=3.6u
xcmp cl vth cmpclk dout vddc 0 porcim_cmp
* the sixteen row drivers on wlp, none selected, on a supply of their own, and the wlp wire
vrows vddr 0 {vdd}
xrow0 0 0 wlp al0 wl0 vref vddr 0 porcim_rowdrv
xrow1 0 0 wlp al1 wl1 vref vddr 0 porcim_rowdrv
xrow2 0 0 wlp al2 wl2 vref vddr 0 porcim_rowdrv
xrow3 0 0 wlp al3 wl3 vref vddr 0 porcim_rowdrv
xrow4 0 0 wlp al4 wl4 vref vddr 0 porcim_rowdrv
xrow5 0 0 wlp al5 wl5 vref vddr 0 porcim_rowdrv
xrow6 0 0 wlp al6 wl6 vref vddr 0 porcim_rowdrv
xrow7 0 0 wlp al7 wl7 vref vddr 0 porcim_rowdrv
xrow8 0 0 wlp al8 wl8 vref vddr 0 porcim_rowdrv
xrow9 0 0 wlp al9 wl9 vref vddr 0 porcim_rowdrv
xrow10 0 0 wlp al10 wl10 vref vddr 0 porcim_rowdrv
xrow11 0 0 wlp al11 wl11 vref vddr 0 porcim_rowdrv
xrow12 0 0 wlp al12 wl12 vref vddr 0 porcim_rowdrv
xrow13 0 0 wlp al13 wl13 vref vddr 0 porcim_rowdrv
xrow14 0 0 wlp al14 wl14 vref vddr 0 porcim_rowdrv
xrow15 0 0 wlp al15 wl15 vref vddr 0 porcim_rowdrv
xwwlp wlp 0 cparasitic c=22f

.save v(vddp) v(clk) v(cs) v(csf) v(wlp) v(rstl) v(sh) v(cmpclk) i(vp) i(vg)
.tran 0.5n 82n

.control
run
let vsup = v(vddp)[0]
let half = vsup/2
meas tran t_clk when v(clk)=half rise=2
meas tran t_cmpclk_fall when v(cmpclk)=half fall=1 from=21n
meas tran t_sh_fall when v(sh)=half fall=1 from=21n
meas tran t_rstl_rise when v(rstl)=half rise=1 from=21n
meas tran t_csf_fall when v(csf)=half fall=1 from=21n
meas tran t_cs_rise when v(cs)=half rise=1 from=21n
meas tran t_wlp_rise when v(wlp)=half rise=1 from=21n
meas tran t_wlp_fall when v(wlp)=half fall=1 from=21n
meas tran t_csf_rise when v(csf)=half rise=1 from=21n
meas tran t_cs_low when v(cs)=0.05 fall=1 from=21n
meas tran t_rstl_fall when v(rstl)=half fall=1 from=21n
meas tran t_sh_rise when v(sh)=half rise=1 from=21n
meas tran t_cmpclk_rise when v(cmpclk)=half rise=1 from=21n
meas tran cs_sh find v(cs) at=t_sh_rise
meas tran t_cmpclk_next when v(cmpclk)=half fall=1 from=41n
meas tran q_phase_write integ i(vp) from=22n to=42n
meas tran q_gdrv_write integ i(vg) from=22n to=42n
meas tran q_phase integ i(vp) from=62n to=82n
meas tran q_gdrv integ i(vg) from=62n to=82n
let e = 1e9
let cmpclk_fall_ns = (t_cmpclk_fall - t_clk) * e
let sh_fall_ns = (t_sh_fall - t_clk) * e
let rstl_rise_ns = (t_rstl_rise - t_clk) * e
let csf_fall_ns = (t_csf_fall - t_clk) * e
let cs_rise_ns = (t_cs_rise - t_clk) * e
let wlp_rise_ns = (t_wlp_rise - t_clk) * e
let wlp_fall_ns = (t_wlp_fall - t_clk) * e
let csf_rise_ns = (t_csf_rise - t_clk) * e
let cs_low_ns = (t_cs_low - t_clk) * e
let rstl_fall_ns = (t_rstl_fall - t_clk) * e
let sh_rise_ns = (t_sh_rise - t_clk) * e
let cmpclk_rise_ns = (t_cmpclk_rise - t_clk) * e
let cs_at_sh_mv = cs_sh * 1e3
let phase_pj = -q_phase * vsup * 1e12
let gdrv_pj = -q_gdrv * vsup * 1e12
let phase_write_pj = -q_phase_write * vsup * 1e12
let gdrv_write_pj = -q_gdrv_write * vsup * 1e12
let total_pj = phase_pj + gdrv_pj
print cmpclk_fall_ns sh_fall_ns rstl_rise_ns csf_fall_ns cs_rise_ns wlp_rise_ns wlp_fall_ns csf_rise_ns cs_low_ns rstl_fall_ns sh_rise_ns cmpclk_rise_ns cs_at_sh_mv
print phase_pj gdrv_pj total_pj phase_write_pj gdrv_write_pj
.endc
.end

* porcim pedestal testbench

.include $ROOT/netlist/porcim_carray.spice
.include $ROOT/netlist/porcim_carray_wires.spice

* supplies and reference
vvdd vdd 0 {vdd}
vvss vss 0 0
vvref vref_pin 0 {vref}
xrsrc vref_pin vref vss rppd w=0.5u l=1.67u b=0

* row inputs
vwls wls_src 0 {vdd}
xrwls wls_src wls vss rppd w=0.5u l=4u b=0
vwlp wlp_src 0 pwl(0 {vdd} 1n {vdd} 1.2n 0)
xrwlp wlp_src wlp vss rppd w=0.5u l=4u b=0
va a_src 0 pwl(0 {vdd} 30n {vdd} 30.2n 0)
xra a_src a vss rppd w=0.5u l=4u b=0

* bitlines hold a one during the write, stiff because all sixteen rows are written at once
vbl bl_src 0 {vdd}
xrbl bl_src bl vss rppd w=2u l=1u b=0
vblb blb_src 0 0
xrblb blb_src blb vss rppd w=2u l=1u b=0

* column controls
vcsf csf_src 0 pwl(0 0 16n 0 16.2n {vdd} 30n {vdd} 30.2n 0 46n 0 46.2n {vdd})
xrcsf csf_src csf vss rppd w=0.5u l=4u b=0
vsh sh_src 0 0
xrsh sh_src sh vss rppd w=0.5u l=4u b=0
vrstl rstl_src 0 {vdd}
xrrstl rstl_src rstl vss rppd w=0.5u l=4u b=0

* rows
xrow0 a wls wlp al0 wl0 vref vdd vss porcim_rowdrv
xrow1 a wls wlp al1 wl1 vref vdd vss porcim_rowdrv
xrow2 a wls wlp al2 wl2 vref vdd vss porcim_rowdrv
xrow3 a wls wlp al3 wl3 vref vdd vss porcim_rowdrv
xrow4 a wls wlp al4 wl4 vref vdd vss porcim_rowdrv
xrow5 a wls wlp al5 wl5 vref vdd vss porcim_rowdrv
xrow6 a wls wlp al6 wl6 vref vdd vss porcim_rowdrv
xrow7 a wls wlp al7 wl7 vref vdd vss porcim_rowdrv
xrow8 a wls wlp al8 wl8 vref vdd vss porcim_rowdrv
xrow9 a wls wlp al9 wl9 vref vdd vss porcim_rowdrv
xrow10 a wls wlp al10 wl10 vref vdd vss porcim_rowdrv
xrow11 a wls wlp al11 wl11 vref vdd vss porcim_rowdrv
xrow12 a wls wlp al12 wl12 vref vdd vss porcim_rowdrv
xrow13 a wls wlp al13 wl13 vref vdd vss porcim_rowdrv
xrow14 a wls wlp al14 wl14 vref vdd vss porcim_rowdrv
xrow15 a wls wlp al15 wl15 vref vdd vss porcim_rowdrv

* bitcells
xcell0 wl0 bl blb al0 d0 vdd vss porcim_bitcell
xcell1 wl1 bl blb al1 d1 vdd vss porcim_bitcell
xcell2 wl2 bl blb al2 d2 vdd vss porcim_bitcell
xcell3 wl3 bl blb al3 d3 vdd vss porcim_bitcell
xcell4 wl4 bl blb al4 d4 vdd vss porcim_bitcell
xcell5 wl5 bl blb al5 d5 vdd vss porcim_bitcell
xcell6 wl6 bl blb al6 d6 vdd vss porcim_bitcell
xcell7 wl7 bl blb al7 d7 vdd vss porcim_bitcell
xcell8 wl8 bl blb al8 d8 vdd vss porcim_bitcell
xcell9 wl9 bl blb al9 d9 vdd vss porcim_bitcell
xcell10 wl10 bl blb al10 d10 vdd vss porcim_bitcell
xcell11 wl11 bl blb al11 d11 vdd vss porcim_bitcell
xcell12 wl12 bl blb al12 d12 vdd vss porcim_bitcell
xcell13 wl13 bl blb al13 d13 vdd vss porcim_bitcell
xcell14 wl14 bl blb al14 d14 vdd vss porcim_bitcell
xcell15 wl15 bl blb al15 d15 vdd vss porcim_bitcell

* array and gate driver
xarray d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 cl cs sh rstl vss porcim_carray
xarray_wires cl cs sh vss porcim_carray_wires
xgdrv csf cs vdd vss porcim_gdrv

.tran 20p 59n
.save v(cs) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
+ v(xarray.t0) v(xarray.t1) v(xarray.t2) v(xarray.t3) v(xarray.t4) v(xarray.t5) v(xarray.t6) v(xarray.t7)
+ v(xarray.t8) v(xarray.t9) v(xarray.t10) v(xarray.t11) v(xarray.t12) v(xarray.t13) v(xarray.t14) v(xarray.t15)

.control
run

* the ramp starts at the csf edge and has ended 12 ns later
* ramp lines hold the csf edge and the times at which cs crosses 0.7, 0.3 and 0.05 V
set data = pedestal.dat
echo "run unit before after driven" > $data
foreach pass 1 2
  if $pass = 1
    set run = vref
    set start = 16n
    set stop = 28n
  else
    set run = ground
    set start = 46n
    set stop = 58n
  end
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let t_before = -99
    let t_after = -99
    let d_before = -99
    meas tran t_before find v(xarray.t$i) at=$start
    meas tran t_after find v(xarray.t$i) at=$stop
    meas tran d_before find v(d$i) at=$start
    echo "$run $i $&t_before $&t_after $&d_before" >> $data
  end
  let cs_end = -99
  meas tran cs_end find v(cs) at=$stop
  echo "cs $run $&cs_end" >> $data
  let t_high = -99
  let t_low = -99
  let t_end = -99
  meas tran t_high when v(cs)=0.7 fall=1 from=$start
  meas tran t_low when v(cs)=0.3 fall=1 from=$start
  meas tran t_end when v(cs)=0.05 fall=1 from=$start
  echo "ramp $run $start $&t_high $&t_low $&t_end" >> $data
end
.endc

.end

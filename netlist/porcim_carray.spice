* porcim_carray
.subckt porcim_carray D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 CL CS SH RSTL VSS

* end dummies
xdummy_left VSS t_dummy_left CL CS VSS VSS porcim_ccell
xdummy_right VSS t_dummy_right CL CS VSS VSS porcim_ccell

* units
xunit0 D0 t0 CL CS SH VSS porcim_ccell
xunit1 D1 t1 CL CS SH VSS porcim_ccell
xunit2 D2 t2 CL CS SH VSS porcim_ccell
xunit3 D3 t3 CL CS SH VSS porcim_ccell
xunit4 D4 t4 CL CS SH VSS porcim_ccell
xunit5 D5 t5 CL CS SH VSS porcim_ccell
xunit6 D6 t6 CL CS SH VSS porcim_ccell
xunit7 D7 t7 CL CS SH VSS porcim_ccell
xunit8 D8 t8 CL CS SH VSS porcim_ccell
xunit9 D9 t9 CL CS SH VSS porcim_ccell
xunit10 D10 t10 CL CS SH VSS porcim_ccell
xunit11 D11 t11 CL CS SH VSS porcim_ccell
xunit12 D12 t12 CL CS SH VSS porcim_ccell
xunit13 D13 t13 CL CS SH VSS porcim_ccell
xunit14 D14 t14 CL CS SH VSS porcim_ccell
xunit15 D15 t15 CL CS SH VSS porcim_ccell

* line reset
xreset CL RSTL VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends porcim_carray

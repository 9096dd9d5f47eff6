* a two-line stand-in for the extracted array, its plates named as Magic labels them
.subckt porcim_carray D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 CL CS SH RSTL
+ VSS
X0 CL SH t0 VSS sg13_lv_nmos w=0.3u l=0.5u
X1 CL SH t1 VSS sg13_lv_nmos w=0.3u l=0.5u
X2 CL SH t2 VSS sg13_lv_nmos w=0.3u l=0.5u
X3 CL SH t3 VSS sg13_lv_nmos w=0.3u l=0.5u
X4 CL SH t4 VSS sg13_lv_nmos w=0.3u l=0.5u
X5 CL SH t5 VSS sg13_lv_nmos w=0.3u l=0.5u
X6 CL SH t6 VSS sg13_lv_nmos w=0.3u l=0.5u
X7 CL SH t7 VSS sg13_lv_nmos w=0.3u l=0.5u
X8 CL SH t8 VSS sg13_lv_nmos w=0.3u l=0.5u
X9 CL SH t9 VSS sg13_lv_nmos w=0.3u l=0.5u
X10 CL SH t10 VSS sg13_lv_nmos w=0.3u l=0.5u
X11 CL SH t11 VSS sg13_lv_nmos w=0.3u l=0.5u
X12 CL SH t12 VSS sg13_lv_nmos w=0.3u l=0.5u
X13 CL SH t13 VSS sg13_lv_nmos w=0.3u l=0.5u
X14 CL SH t14 VSS sg13_lv_nmos w=0.3u l=0.5u
X15 CL SH t15 VSS sg13_lv_nmos w=0.3u l=0.5u
Cw0 t15 VSS 1.3e-15
.ends porcim_carray

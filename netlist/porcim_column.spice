* porcim column

.subckt porcim_column VDD VSS VREF CLK
+ A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15
+ WLS0 WLS1 WLS2 WLS3 WLS4 WLS5 WLS6 WLS7 WLS8 WLS9 WLS10 WLS11 WLS12 WLS13 WLS14 WLS15
+ WEN DIN TH0 TH1 TH2 TH3 TH4 TH5 DOUT

* rows, a driver and a cell each
xrow0 A0 WLS0 WLP AL0 WL0 VREF VDD VSS porcim_rowdrv
xcell0 WL0 BL BLB AL0 D0 VDD VSS porcim_bitcell
xrow1 A1 WLS1 WLP AL1 WL1 VREF VDD VSS porcim_rowdrv
xcell1 WL1 BL BLB AL1 D1 VDD VSS porcim_bitcell
xrow2 A2 WLS2 WLP AL2 WL2 VREF VDD VSS porcim_rowdrv
xcell2 WL2 BL BLB AL2 D2 VDD VSS porcim_bitcell
xrow3 A3 WLS3 WLP AL3 WL3 VREF VDD VSS porcim_rowdrv
xcell3 WL3 BL BLB AL3 D3 VDD VSS porcim_bitcell
xrow4 A4 WLS4 WLP AL4 WL4 VREF VDD VSS porcim_rowdrv
xcell4 WL4 BL BLB AL4 D4 VDD VSS porcim_bitcell
xrow5 A5 WLS5 WLP AL5 WL5 VREF VDD VSS porcim_rowdrv
xcell5 WL5 BL BLB AL5 D5 VDD VSS porcim_bitcell
xrow6 A6 WLS6 WLP AL6 WL6 VREF VDD VSS porcim_rowdrv
xcell6 WL6 BL BLB AL6 D6 VDD VSS porcim_bitcell
xrow7 A7 WLS7 WLP AL7 WL7 VREF VDD VSS porcim_rowdrv
xcell7 WL7 BL BLB AL7 D7 VDD VSS porcim_bitcell
xrow8 A8 WLS8 WLP AL8 WL8 VREF VDD VSS porcim_rowdrv
xcell8 WL8 BL BLB AL8 D8 VDD VSS porcim_bitcell
xrow9 A9 WLS9 WLP AL9 WL9 VREF VDD VSS porcim_rowdrv
xcell9 WL9 BL BLB AL9 D9 VDD VSS porcim_bitcell
xrow10 A10 WLS10 WLP AL10 WL10 VREF VDD VSS porcim_rowdrv
xcell10 WL10 BL BLB AL10 D10 VDD VSS porcim_bitcell
xrow11 A11 WLS11 WLP AL11 WL11 VREF VDD VSS porcim_rowdrv
xcell11 WL11 BL BLB AL11 D11 VDD VSS porcim_bitcell
xrow12 A12 WLS12 WLP AL12 WL12 VREF VDD VSS porcim_rowdrv
xcell12 WL12 BL BLB AL12 D12 VDD VSS porcim_bitcell
xrow13 A13 WLS13 WLP AL13 WL13 VREF VDD VSS porcim_rowdrv
xcell13 WL13 BL BLB AL13 D13 VDD VSS porcim_bitcell
xrow14 A14 WLS14 WLP AL14 WL14 VREF VDD VSS porcim_rowdrv
xcell14 WL14 BL BLB AL14 D14 VDD VSS porcim_bitcell
xrow15 A15 WLS15 WLP AL15 WL15 VREF VDD VSS porcim_rowdrv
xcell15 WL15 BL BLB AL15 D15 VDD VSS porcim_bitcell

* bitline pair
xwrite DIN WEN BL BLB VDD VSS porcim_wrdrv

* compute, share and phases
xarray D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 CL CS SH RSTL VSS porcim_carray
xgate CSF CS VDD VSS porcim_gdrv
xphase CLK WEN CS CSF WLP RSTL SH CMPCLK VDD VSS porcim_phase

* threshold and decision
xdac TH0 TH1 TH2 TH3 TH4 TH5 VREF VTH VDD VSS porcim_dac
xcmp CL VTH CMPCLK DOUT VDD VSS porcim_cmp

* line trim: 21 fF shrinks the span so that level 16 clears tap 63 by two codes at ff, where the
* share switches lift the line most; the dac's replica carries the same capacitance
xtrim CL VSS cap_cmim w=3.65u l=3.65u

* wire loads, 16 pitches of about 7 um
xwire_bl BL VSS cparasitic c=22f
xwire_blb BLB VSS cparasitic c=22f
xwire_wlp WLP VSS cparasitic c=22f
xwire_vref VREF VSS cparasitic c=30f

* activation lines, one pitch each
xwire_al0 AL0 VSS cparasitic c=2f
xwire_al1 AL1 VSS cparasitic c=2f
xwire_al2 AL2 VSS cparasitic c=2f
xwire_al3 AL3 VSS cparasitic c=2f
xwire_al4 AL4 VSS cparasitic c=2f
xwire_al5 AL5 VSS cparasitic c=2f
xwire_al6 AL6 VSS cparasitic c=2f
xwire_al7 AL7 VSS cparasitic c=2f
xwire_al8 AL8 VSS cparasitic c=2f
xwire_al9 AL9 VSS cparasitic c=2f
xwire_al10 AL10 VSS cparasitic c=2f
xwire_al11 AL11 VSS cparasitic c=2f
xwire_al12 AL12 VSS cparasitic c=2f
xwire_al13 AL13 VSS cparasitic c=2f
xwire_al14 AL14 VSS cparasitic c=2f
xwire_al15 AL15 VSS cparasitic c=2f

* read outputs, one pitch each
xwire_d0 D0 VSS cparasitic c=2f
xwire_d1 D1 VSS cparasitic c=2f
xwire_d2 D2 VSS cparasitic c=2f
xwire_d3 D3 VSS cparasitic c=2f
xwire_d4 D4 VSS cparasitic c=2f
xwire_d5 D5 VSS cparasitic c=2f
xwire_d6 D6 VSS cparasitic c=2f
xwire_d7 D7 VSS cparasitic c=2f
xwire_d8 D8 VSS cparasitic c=2f
xwire_d9 D9 VSS cparasitic c=2f
xwire_d10 D10 VSS cparasitic c=2f
xwire_d11 D11 VSS cparasitic c=2f
xwire_d12 D12 VSS cparasitic c=2f
xwire_d13 D13 VSS cparasitic c=2f
xwire_d14 D14 VSS cparasitic c=2f
xwire_d15 D15 VSS cparasitic c=2f
.ends porcim_column

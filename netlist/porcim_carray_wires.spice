* porcim_carray_wires
* estimated wire loads of the undrawn array, 18 units at a 7 um pitch
* kept apart from porcim_carray, which is compared with its layout and replaced by its extraction
.subckt porcim_carray_wires CL CS SH VSS
xwire_cl CL VSS cparasitic c=32f
xwire_cs CS VSS cparasitic c=22f
xwire_sh SH VSS cparasitic c=22f
.ends porcim_carray_wires

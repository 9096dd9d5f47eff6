# porcim_carray: sixteen compute cells at one pitch, an end dummy at each side, the line reset
# run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/porcim_carray.tcl

set pitch 7.0
set units 16

# rows of the cell, bottom up (um)
set line_w 0.3
set line_pitch 1.2
set vss_lines [list 0.0 [expr {2 * $line_pitch}] [expr {4 * $line_pitch}]]
set cs_y $line_pitch
set sh_y [expr {3 * $line_pitch}]
set device_y [expr {4 * $line_pitch + $line_w + 0.7}]
set riser_y [expr {$device_y + 1.6}]
set plate_y [expr {$device_y + 2.6}]
set cl_y [expr {$device_y + 3.6}]
set cl_w 0.6

# columns of the cell (um)
set d_x 0.6
set mc_x 1.6
set t_x 2.55
set ms_x 3.4
set cl_x 3.84
set cap_x 3.5
set vss_x 5.5

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# a via of side 0.2 um centred on x y, both metals 0.05 um around it
proc via {cut lower upper x y} {
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# a riser from metal1 to metal5, pads of 0.4 um for the minimum area
proc stack {x y} {
    via via1 m1 m2 $x $y
    via via2 m2 m3 $x $y
    via via3 m3 m4 $x $y
    via via4 m4 m5 $x $y
    foreach layer {m2 m3 m4} {
        rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

proc place {cell x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
}

proc label_port {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

# kit devices
set switch [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.3 l 0.5 nf 1 m 1 guard 0 \
    topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
set unit_cap [magic::gencell_makecell sg13g2::cap_cmim w 4 l 4]
set reset [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2 l 0.13 nf 1 m 1 guard 0 \
    topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]

# one cell of the row; a dummy ties D and the share gate to VSS
proc draw_cell {name dummy} {
    global pitch vss_lines cs_y sh_y line_w device_y riser_y plate_y cl_y cl_w
    global d_x mc_x t_x ms_x cl_x cap_x vss_x switch unit_cap
    cellname create $name
    load $name -silent
    set half [expr {$line_w / 2}]

    # gate lines with grounded lines between and around them
    foreach y $vss_lines {
        rect m2 0 $y $pitch [expr {$y + $line_w}]
    }
    rect m2 0 $cs_y $pitch [expr {$cs_y + $line_w}]
    rect m2 0 $sh_y $pitch [expr {$sh_y + $line_w}]

    # compute switch MC (D to T) and share switch MS (T to CL)
    place $switch $mc_x $device_y
    place $switch $ms_x $device_y
    set pad_y0 [expr {$device_y - 0.01}]
    set pad_y1 [expr {$device_y + 0.2}]
    set gate_top [expr {$device_y - 0.17}]

    # D from the lower edge to the source of MC
    rect m1 [expr {$d_x - $half}] 0 [expr {$d_x + $half}] $pad_y1
    rect m1 [expr {$d_x - $half}] $pad_y0 [expr {$mc_x - 0.29}] $pad_y1

    # gate stubs down to their lines
    rect m1 [expr {$mc_x - $half}] $cs_y [expr {$mc_x + $half}] $gate_top
    via via1 m1 m2 $mc_x [expr {$cs_y + $half}]
    rect m1 [expr {$ms_x - $half}] $sh_y [expr {$ms_x + $half}] $gate_top
    if {$dummy} {
        via via1 m1 m2 $d_x [expr {[lindex $vss_lines 0] + $half}]
        via via1 m1 m2 $ms_x [expr {[lindex $vss_lines 2] + $half}]
    } else {
        via via1 m1 m2 $ms_x [expr {$sh_y + $half}]
    }

    # T between the switches and up to the top plate
    rect m1 [expr {$mc_x + 0.29}] $pad_y0 [expr {$ms_x - 0.29}] $pad_y1
    rect m1 [expr {$t_x - $half}] $pad_y0 [expr {$t_x + $half}] $riser_y
    stack $t_x $riser_y
    rect m5 [expr {$t_x - 0.31}] [expr {$riser_y - 0.31}] [expr {$t_x + 0.31}] [expr {$riser_y + 0.31}]
    rect via5 [expr {$t_x - 0.31}] [expr {$riser_y - 0.31}] [expr {$t_x + 0.31}] [expr {$riser_y + 0.31}]
    rect m6 [expr {$cap_x - 1.8}] [expr {$riser_y - 0.7}] [expr {$cap_x - 0.1}] [expr {$plate_y + 1.0}]

    # CL from the drain of MS up to the bus
    rect m1 [expr {$ms_x + 0.29}] $pad_y0 [expr {$ms_x + 0.59}] [expr {$device_y + 0.95}]
    via via1 m1 m2 $cl_x [expr {$device_y + 0.8}]
    rect m2 [expr {$cl_x - $half}] [expr {$device_y + 0.65}] [expr {$cl_x + $half}] [expr {$cl_y + $cl_w}]
    via via2 m2 m3 $cl_x [expr {$cl_y + $cl_w / 2}]
    rect m3 0 $cl_y $pitch [expr {$cl_y + $cl_w}]

    # unit capacitor, bottom plates joined into one grounded strip over the row
    place $unit_cap $cap_x [expr {$plate_y + 2.6}]
    rect m5 0 $plate_y $pitch [expr {$plate_y + 5.2}]

    # substrate tie and the ground riser to the strip
    rect psd [expr {$vss_x - 0.25}] [expr {$device_y - 0.15}] [expr {$vss_x + 0.25}] [expr {$device_y + 0.35}]
    rect psc [expr {$vss_x - 0.15}] [expr {$device_y - 0.05}] [expr {$vss_x + 0.15}] [expr {$device_y + 0.25}]
    rect m1 [expr {$vss_x - 0.2}] [expr {$device_y - 0.1}] [expr {$vss_x + 0.2}] [expr {$device_y + 0.3}]
    rect m1 [expr {$vss_x - $half}] 0 [expr {$vss_x + $half}] [expr {[lindex $vss_lines 2] + $line_w}]
    foreach y $vss_lines {
        via via1 m1 m2 $vss_x [expr {$y + $half}]
    }
    via via1 m1 m2 $vss_x [expr {$device_y + 0.1}]
    rect m2 [expr {$vss_x - $half}] [lindex $vss_lines 2] [expr {$vss_x + $half}] $riser_y
    stack $vss_x $riser_y
    rect m5 [expr {$vss_x - 0.15}] [expr {$riser_y - 0.15}] [expr {$vss_x + 0.15}] $plate_y
}

draw_cell porcim_carray_unit 0
draw_cell porcim_carray_dummy 1

# the row
cellname create porcim_carray
load porcim_carray -silent
place porcim_carray_dummy 0 0
for {set i 0} {$i < $units} {incr i} {
    set x [expr {($i + 1) * $pitch}]
    place porcim_carray_unit $x 0
    identify unit$i
}
place porcim_carray_dummy [expr {($units + 1) * $pitch}] 0

# line reset beyond the right dummy, drain on CL, source on the top ground line
set end_x [expr {($units + 2) * $pitch}]
set reset_x [expr {$end_x + 2.0}]
set reset_y [expr {$device_y + 0.4}]
foreach y $vss_lines {
    rect m2 $end_x $y [expr {$end_x + 4.0}] [expr {$y + $line_w}]
}
rect m3 $end_x $cl_y [expr {$reset_x + 1.3}] [expr {$cl_y + $cl_w}]
place $reset $reset_x $reset_y
rect m1 [expr {$reset_x - 0.4}] [lindex $vss_lines 2] [expr {$reset_x - 0.1}] $reset_y
via via1 m1 m2 [expr {$reset_x - 0.25}] [expr {[lindex $vss_lines 2] + 0.15}]
via via1 m1 m2 [expr {$reset_x + 0.255}] [expr {$reset_y + 0.6}]
rect m2 [expr {$reset_x + 0.1}] [expr {$reset_y + 0.45}] [expr {$reset_x + 1.15}] [expr {$reset_y + 0.75}]
rect m2 [expr {$reset_x + 0.85}] [expr {$reset_y + 0.45}] [expr {$reset_x + 1.15}] [expr {$cl_y + $cl_w}]
via via2 m2 m3 [expr {$reset_x + 1.0}] [expr {$cl_y + $cl_w / 2}]
rect m1 [expr {$reset_x - 0.15}] [expr {$reset_y + 1.1}] [expr {$reset_x + 0.15}] [expr {$reset_y + 1.9}]

# ports
for {set i 0} {$i < $units} {incr i} {
    set x [expr {($i + 1) * $pitch + $d_x}]
    label_port D$i m1 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.3
}
label_port CL m3 0 $cl_y 0.3 [expr {$cl_y + $cl_w}]
label_port CS m2 0 $cs_y 0.3 [expr {$cs_y + $line_w}]
label_port SH m2 0 $sh_y 0.3 [expr {$sh_y + $line_w}]
label_port RSTL m1 [expr {$reset_x - 0.15}] [expr {$reset_y + 1.6}] [expr {$reset_x + 0.15}] [expr {$reset_y + 1.9}]
label_port VSS m2 0 0 0.3 $line_w

select top cell
puts "porcim_carray bbox [box values]"
file mkdir build/layout
gds write build/layout/porcim_carray.gds
quit -noprompt

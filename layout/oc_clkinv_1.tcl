# ----------------------------------------------------------------------
#  oc_clkinv_1.tcl         Clock inverter with balanced edges
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] lib cell.tcl]

oc::cell_begin oc_clkinv_1 3 {A Y VDD VSS}

# Devices
# pSD must stay 0.30 um from both gates (pSD.i, pSD.j), which puts the
# nmos at 0.48 um and caps the pmos at 1.24 um between 2.06 and 3.30 um.
set wn 740
set wp 1240
set mn [oc::device nmos 310  480 $wn]
set mp [oc::device pmos 310 2060 $wp]
lassign [dict get $mn gate] gate_x1 gate_x2
lassign [dict get $mn diffusion] - - - n_top
lassign [dict get $mp diffusion] - p_bottom - p_top

# Gate and input contact
oc::paint poly        $gate_x1 $n_top $gate_x2 $p_bottom
oc::paint poly         330 1500  780 1800
oc::paint polycont     400 1570  560 1730
oc::paint metal1       335 1480  625 1800
oc::pin A metal1       335 1480  625 1800 input

# Sources to the rails
oc::paint metal1       330    0  590  600
oc::paint metal1       330 3200  590 3780

# Drains
oc::paint metal1       840  550 1100 3230
oc::pin Y metal1       840  550 1100 3230 output

oc::cell_end [file join $oc::root mag oc_clkinv_1.mag]

# ----------------------------------------------------------------------
#  oc_abut_ndiff.tcl       N-diffusion at the Activ half spacing
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] .. .. .. layout lib cell.tcl]

oc::cell_begin oc_abut_ndiff 3 {VDD VSS}

# Diffusion exactly at the half of Act_b from the left edge
set edge_gap [expr {([rules::nm Act_b] + 1) / 2}]
oc::device nmos $edge_gap 480 740

oc::cell_end [file join $oc::root build cases abutment mag oc_abut_ndiff.mag]

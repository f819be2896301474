# ----------------------------------------------------------------------
#  oc_abut_pdiff_near.tcl P-diffusion at the Activ half spacing
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] .. .. .. layout lib cell.tcl]

oc::cell_begin oc_abut_pdiff_near 3 {VDD VSS}

oc::device pmos 105 2060 1240

oc::cell_end [file join $oc::root build cases abutment mag oc_abut_pdiff_near.mag]

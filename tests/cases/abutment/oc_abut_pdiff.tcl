# ----------------------------------------------------------------------
#  oc_abut_pdiff.tcl      P-diffusion where Magic's pSD meets the template
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] .. .. .. layout lib cell.tcl]

oc::cell_begin oc_abut_pdiff 3 {VDD VSS}

oc::device pmos 110 2060 1240

oc::cell_end [file join $oc::root build cases abutment mag oc_abut_pdiff.mag]

# ----------------------------------------------------------------------
#  roles.tcl               Pin roles and storage loops of the cells
# ----------------------------------------------------------------------

# Pin roles: clock, data, reset, test, output. A loop names its storage
# nodes as the CDL does, its clock pin and the level at which it holds.
set roles {
    oc_clkinv_1 {
        pins  {A clock Y output}
        loops {}
    }
    oc_dlatp_1 {
        pins  {D data GATE clock Q output}
        loops {
            {nodes {IQ IQN} clock GATE hold 0}
        }
    }
}

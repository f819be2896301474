# ----------------------------------------------------------------------
#  oc_clkinv_1.tcl         Characterisation of the clock inverter
# ----------------------------------------------------------------------

dict set cell name      oc_clkinv_1
dict set cell footprint clkinv
dict set cell inputs    {A}
dict set cell outputs   {Y {function "!A"}}

# related  output  sense           side inputs
dict set cell arcs {
    {A     Y       negative_unate  {}}
}

dict set cell leakage {
    {A 0}
    {A 1}
}

magic
tech ihp-sg13g2
magscale 1 2
timestamp 1767225600
<< checkpaint >>
rect -2048 -1650 2336 2834
rect -2000 -2044 2288 -1650
<< nwell >>
rect -48 350 336 834
<< nmos >>
rect 130 96 156 244
<< pmos >>
rect 130 412 156 660
<< ndiff >>
rect 62 230 130 244
rect 62 110 76 230
rect 108 110 130 230
rect 62 96 130 110
rect 156 230 224 244
rect 156 110 178 230
rect 210 110 224 230
rect 156 96 224 110
<< pdiff >>
rect 62 646 130 660
rect 62 426 76 646
rect 108 426 130 646
rect 62 412 130 426
rect 156 646 224 660
rect 156 426 178 646
rect 210 426 224 646
rect 156 412 224 426
<< ndiffc >>
rect 76 110 108 230
rect 178 110 210 230
<< pdiffc >>
rect 76 426 108 646
rect 178 426 210 646
<< psubdiff >>
rect 0 16 288 30
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 288 16
rect 0 -30 288 -16
<< nsubdiff >>
rect 0 772 288 786
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 288 772
rect 0 726 288 740
<< psubdiffcont >>
rect 32 -16 64 16
rect 128 -16 160 16
rect 224 -16 256 16
<< nsubdiffcont >>
rect 32 740 64 772
rect 128 740 160 772
rect 224 740 256 772
<< poly >>
rect 130 660 156 696
rect 130 360 156 412
rect 66 346 156 360
rect 66 314 80 346
rect 112 314 156 346
rect 66 300 156 314
rect 130 244 156 300
rect 130 60 156 96
<< polycont >>
rect 80 314 112 346
<< metal1 >>
rect 0 772 288 800
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 288 772
rect 0 712 288 740
rect 66 646 118 712
rect 66 426 76 646
rect 108 426 118 646
rect 168 426 178 646
rect 210 426 220 646
rect 67 346 125 360
rect 67 314 80 346
rect 112 314 125 346
rect 67 296 125 314
rect 168 230 220 426
rect 66 110 76 230
rect 108 110 118 230
rect 168 110 178 230
rect 210 110 220 230
rect 66 44 118 110
rect 0 16 288 44
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 288 16
rect 0 -44 288 -16
<< labels >>
rlabel metal1 0 -44 288 44 0 VSS
port 4 nsew ground bidirectional
rlabel metal1 0 712 288 800 0 VDD
port 3 nsew power bidirectional
rlabel metal1 67 296 125 360 0 A
port 1 nsew signal input
rlabel metal1 168 110 220 646 0 Y
port 2 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 288 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
string MASKHINTS_PSD -14 -36 302 36 -14 352 302 720
<< end >>

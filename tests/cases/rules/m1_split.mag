magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< psubdiff >>
rect -2000 -2000 -1800 -1800
<< ndiff >>
rect -1600 -2000 -1400 -1800
<< metal1 >>
rect 0 0 50 160
rect 50 0 100 160
rect 0 200 100 380
rect 0 380 50 1000
rect 142 0 182 180
rect 142 180 200 360
rect 142 360 182 540
rect 142 540 200 720
rect 142 720 182 900
rect 142 900 200 1000
<< via1 >>
rect 0 160 100 200
<< ndiffc >>
rect 50 380 100 1000
<< properties >>
string generator tests/cases/rules/make_cases.tcl
<< end >>

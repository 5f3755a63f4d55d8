magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< psubdiff >>
rect -2000 -2000 -1800 -1800
<< ndiff >>
rect -1600 -2000 -1400 -1800
<< metal1 >>
rect 0 0 100 600
rect 110 0 120 180
rect 110 200 120 380
rect 110 400 120 580
rect 130 0 170 600
rect -140 0 -100 600
<< properties >>
string generator tests/cases/rules/make_cases.tcl
<< end >>

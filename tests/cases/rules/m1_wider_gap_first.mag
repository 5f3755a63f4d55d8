magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< psubdiff >>
rect -2000 -2000 -1800 -1800
<< ndiff >>
rect -1600 -2000 -1400 -1800
<< metal1 >>
rect 0 0 100 1000
rect 150 0 190 1000
rect -86 0 -46 1000
<< properties >>
string generator tests/cases/rules/make_cases.tcl
<< end >>

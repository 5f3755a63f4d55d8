magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< psubdiff >>
rect -2000 -2000 -1800 -1800
<< ndiff >>
rect -1600 -2000 -1400 -1800
<< mimcap >>
rect 0 0 600 600
<< metal5 >>
rect 646 0 686 600
<< properties >>
string generator tests/cases/rules/make_cases.tcl
<< end >>

magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< psubdiff >>
rect 5000 0 5200 800
rect 0 0 200 800
<< ndiff >>
rect 2000 200 2200 600
<< properties >>
string generator tests/cases/rules/make_cases.tcl
<< end >>

magic
tech ihp-sg13g2
magscale 1 1
timestamp 0
<< psubdiff >>
rect 0 0 100 400
<< psubdiffcont >>
rect 15 15 85 385
<< ndiff >>
rect 1850 100 2050 300
<< properties >>
string generator tests/cases/rules/make_cases.tcl
<< end >>

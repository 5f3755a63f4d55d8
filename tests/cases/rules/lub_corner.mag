magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< psubdiff >>
rect 0 0 200 200
<< ndiff >>
rect 2600 2600 3000 3000
<< properties >>
string generator tests/cases/rules/make_cases.tcl
<< end >>

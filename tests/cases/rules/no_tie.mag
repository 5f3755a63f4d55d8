magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< ndiff >>
rect 0 0 200 200
<< metal1 >>
rect 0 0 1000 1000
<< properties >>
string generator tests/cases/rules/make_cases.tcl
<< end >>

magic
tech ihp-sg13g2
magscale 1 1
timestamp 0
<< psubdiff >>
rect -1000 -1000 -900 -900
<< ndiff >>
rect -800 -1000 -700 -900
<< metal1 >>
rect 0 0 50 500
rect 71 0 91 500
<< properties >>
string generator tests/cases/rules/make_cases.tcl
<< end >>

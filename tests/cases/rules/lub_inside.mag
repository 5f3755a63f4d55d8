magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< psubdiff >>
rect 0 0 200 800
<< psubdiffcont >>
rect 30 30 170 770
<< ndiff >>
rect 3700 200 4100 600
<< properties >>
string generator tests/cases/rules/make_cases.tcl
<< end >>

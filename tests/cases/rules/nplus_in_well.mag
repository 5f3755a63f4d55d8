magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< psubdiff >>
rect 0 0 200 800
<< psubdiffcont >>
rect 30 30 170 770
<< ndiff >>
rect 2000 200 2400 600
<< nwell >>
rect 1600 -200 2800 1000
<< properties >>
string generator tests/cases/rules/make_cases.tcl
<< end >>

magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< psubdiff >>
rect 0 0 200 800
rect 4800 200 5000 600
<< psubdiffcont >>
rect 30 30 170 770
<< ndiff >>
rect 4200 200 4400 600
<< nwell >>
rect 4600 -1000 6000 2000
<< properties >>
string generator tests/cases/rules/make_cases.tcl
<< end >>

magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< psubdiffcont >>
rect 0 0 200 800
<< ndiffc >>
rect 1000 200 1200 600
<< nmos >>
rect 1600 200 1640 600
<< properties >>
string generator tests/cases/rules/make_cases.tcl
<< end >>

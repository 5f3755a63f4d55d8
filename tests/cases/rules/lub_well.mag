magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< psubdiff >>
rect 0 0 200 800
<< psubdiffcont >>
rect 30 30 170 770
<< ndiff >>
rect 3400 200 3800 600
rect 8000 200 9000 600
<< nwell >>
rect 6000 -1000 12000 2000
<< ntapdiff >>
rect 10000 200 10400 600
<< ntapdiffcont >>
rect 10040 240 10360 560
<< ppolyres >>
rect 5000 200 5400 600
<< xpolyres >>
rect 12400 200 12800 600
<< properties >>
string generator tests/cases/rules/make_cases.tcl
<< end >>

magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< psubdiff >>
rect 0 0 200 800
<< ndiff >>
rect 3700 200 41
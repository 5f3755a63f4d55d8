magic
tech ihp-sg13g2
magscale 1 2
<< ndiff >>
rect 0 0 x0 400
<< end >>

magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
use sg13_lv_nmos_X m1
transform 1 0 0 0 1 0
box 0 0 100 100
<< end >>

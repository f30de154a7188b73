magic
tech sky130A
magscale 1 2
timestamp 0
<< nmoslvt >>
rect 0 0 30 84
<< psubdiff >>
rect -100 -100 130 -40
rect -100 124 130 184

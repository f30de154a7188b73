magic
tech nokit
magscale 1 2
timestamp 0
<< nmoslvt >>
rect 0 0 30 84
<< end >>

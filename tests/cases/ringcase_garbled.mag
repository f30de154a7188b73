* ring test: not a layout
M1 d g s b nfet_01v8 w=1 l=0.15
.end

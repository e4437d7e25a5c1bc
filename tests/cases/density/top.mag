magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 -2000 8000 4000
<< metal2 >>
rect 0 0 200 2000
rect 600 0 800 800
rect 650 800 750 1000
rect 600 1000 800 2000
rect 1200 0 1400 800
rect 1200 1000 1400 2000
<< via2 >>
rect -8 2000 208 2136
rect 2000 0 2216 136
rect 2000 136 2136 300
<< metal3 >>
rect -1000 1992 -8 2144
rect 208 1992 1200 2144
<< labels >>
rlabel metal3 -1000 1992 -960 2032 0 net
port 1 nsew
use unit  unit_0
timestamp 0
transform 0 -1 4000 1 0 0
box -400 -120 400 120
use unit  unit_1
timestamp 0
transform 1 0 6000 0 1 0
box -400 -120 400 120
<< properties >>
string FIXED_BBOX -1000 0 7000 2200
<< end >>

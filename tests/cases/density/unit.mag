magic
tech sky130A
magscale 1 2
timestamp 0
<< metal2 >>
rect -400 -120 -26 120
rect 26 -120 400 120
<< via1 >>
rect -26 -122 26 122
<< end >>

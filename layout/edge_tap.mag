magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< metal1 >>
rect -129 65 -71 107
<< via1 >>
rect -120 66 -80 106
<< via2 >>
rect -120 66 -80 106
<< end >>

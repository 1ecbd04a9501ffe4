magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< metal1 >>
rect -111 65 -53 107
<< via1 >>
rect -102 66 -62 106
<< via2 >>
rect -102 66 -62 106
<< end >>

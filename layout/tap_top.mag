magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< psd >>
rect -100 56 100 116
<< psc >>
rect -16 70 16 102
<< metal1 >>
rect -100 70 100 102
rect 71 65 129 107
<< via1 >>
rect 80 66 120 106
<< via2 >>
rect 80 66 120 106
<< end >>

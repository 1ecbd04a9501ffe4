magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< ndiff >>
rect -30 21 30 183
<< poly >>
rect -100 89 100 115
<< ndc >>
rect -16 35 16 67
rect -16 137 16 169
<< metal1 >>
rect -43 30 43 72
rect -100 137 100 169
rect 71 132 129 174
<< via1 >>
rect -20 31 20 71
rect 80 133 120 173
<< end >>

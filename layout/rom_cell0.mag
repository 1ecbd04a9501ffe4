magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< ndiff >>
rect -30 21 30 183
<< poly >>
rect -82 89 82 115
<< ndc >>
rect -16 35 16 67
rect -16 137 16 169
<< metal1 >>
rect -43 30 43 72
rect -82 137 82 169
rect 53 132 111 174
<< via1 >>
rect -20 31 20 71
rect 62 133 102 173
<< end >>

magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< ndiff >>
rect -60 21 60 183
<< poly >>
rect -82 89 82 115
<< ndc >>
rect -46 35 46 67
rect -46 137 46 169
<< metal1 >>
rect -56 30 56 72
rect -82 137 82 169
rect 53 132 111 174
<< metal2 >>
rect -20 22 20 226
<< via1 >>
rect -20 31 20 71
rect 62 133 102 173
<< via2 >>
rect -20 31 20 71
<< end >>

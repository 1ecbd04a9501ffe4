magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< ndiff >>
rect -60 21 60 183
<< poly >>
rect -100 89 100 115
<< ndc >>
rect -46 35 46 67
rect -46 137 46 169
<< metal1 >>
rect -56 30 56 72
rect -100 137 100 169
rect 71 132 129 174
<< metal2 >>
rect -20 22 20 226
<< via1 >>
rect -20 31 20 71
rect 80 133 120 173
<< via2 >>
rect -20 31 20 71
<< end >>

magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< poly >>
rect -228 89 -100 115
rect -228 72 -168 132
<< pc >>
rect -214 86 -182 118
<< metal1 >>
rect -224 86 -128 174
rect -129 132 -71 174
<< via1 >>
rect -120 133 -80 173
<< end >>

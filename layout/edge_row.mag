magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< poly >>
rect -228 89 -100 115
rect -228 72 -168 132
rect -228 191 -100 217
rect -228 174 -168 234
<< pc >>
rect -214 86 -182 118
rect -214 188 -182 220
<< metal1 >>
rect -285 86 -172 118
rect -285 188 -172 220
rect -129 132 -71 174
<< via1 >>
rect -120 133 -80 173
<< end >>

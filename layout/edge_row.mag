magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< poly >>
rect -210 89 -82 115
rect -210 72 -150 132
rect -210 191 -82 217
rect -210 174 -150 234
<< pc >>
rect -196 86 -164 118
rect -196 188 -164 220
<< metal1 >>
rect -267 86 -154 118
rect -267 188 -154 220
rect -111 132 -53 174
<< via1 >>
rect -102 133 -62 173
<< end >>

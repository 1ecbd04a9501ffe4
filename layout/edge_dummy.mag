magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< poly >>
rect -210 89 -82 115
rect -210 72 -150 132
<< pc >>
rect -196 86 -164 118
<< metal1 >>
rect -206 86 -110 174
rect -111 132 -53 174
<< via1 >>
rect -102 133 -62 173
<< end >>

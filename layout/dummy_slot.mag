magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< poly >>
rect -82 89 82 115
<< metal1 >>
rect -82 137 82 169
rect 53 132 111 174
<< via1 >>
rect 62 133 102 173
<< end >>

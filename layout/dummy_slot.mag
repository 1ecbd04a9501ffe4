magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< poly >>
rect -100 89 100 115
<< metal1 >>
rect -100 137 100 169
rect 71 132 129 174
<< via1 >>
rect 80 133 120 173
<< end >>

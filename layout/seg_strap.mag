magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< psd >>
rect -82 56 82 116
<< poly >>
rect -82 264 82 290
rect -82 366 82 392
<< psc >>
rect -16 70 16 102
<< metal1 >>
rect -82 70 82 102
rect 53 65 111 107
<< metal2 >>
rect -20 0 20 490
<< via1 >>
rect 62 66 102 106
<< via2 >>
rect 62 66 102 106
rect 62 429 102 469
rect -20 308 20 348
<< end >>

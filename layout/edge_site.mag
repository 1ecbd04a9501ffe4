magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< poly >>
rect -210 264 -82 290
rect -210 247 -150 307
rect -210 366 -82 392
rect -210 349 -150 409
<< pc >>
rect -196 261 -164 293
rect -196 363 -164 395
<< metal1 >>
rect -267 261 -154 293
rect -267 363 -154 395
rect -111 65 -53 107
<< via1 >>
rect -102 66 -62 106
<< via2 >>
rect -102 66 -62 106
rect -102 429 -62 469
<< end >>

magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< poly >>
rect -228 264 -100 290
rect -228 247 -168 307
rect -228 366 -100 392
rect -228 349 -168 409
<< pc >>
rect -214 261 -182 293
rect -214 363 -182 395
<< metal1 >>
rect -285 261 -172 293
rect -285 363 -172 395
rect -129 65 -71 107
<< via1 >>
rect -120 66 -80 106
<< via2 >>
rect -120 66 -80 106
rect -120 429 -80 469
<< end >>

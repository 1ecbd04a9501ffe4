magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< psd >>
rect -82 56 82 116
<< ndiff >>
rect -60 196 60 460
<< poly >>
rect -82 264 82 290
rect -82 366 82 392
<< psc >>
rect -16 70 16 102
<< ndc >>
rect -46 210 46 242
rect -46 312 46 344
rect -46 414 46 446
<< metal1 >>
rect -82 70 82 102
rect 53 65 111 107
rect -56 205 56 247
rect -56 307 56 349
rect -56 409 56 451
<< metal2 >>
rect -50 299 50 357
<< via1 >>
rect 62 66 102 106
rect -20 206 20 246
rect -20 308 20 348
rect -20 410 20 450
<< via2 >>
rect 62 66 102 106
rect 62 429 102 469
rect -20 308 20 348
<< end >>

magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< psd >>
rect -100 56 100 116
<< ndiff >>
rect -60 196 60 460
<< poly >>
rect -100 264 100 290
rect -100 366 100 392
<< psc >>
rect -16 70 16 102
<< ndc >>
rect -46 210 46 242
rect -46 312 46 344
rect -46 414 46 446
<< metal1 >>
rect -100 70 100 102
rect 71 65 129 107
rect -56 205 56 247
rect -56 307 56 349
rect -56 409 56 451
<< metal2 >>
rect -50 299 50 357
<< via1 >>
rect 80 66 120 106
rect -20 206 20 246
rect -20 308 20 348
rect -20 410 20 450
<< via2 >>
rect 80 66 120 106
rect 80 429 120 469
rect -20 308 20 348
<< end >>

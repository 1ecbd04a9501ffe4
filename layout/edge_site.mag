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
rect -285 255 -172 299
rect -285 357 -172 401
rect -129 65 -71 107
<< metal2 >>
rect -285 249 -175 305
rect -285 351 -175 407
<< metal3 >>
rect -285 249 -175 305
rect -285 351 -175 407
<< metal4 >>
rect -280 257 -230 297
rect -280 359 -230 399
<< via1 >>
rect -120 66 -80 106
rect -270 257 -230 297
rect -270 359 -230 399
<< via2 >>
rect -120 66 -80 106
rect -120 429 -80 469
rect -270 257 -230 297
rect -270 359 -230 399
<< via3 >>
rect -270 257 -230 297
rect -270 359 -230 399
<< end >>

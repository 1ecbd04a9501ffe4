magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< poly >>
rect -228 89 -100 115
rect -228 72 -168 132
rect -228 191 -100 217
rect -228 174 -168 234
<< pc >>
rect -214 86 -182 118
rect -214 188 -182 220
<< metal1 >>
rect -285 80 -172 124
rect -285 182 -172 226
rect -129 132 -71 174
<< metal2 >>
rect -285 74 -175 130
rect -285 176 -175 232
<< metal3 >>
rect -285 74 -175 130
rect -285 176 -175 232
<< metal4 >>
rect -280 82 -230 122
rect -280 184 -230 224
<< via1 >>
rect -120 133 -80 173
rect -270 82 -230 122
rect -270 184 -230 224
<< via2 >>
rect -270 82 -230 122
rect -270 184 -230 224
<< via3 >>
rect -270 82 -230 122
rect -270 184 -230 224
<< end >>

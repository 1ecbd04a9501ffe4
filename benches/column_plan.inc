* Reads of the all-zero image for the column bench: four segments, every read a 0
.param reads=4
.param row1=8 col1=3 bit1=0
.param row2=40 col2=2 bit2=0
.param row3=72 col3=4 bit3=0
.param row4=120 col4=3 bit4=0

* Reads of the all-zero image for the column bench: four segments, and each read moves PA, PB and the
* segment select; the second and fourth read a quiet column of the group, which holds no cell and reads 1,
* so DOUT moves on every read as well
.param reads=4
.param row1=8 col1=3 bit1=0
.param row2=37 col2=0 bit2=1
.param row3=74 col3=4 bit3=0
.param row4=127 col4=6 bit4=1

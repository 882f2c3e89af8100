magic
tech sky130A
timestamp 1700000000
<< metal1 >>
rect 20 0 46 62
rect 62 0 88 62
rect 40 83 68 118
<< labels >>
rlabel metal1 20 0 46 20 0 S
port 1 nsew
rlabel metal1 62 0 88 20 0 D
port 2 nsew
rlabel metal1 40 108 68 118 0 G
port 3 nsew
<< properties >>
string FIXED_BBOX 0 0 108 118
string GOAD_KIND mos
<< end >>

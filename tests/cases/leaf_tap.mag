magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< metal1 >>
rect 0 70 400 138
<< labels >>
rlabel metal1 0 70 400 138 0 B
port 1 nsew
<< properties >>
string FIXED_BBOX 0 0 400 208
string GOAD_KIND tap
<< end >>

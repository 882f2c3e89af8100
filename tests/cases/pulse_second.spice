* stand-in for hpdrv: an integrator and a second pole behind an ideal buffer
* The loop at a gain of -1 has wu = gm/(2 c1) and a second pole at 1/(r2 c2), so that the closed
* loop is of second order with zeta = 1/(2 sqrt(wu r2 c2)).
.subckt hpdrv INP INN OUT IBIAS VDDA VSSA VDDH VSSH
gfirst 0 x INP INN 50u
cfirst x 0 30p
rfirst x 0 1g
esecond y 0 x 0 1
rsecond y z 100k
csecond z 0 9p
eout OUT 0 z 0 1
rbias IBIAS VSSA 10k
.ends hpdrv

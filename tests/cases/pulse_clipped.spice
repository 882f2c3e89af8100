* stand-in for hpdrv: a clipped transconductance into an integrator behind an ideal buffer
* The output slews at irise/c1 upwards and ifall/c1 downwards, and settles in about 10 ns.
.subckt hpdrv INP INN OUT IBIAS VDDA VSSA VDDH VSSH
bfirst 0 x i = max(-{ifall}, min({irise}, 5m * (v(INP) - v(INN))))
cfirst x 0 30p
rfirst x 0 1g
eout OUT 0 x 0 1
rbias IBIAS VSSA 10k
.ends hpdrv

pencil_rlc: series rlc from in to out and a separate rc section, for sizing/pencil.py

* poles at -r1/2l1 +/- j sqrt(1/(l1 c1) - (r1/2l1)^2) and -1/(r2 c2)
vin in 0 dc 0 ac 1
r1 in mid 20
l1 mid out 1e-6
c1 out 0 1e-9
r2 in low 1000
c2 low 0 1e-9

* isolated 1 ohm || 1 F node, whose diagonal gives ag0 of the transient matrix
rag nag 0 1
cag nag 0 1

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
mdump
tran 1f 10f
mdump
ac dec 100 1 1g
wrdata pencil_ac.txt v(out)
.endc

.end

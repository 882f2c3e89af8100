pencil: conductance and capacitance matrices of hpdrv at a gain of -1 into 10 kohm and 200 pF, with the ac sweep they are checked against

* supplies and bias
vdda vdda 0 {vdd}
vssa vssa 0 {-vdd}
vddh vddh 0 {vddh}
vssh vssh 0 {-vddh}
ibias vdda ibias 10u

* inverting gain of -1
vin in 0 dc 0 ac 1
rin in inn 10k
rf out inn 10k
xdut 0 inn out ibias vdda vssa vddh vssh hpdrv

* load
rload out 0 10k
cload out 0 200p

* isolated 1 ohm || 1 F node, whose diagonal gives ag0 of the transient matrix
rag nag 0 1
cag nag 0 1

* mdump needs klu, where it prints the matrix to the log. Under sparse it prints the LU factors instead.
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

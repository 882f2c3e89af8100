quiescent: supply power at rest, and the output swing of the closed loop into 16 ohm

* rails, bias and the inverting gain of -1
vdda vdda 0 {vdd}
vssa vssa 0 {-vdd}
vddh vddh 0 {vddh}
vssh vssh 0 {-vddh}
ibias 0 ibias 10u
* input ramp for the swing, 1.8 V a millisecond, far slower than the loop
vin in 0 0 pwl(0 0 1m -1.8 2m 0 3m 1.8)
rin in inn 10k
rf out inn 10k
rload out 0 16
xdut 0 inn out ibias vdda vssa vddh vssh hpdrv

* Both operating points go straight to gmin stepping. Plain Newton from zero can throw NC, which
* only XRC holds at dc, past the 290 V where the xhigh_po resistance turns negative, and on to an overflow.
.option noopiter

.control
set num_threads=1
op

* power delivered by the four rails; iq_out_ua is the whole draw of VDDH
let power = -(v(vdda) * i(vdda) + v(vssa) * i(vssa) + v(vddh) * i(vddh) + v(vssh) * i(vssh))
let power_mw = power * 1e3
let iq_out_ua = -i(vddh) * 1e6
echo "power_mw = $&power_mw"
echo "iq_out_ua = $&iq_out_ua"

* The output is -vin until it clips. The slow ramp stands in for a dc sweep, which sent
* ngspice's Newton steps far enough into the clipped loop to overflow the resistor model.
tran 5u 3m 0 5u
let swing_pos_v = vecmax(v(out))
let swing_neg_v = vecmin(v(out))
echo "swing_pos_v = $&swing_pos_v"
echo "swing_neg_v = $&swing_neg_v"
.endc

.end

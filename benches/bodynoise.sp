bodynoise: one res_xhigh_po_5p73 at 10 uA, bare and with the noise bench's body generator

ibare 0 bare dc 10u ac 1
xbare bare 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=60

iwith 0 with dc 10u ac 1
xwith with 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=60
rbody_xwith nbody_xwith 0 1k
vbody_xwith nbody_xwith 0 0
fbody_xwith xwith.x0.t1 xwith.x0.t2 vbody_xwith 1

.control
set num_threads=1
set sqrnoise
op
let body = (v(xwith.x0.t1) - v(xwith.x0.t2)) / @r.xwith.x0.rend1[i]
let resistance = v(with) / 10u
alter rbody_xwith = body
echo "body_ohm = $&body"
echo "resistance_ohm = $&resistance"

* 1 kHz to 3 kHz, flat, so the totals are densities times 2 kHz
noise v(bare) ibare lin 3 1k 3k 1
setplot noise2
let bare_v2 = onoise_total
echo "bare_v2 = $&bare_v2"
noise v(with) iwith lin 3 1k 3k 1
setplot noise4
let with_v2 = onoise_total
echo "with_v2 = $&with_v2"
.endc

.end

* matching constants without the xhigh_po body
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ;  Pmos VT
+ sw_mm_sky130_fd_pr__res_high_po = 2.060e-02 ;  300 Ohm-sq Poly resistor

.subckt mirror_pfet IN OUT S B
XA1 IN IN S B sky130_fd_pr__pfet_01v8 W=4 L=1
XA2 IN IN S B sky130_fd_pr__pfet_01v8 W=4 L=1
XB1 OUT IN S B sky130_fd_pr__pfet_01v8 W=4 L=1
XB2 OUT IN S B sky130_fd_pr__pfet_01v8 W=4 L=1
XB3 OUT IN S B sky130_fd_pr__pfet_01v8 W=4 L=1
XB4 OUT IN S B sky130_fd_pr__pfet_01v8 W=4 L=1
XB5 OUT IN S B sky130_fd_pr__pfet_01v8 W=4 L=1
XD1 B B B B sky130_fd_pr__pfet_01v8 W=4 L=1
XD2 B B B B sky130_fd_pr__pfet_01v8 W=4 L=1
.ends mirror_pfet

.subckt mirror_pfet5 IN OUT S B
XA1 IN IN S B sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1
XB1 OUT IN S B sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1
XB2 OUT IN S B sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1
XB3 OUT IN S B sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1
XD1 B B B B sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1
XD2 B B B B sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1
.ends mirror_pfet5

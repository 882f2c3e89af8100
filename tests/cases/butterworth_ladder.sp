butterworth ladder: third-order lowpass at 1 MHz between 1 kohm ends, poles at -1 and -0.5 +/- j0.866 times 1 MHz

* normalised values 1 F, 2 H, 1 F scaled to 1 kohm and 2 pi 1 MHz
vin in 0 dc 0 ac 1
rs in n1 1k
c1 n1 0 159.154943p
l2 n1 n2 318.309886u
c3 n2 0 159.154943p
rl n2 0 1k

.control
set wr_singlescale
set wr_vecnames
ac dec 100 1k 1g
wrdata ladder.txt v(n2)
.endc

.end

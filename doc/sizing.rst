Compensation sizing
===================

The driver's compensation is sized in Tcl (sizing/) before it is drawn. The
model is the equivalent circuit of the reference paper (Three-Stage Class-AB
16 Ω Headphone Driver Capable of Handling Wide Range of Load Capacitance,
Sections II and III): the first stage and Cc1 form an integrator, and the second
and third stages form a biquad whose Q decides how the closed-loop poles move
with the load. Equations (2) to (9) of the paper and the efficiency expression
of its Appendix A are procedures in sizing/equations.tcl.

The tables below were printed by ``make sizing`` from sizing/driver.inputs and
are checked against a new run by tests/sizing.test. The values for the
schematic are written to build/sizing/values.tcl.

Inputs
------

The small-signal inputs are taken from the driver schematic at its closed-loop
operating point at tt and 27 C (``tclsh sizing/schematic.tcl -corner tt``). The
finger counts and the EKV fits of one output finger come from an ngspice run of
single fingers (sizing/devices.sp, run by ``tclsh sizing/characterise.tcl``).
Every other input is a design choice or an estimate, and the input file gives
the reason for each.

========  ==========  ====================================================
input     value       source
========  ==========  ====================================================
G_m1      46.7 uS     input pair, ten nfet_01v8 4/1 fingers a side at 2 uA
G_m2      342 uS      twice the gm of M8 (two 4/1 fingers at 11 uA)
G_m3      9.41 mS     M1 (140 fingers of 5/0.5) and M2 (240) at 281 uA
C_p3      2.03 pF     1.73 pF of M1 and M2 gates, 0.3 pF estimated for the
                      other devices on the node and its wiring
C_gd      0.45 pF     gate-drain capacitance of M1 and M2
I_Q       281 uA      current of M1 at rest
f_CL      120 kHz     closed-loop bandwidth of the gain of -1
beta      0.5         feedback factor with R_in = R_f
========  ==========  ====================================================

The current of M8 is set by the current balance at the NMOS-gate node GN, so a
change of M5, M6 or the sink beside M5 moves G_m2. The small-signal inputs must
then be taken from the schematic again before the sizing is run.

Conditions (3) and (5) are written for unity feedback. With the feedback factor
of the bench, the procedure sets the integrator's unity-gain frequency
beta G_m1 / Cc1 to the closed-loop bandwidth.

Design procedure
----------------

The analytic peak of (9) over every load is
Q_max = 0.5 sqrt((1 + C_p3/C_D2) G_m2/G_mD) at C_L = G_m3 C_D2/G_mD. It does not
depend on G_m3, so the damping only needs G_mD to be a fixed fraction of G_m2
for a given C_D2. The procedure runs as follows.

1. For each C_D2 from 0.5 pF to 30 pF (400 steps on a log scale) G_mD is the
   least value that holds Q_max at 0.9, clipped to what 20 uA in each of M5
   and M6 at 0.2 V overdrive allows. The Q of (9) is swept over 60 loads from
   1 pF to 22 nF, and a C_D2 whose swept peak exceeds 1.0 is dropped.
2. At 22 nF the damped biquad is slow, and its 45-degree frequency sets the
   bandwidth. The smallest C_D2 whose 45-degree frequency is within 5 % of the
   best is chosen, because a larger one buys little speed for its area.
3. The closed-loop bandwidth must lie below that frequency, and Cc1 is
   beta G_m1 / omega_CL.
4. C_D sets G_B/C_D a decade below the closed-loop bandwidth with R_B at 2 Mohm.
   R_c and C2 place the zero at twice and the pole at ten times the
   closed-loop bandwidth.
5. The gate-drain capacitance of M1 and M2 lies in parallel with C_D2, so the
   drawn capacitor is the difference.

The procedure fails with a message, and writes no values, when no C_D2 holds
the bound, when the closed-loop target lies above the 45-degree frequency at
22 nF, or when R_B is not large against 1/G_mD.

Results
-------

Biquad Q against the load (10 kohm)
-----------------------------------

=======  =====  ======  ========
C_L      NMC    DFCFC   proposed
=======  =====  ======  ========
1 pF     0.005  18.342  0.087
1.18 pF  0.005  16.852  0.094
1.4 pF   0.006  15.482  0.103
1.66 pF  0.006  14.225  0.112
1.97 pF  0.007  13.069  0.122
2.33 pF  0.007  12.007  0.132
2.76 pF  0.008  11.032  0.144
3.27 pF  0.009  10.135  0.156
3.88 pF  0.009  9.312   0.170
4.6 pF   0.010  8.555   0.185
5.45 pF  0.011  7.860   0.201
6.45 pF  0.012  7.222   0.218
7.64 pF  0.013  6.635   0.236
9.05 pF  0.014  6.096   0.256
10.7 pF  0.016  5.601   0.278
12.7 pF  0.017  5.146   0.301
15.1 pF  0.018  4.728   0.326
17.8 pF  0.020  4.343   0.353
21.1 pF  0.022  3.991   0.381
25 pF    0.024  3.666   0.411
29.6 pF  0.026  3.368   0.443
35.1 pF  0.028  3.095   0.477
41.6 pF  0.031  2.843   0.512
49.3 pF  0.033  2.612   0.548
58.4 pF  0.036  2.400   0.585
69.2 pF  0.040  2.205   0.623
82 pF    0.043  2.026   0.661
97.1 pF  0.047  1.861   0.699
115 pF   0.051  1.710   0.736
136 pF   0.056  1.571   0.771
161 pF   0.061  1.444   0.803
191 pF   0.066  1.326   0.832
227 pF   0.072  1.219   0.856
268 pF   0.078  1.120   0.876
318 pF   0.085  1.029   0.890
377 pF   0.093  0.945   0.898
446 pF   0.101  0.868   0.900
529 pF   0.110  0.798   0.895
626 pF   0.119  0.733   0.884
742 pF   0.130  0.673   0.867
879 pF   0.141  0.619   0.845
1.04 nF  0.154  0.568   0.818
1.23 nF  0.167  0.522   0.787
1.46 nF  0.182  0.480   0.753
1.73 nF  0.198  0.441   0.717
2.05 nF  0.216  0.405   0.680
2.43 nF  0.235  0.372   0.642
2.88 nF  0.256  0.342   0.604
3.41 nF  0.278  0.314   0.566
4.04 nF  0.303  0.289   0.530
4.79 nF  0.330  0.265   0.494
5.67 nF  0.359  0.244   0.460
6.72 nF  0.391  0.224   0.427
7.96 nF  0.425  0.206   0.396
9.43 nF  0.463  0.189   0.367
11.2 nF  0.504  0.174   0.339
13.2 nF  0.548  0.159   0.313
15.7 nF  0.597  0.146   0.289
18.6 nF  0.650  0.135   0.267
22 nF    0.707  0.124   0.246
=======  =====  ======  ========

Peak Q from 1 pF to 22 nF
-------------------------

==================  ======  ======  ====================================
network             peak Q  at C_L  sized with
==================  ======  ======  ====================================
NMC                 0.707   22 nF   C_c2 = 1.6 nF for Q = 0.707 at 22 nF
DFCFC               18.342  1 pF    chosen G_mD, no C_D2
proposed            0.900   446 pF  chosen values
proposed, analytic  0.900   428 pF  chosen values
==================  ======  ======  ====================================

Chosen values
-------------

=======  =========  ===========================================
element  value      note
=======  =========  ===========================================
Cc1      31 pF      beta G_m1 / omega_CL
G_mD     139 uS     M5 and M6, 6.97 uA each at 0.2 V overdrive
C_D2     6.33 pF    drawn 5.88 pF, the rest is Cgd of M1 and M2
C_D      6.63 pF    G_B / C_D at omega_CL / 10.0
R_B      2 MOhm     G_mD R_B = 279
R_c      17.1 kOhm  zero at 2.0 omega_CL
C2       7.74 pF    pole at 10.0 omega_CL
=======  =========  ===========================================

Loop at the largest load
------------------------

======================================================  ========
figure                                                  value
======================================================  ========
closed-loop bandwidth                                   120 kHz
biquad pole magnitude at 22 nF                          666 kHz
biquad 45-degree frequency at 22 nF                     155 kHz
biquad Q at 22 nF                                       0.246
biquad lag at the bandwidth, 22 nF                      37.1 deg
lead of R_c and C2 at the bandwidth                     20.9 deg
loss bandwidth over 2 omega_CL, (5)                     11.05
omega_23 squared over 2 omega_CL squared at 22 nF, (6)  15.38
node capacitance C_p3                                   2.03 pF
======================================================  ========

Efficiency at 50 mA peak into 16 ohm
------------------------------------

======  ============  ======  =======  ======  ======
signal  crest factor  I_Q     P_AVG    P_L     P_EFF
======  ============  ======  =======  ======  ======
sine    1.41          281 uA  28.7 mW  20 mW   69.6 %
sine    1.41          0 A     28.3 mW  20 mW   70.7 %
music   8.91          281 uA  4.94 mW  504 uW  10.2 %
music   8.91          0 A     4.49 mW  504 uW  11.2 %
======  ============  ======  =======  ======  ======

Damping faults, biquad Q (10 kohm)
----------------------------------

=========  =====  ======  =====  =====  ================  =================
case       1 pF   200 pF  1 nF   22 nF  peak              over the bound at
=========  =====  ======  =====  =====  ================  =================
nominal    0.087  0.839   0.825  0.246  0.900 at 446 pF   none
G_mD / 4   0.087  1.102   1.737  0.931  1.800 at 1.73 nF  200 pF, 1 nF
C_D2 / 10  0.480  1.224   0.637  0.141  1.606 at 41.6 pF  200 pF
=========  =====  ======  =====  =====  ================  =================

Bias copy M1b at a fraction of its width
----------------------------------------

=========  =========  =======  ====  ==================
M1b width  copy step  I_Q      rise  output stage power
=========  =========  =======  ====  ==================
1/1        0 mV       281 uA   1.00  0.93 mW
1/4        88 mV      700 uA   2.49  2.31 mW
1/16       191 mV     2.61 mA  9.30  8.62 mW
=========  =========  =======  ====  ==================

Findings
--------

The Q bound limits the speed at the largest load. With G_mD held at the
analytic peak, the slow real pole of the biquad at 22 nF cannot pass
4 Q_max^2 G_m3/C_L (221 kHz at Q_max = 0.9), and the closed-loop bandwidth is set at 120 kHz, 0.77
of the 45-degree frequency. A 31 pF Cc1 then needs G_m1 near 47 uS, so the
input pair runs at 2 uA a side in weak inversion. The slew rate of the first
stage is about 4 uA / 31 pF = 0.13 V/us, under the 0.4 V/us of the slew-rate
stretch row. The thermal noise of the pair is about 24 nV/rtHz at the input,
or 6.9 uV rms at the output over 20 Hz to 20 kHz with a noise gain of 2.

In the model, G_mD at a quarter raises the Q at 200 pF only to 1.10, and C_D2
at a tenth leaves the Q at 1 pF at 0.48 and bites at 200 pF and near 40 pF
instead. At 1 pF and 10 kohm the biquad of (9) lies near 100 MHz, far above
the loop's crossing, so the loop bench on the schematic decides whether each
fault fails its row.

Appendix A takes the rms load current as the mean current. For a sine at
I_Q = 0 it therefore gives 70.7 %, where an ideal class-B stage reaches
pi/4 = 78.5 %.

The bias-copy fault uses the EKV model fitted to one 5/0.5 finger of each
thick-oxide device (rms error of ln I under 0.03 from 1 nA to 30 uA). Body
effect and drain voltage are left out, because each loop device faces a copy at
the same terminal voltages. The floating pair carries 10 uA in two fingers of
M3 and four of M4. In weak inversion the two loops give a rise of
(k + 1)/2 for a copy at 1/k, which tests/sizing.test checks. The fitted model
gives 2.49 times for a quarter and 9.30 times for a sixteenth. The output stage
alone then dissipates 2.31 mW and 8.62 mW, so only the sixteenth is certain to
exceed the 3 mW quiescent-power limit of the specification.

Pole fit
--------

The predicted Q is held against the closed-loop poles of the schematic.
benches/closedloop.sp runs the driver at a gain of -1 (R_in = R_f = 10 kohm) at
tt and 27 C, with no choke, at C_L of 1 pF, 200 pF, 1 nF, 5 nF and 22 nF, each
with 10 kohm and with 16 ohm. For each load it writes the closed-loop response
from 1 Hz to 1 GHz at 100 points a decade, and the two Tian injections of the
loop bench, from which the unity crossing of the loop gain is read.
``make polefit`` (sizing/polefit.tcl) runs the deck on the schematic and on
copies patched with the two damping faults, fits every response and prints the
tables below. It fails when this section differs from its run, and
``make polefit-doc`` writes the section.

The fit (sizing/fit.tcl) is Levy's linear least-squares fit of N(s)/D(s), with
numerator and denominator of equal order and s scaled by the geometric centre
of the band. Sanathanan-Koerner passes weight each point by 1/|D| of the
previous pass, so the fit minimises the distance of N/D from the data. The
passes stop when |D| changes by less than 1e-9 at every point, or after 30. The
order is the least from 2 to 12 whose rms residual is at most 1e-4 of the
response at 1 Hz, and a response that no order fits fails the run. The residual
counts each pole by its share of the response, so a pair that lies 40 dB down
goes unseen under a looser bound: at 1e-3 the fit of a stand-in took order 3
and lost its 5 MHz pair (tests/polefit.test, fit-known-poles). The roots of D
are found by the Aberth-Ehrlich iteration. A pole in the right half-plane with
a magnitude inside the band is flagged RHP, and one beyond 1 GHz, where there is
no data, is printed as beyond the band. The dominant pair is the complex pair
of least magnitude inside the band, and its Q is |p|/(2 |Re p|).

"Q of (9)" is equation (9) with the sizing's G_m2, G_m3, C_p3, G_mD and C_D2,
with G_mD at a quarter or C_D2 at a tenth for the faults. Equation (9) has no
load resistor, so the same value stands beside the 16 ohm rows. "Q closed" is
the dominant pair of the same biquad behind the integrator, G_m1 into Cc1 in
series with R_c and C2 in parallel, closed at the feedback factor of 0.5
(sizing::closed_loop). A load is a miss where the fitted Q and the Q of (9)
differ by more than a factor of 1.5, or where (9) predicts a pair (Q above 0.5)
and the fit finds none. Every miss is given its cause by fixed rules (fit::cause):

* a 16 ohm load lies outside equation (9),
* a fitted pair within a factor of 1.5 of the closed model is put down to
  closing the loop,
* any other pair is listed with its cause not found.

Second method
~~~~~~~~~~~~~

ngspice's pole-zero analysis does not serve this netlist. With klu it refuses
to run, and with the sparse solver the pole search at 10 kohm and 200 pF gave
up at its iteration limit after 7749 trials, found none of the complex pairs
near 6 MHz, and printed 114 of its 326 poles in the right half-plane, while
the zero search had not finished after an hour. The search limits are fixed in
ngspice, so no option helps. The second method therefore takes the linear
model that ngspice itself assembles. At the operating point ``mdump`` prints
the conductance matrix G, and after one transient step of 1 fs it prints
G + a C, where the coefficient a is read from the diagonal of an isolated node
of 1 ohm and 1 F. The poles are the eigenvalues s of G + s C = 0
(sizing/pencil.py with numpy, from benches/pencil.sp). The script fails unless
the matrices reproduce ngspice's own AC response of the same run, and
``make polefit`` fails unless its dominant pair at 10 kohm and 200 pF lies
within 5 % of the fitted pair in magnitude and in Q.

Checks
~~~~~~

tests/polefit.test recovers a stand-in with a real pole at 80 kHz, one at
2 MHz, a pair at 5 MHz with a Q of 1.2 and a zero at 300 MHz, and an ngspice
run of a third-order Butterworth ladder at 1 MHz, each within 1 %. It flags the
right-half-plane case of the design review (DR-9), T(s) = 0.3/(s (1 - 0.5 s +
s^2)) closed at unity, with its pair at 0.376 +/- j1.024. It also holds the
verdict at 1.49 and 1.51 times the prediction both ways, the worst ratio and the
dominant pair in both orders, the closed model against hand coefficients, and
fails on a missing, empty, truncated or garbled response file.

Findings
~~~~~~~~

The figures below are from ``make polefit`` on the schematic at tt. At 10 kohm
and 200 pF the fit and the matrix poles give the same pair within 0.01 %, and
its Q of 1.08 is 1.29 times the Q of equation (9), inside the factor of 1.5.
From 1 nF to 22 nF the fitted Q lies 1.5 to 2.4 times above (9), and the model
closed through Cc1, R_c and C2 holds each of them within the factor. Above the
zero of R_c the outer loop gain falls only slowly, and at the pair it is still
0.11 at 200 pF and 0.21 at 1 nF (the Tian probe of the same runs), so closing
the loop lowers the damping of the pair, and at 5 nF and 22 nF, where the biquad
of (9) is overdamped, closing the loop forms the pair. The same model places
the two lower real poles that every 10 kohm fit shows, the closed-loop pole
near 83 kHz and the pole of R_c and C2 near 1.9 MHz. At 1 pF the biquad of (9)
is overdamped near 99 MHz, and its lower real pole (8.65 MHz) lies near the
fitted 8.42 MHz, but the fit also holds a pair at 118 MHz with a Q of 0.62
that neither model explains, so the load is listed as a miss. With 16 ohm
every load shows the closed loop's own pair near 18 kHz with a Q near 0.54,
which (9) does not describe. No fitted pole lies in the right half-plane.

The fault tables take the Q of (9) from the sized G_m2 and G_m3 with G_mD at a
quarter or C_D2 at a tenth. The quarter-width patch also raises G_m3 from 9.41
to 17.6 mS and G_m2 by 5 % (Driver schematic, Design faults), which these
predictions leave out, and three of its 10 kohm loads are listed with no cause
found. Its damped pair at 200 pF has a Q of 1.28 at 8.08 MHz, 60 times the
unity crossing of the loop, and the pair of the C_D2 patch at 1 pF has a Q of
0.97 at 54.8 MHz. Both lie far above the crossing, which is why neither fault
moves the phase margin of its row (Driver schematic, Design faults).

Results
~~~~~~~

.. begin pole fit

.. written by sizing/polefit.tcl (make polefit-doc) from the run of make polefit

Against the matrix poles
~~~~~~~~~~~~~~~~~~~~~~~~

At 10 kohm and 200 pF the matrix poles put the dominant pair at 5.87 MHz with a Q of 1.084, and the fit at 5.87 MHz with a Q of 1.084. The two differ by less than 0.1 % in magnitude and in Q. The matrix poles below 20 MHz on the real axis lie at 8.58 kHz, 12 kHz, 82.5 kHz, 1.93 MHz, 13 MHz.

Fitted against predicted Q
~~~~~~~~~~~~~~~~~~~~~~~~~~

======  =======  ========  ========  ========  =====  ========  ==============  =====  ===  =======
C_L     load     Q of (9)  Q closed  fitted Q  ratio  pair at   unity crossing  order  RHP  verdict
======  =======  ========  ========  ========  =====  ========  ==============  =====  ===  =======
1 pF    10 kohm  0.087     none      0.620     7.14   118 MHz   131 kHz         10          MISS
200 pF  10 kohm  0.839     0.876     1.084     1.29   5.87 MHz  132 kHz         7
1 nF    10 kohm  0.825     0.989     1.247     1.51   2.59 MHz  132 kHz         5           MISS
5 nF    10 kohm  0.485     0.719     0.822     1.70   1.09 MHz  133 kHz         4           MISS
22 nF   10 kohm  0.246     0.584     0.597     2.43   157 kHz   114 kHz         5           MISS
1 pF    16 ohm   0.087     none      0.545     6.28   18.3 kHz  33.8 kHz        10          MISS
200 pF  16 ohm   0.839     0.876     0.545     0.65   18.3 kHz  33.8 kHz        9           MISS
1 nF    16 ohm   0.825     0.989     0.545     0.66   18.3 kHz  33.8 kHz        7           MISS
5 nF    16 ohm   0.485     0.719     0.544     1.12   18.4 kHz  33.8 kHz        6
22 nF   16 ohm   0.246     0.584     0.540     2.19   18.7 kHz  33.9 kHz        6           MISS
======  =======  ========  ========  ========  =====  ========  ==============  =====  ===  =======

Misses:

* 1 pF, 10 kohm: The fitted pair (Q 0.620 at 118 MHz) has no counterpart in equation (9) or in the model closed through Cc1, R_c and C2, which gives only real poles; the cause is not found.
* 1 nF, 10 kohm: Closing the loop moves the biquad of equation (9) (Q 0.825); the model closed through Cc1, R_c and C2 gives Q 0.989 at 2.84 MHz, within a factor of 1.5 of the fit.
* 5 nF, 10 kohm: The biquad of equation (9) is overdamped (Q 0.485), and closing the loop turns its two real poles into a pair; the model closed through Cc1, R_c and C2 gives Q 0.719 at 1.12 MHz, within a factor of 1.5 of the fit.
* 22 nF, 10 kohm: The biquad of equation (9) is overdamped (Q 0.246), and closing the loop joins its lower pole with the closed-loop pole into a pair; the model closed through Cc1, R_c and C2 gives Q 0.584 at 154 kHz, within a factor of 1.5 of the fit.
* 1 pF, 16 ohm: Equation (9) has no load resistor and does not describe the 16 ohm load, where the output stage gain G_m3 R_L is only 0.15; the fitted pair at 18.3 kHz lies below the unity crossing at 33.8 kHz.
* 200 pF, 16 ohm: Equation (9) has no load resistor and does not describe the 16 ohm load, where the output stage gain G_m3 R_L is only 0.15; the fitted pair at 18.3 kHz lies below the unity crossing at 33.8 kHz.
* 1 nF, 16 ohm: Equation (9) has no load resistor and does not describe the 16 ohm load, where the output stage gain G_m3 R_L is only 0.15; the fitted pair at 18.3 kHz lies below the unity crossing at 33.8 kHz.
* 22 nF, 16 ohm: Equation (9) has no load resistor and does not describe the 16 ohm load, where the output stage gain G_m3 R_L is only 0.15; the fitted pair at 18.7 kHz lies below the unity crossing at 33.9 kHz.

The worst ratio is 7.14, at 1 pF, 10 kohm.

Fitted poles
~~~~~~~~~~~~

======  =======  ========  =======================================================================================================================
C_L     load     residual  poles
======  =======  ========  =======================================================================================================================
1 pF    10 kohm  2.5e-06   11.1 kHz real, 82.3 kHz real, 1.92 MHz real, 8.42 MHz real, 22.1 MHz real, 118 MHz Q 0.62, 275 MHz real, 536 MHz Q 0.55
200 pF  10 kohm  3.4e-06   11.1 kHz real, 82.5 kHz real, 1.93 MHz real, 5.87 MHz Q 1.08, 20.8 MHz real, 155 MHz real
1 nF    10 kohm  2.2e-05   11.4 kHz real, 83.7 kHz real, 2.59 MHz Q 1.25, 1.96 MHz real
5 nF    10 kohm  7e-05     90.6 kHz real, 1.09 MHz Q 0.82, 2.05 MHz real
22 nF   10 kohm  3.3e-06   11.3 kHz real, 157 kHz Q 0.60, 980 kHz real, 2.09 MHz real
1 pF    16 ohm   6e-07     8.94 kHz real, 18.3 kHz Q 0.55, 1.55 MHz real, 2.27 MHz real, 21.9 MHz real, 131 MHz Q 0.67, 378 MHz Q 0.55
200 pF  16 ohm   9.9e-07   8.94 kHz real, 18.3 kHz Q 0.54, 1.56 MHz real, 2.29 MHz real, 19.4 MHz real, 69.3 MHz Q 0.64, 403 MHz real
1 nF    16 ohm   4.5e-06   8.98 kHz real, 18.3 kHz Q 0.54, 1.59 MHz real, 2.36 MHz real, 9.62 MHz real, 502 MHz real
5 nF    16 ohm   3.5e-06   8.97 kHz real, 18.4 kHz Q 0.54, 1.99 MHz Q 0.56, 1.89 MHz real
22 nF   16 ohm   1e-06     8.94 kHz real, 18.7 kHz Q 0.54, 886 kHz Q 0.53, 2.08 MHz real
======  =======  ========  =======================================================================================================================

M5 and M6 at a quarter width
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======  =======  ========  ========  ========  =====  ========  ==============  =====  ===  =======
C_L     load     Q of (9)  Q closed  fitted Q  ratio  pair at   unity crossing  order  RHP  verdict
======  =======  ========  ========  ========  =====  ========  ==============  =====  ===  =======
1 pF    10 kohm  0.087     none      0.523     6.02   10.1 MHz  134 kHz         6           MISS
200 pF  10 kohm  1.102     1.199     1.282     1.16   8.08 MHz  134 kHz         5
1 nF    10 kohm  1.737     2.606     3.108     1.79   3.82 MHz  134 kHz         5           MISS
5 nF    10 kohm  1.569     3.113     5.035     3.21   1.81 MHz  135 kHz         5           MISS
22 nF   10 kohm  0.931     1.557     2.608     2.80   901 kHz   139 kHz         6           MISS
1 pF    16 ohm   0.087     none      0.573     6.58   1.71 MHz  91.1 kHz        7           MISS
200 pF  16 ohm   1.102     1.199     0.574     0.52   1.73 MHz  91.1 kHz        5           MISS
1 nF    16 ohm   1.737     2.606     0.582     0.34   1.83 MHz  91.2 kHz        5           MISS
5 nF    16 ohm   1.569     3.113     0.906     0.58   1.83 MHz  91.4 kHz        5           MISS
22 nF   16 ohm   0.931     1.557     1.287     1.38   993 kHz   92.1 kHz        5
======  =======  ========  ========  ========  =====  ========  ==============  =====  ===  =======

Misses:

* 1 pF, 10 kohm: The fitted pair (Q 0.523 at 10.1 MHz) has no counterpart in equation (9) or in the model closed through Cc1, R_c and C2, which gives only real poles; the cause is not found.
* 1 nF, 10 kohm: Closing the loop moves the biquad of equation (9) (Q 1.737); the model closed through Cc1, R_c and C2 gives Q 2.606 at 3.1 MHz, within a factor of 1.5 of the fit.
* 5 nF, 10 kohm: Neither equation (9) (Q 1.569) nor the model closed through Cc1, R_c and C2 (Q 3.113 at 1.46 MHz) is within a factor of 1.5 of the fitted pair (Q 5.035 at 1.81 MHz); the cause is not found.
* 22 nF, 10 kohm: Neither equation (9) (Q 0.931) nor the model closed through Cc1, R_c and C2 (Q 1.557 at 713 kHz) is within a factor of 1.5 of the fitted pair (Q 2.608 at 901 kHz); the cause is not found.
* 1 pF, 16 ohm: Equation (9) has no load resistor and does not describe the 16 ohm load, where the output stage gain G_m3 R_L is only 0.15; the fitted pair at 1.71 MHz lies above the unity crossing at 91.1 kHz.
* 200 pF, 16 ohm: Equation (9) has no load resistor and does not describe the 16 ohm load, where the output stage gain G_m3 R_L is only 0.15; the fitted pair at 1.73 MHz lies above the unity crossing at 91.1 kHz.
* 1 nF, 16 ohm: Equation (9) has no load resistor and does not describe the 16 ohm load, where the output stage gain G_m3 R_L is only 0.15; the fitted pair at 1.83 MHz lies above the unity crossing at 91.2 kHz.
* 5 nF, 16 ohm: Equation (9) has no load resistor and does not describe the 16 ohm load, where the output stage gain G_m3 R_L is only 0.15; the fitted pair at 1.83 MHz lies above the unity crossing at 91.4 kHz.

The worst ratio is 6.58, at 1 pF, 16 ohm.

Fitted poles, M5 and M6 at a quarter width
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======  =======  ========  ============================================================================
C_L     load     residual  poles
======  =======  ========  ============================================================================
1 pF    10 kohm  8e-05     83.1 kHz real, 1.92 MHz real, 10.1 MHz Q 0.52, 402 MHz Q 0.51
200 pF  10 kohm  7.5e-05   83.1 kHz real, 1.89 MHz real, 8.08 MHz Q 1.28, 10.2 MHz real
1 nF    10 kohm  6.8e-05   83.3 kHz real, 3.82 MHz Q 3.11, 1.8 MHz real, 9.95 MHz real
5 nF    10 kohm  3.5e-05   84 kHz real, 1.81 MHz Q 5.04, 1.61 MHz real, 9.73 MHz real
22 nF   10 kohm  3.5e-07   11.3 kHz real, 87.4 kHz real, 901 kHz Q 2.61, 1.42 MHz real, 10.2 MHz real
1 pF    16 ohm   2.6e-05   11.4 kHz real, 64.7 kHz real, 1.71 MHz Q 0.57, 10.1 MHz real, 465 MHz Q 0.51
200 pF  16 ohm   3.4e-05   11.4 kHz real, 64.7 kHz real, 1.73 MHz Q 0.57, 10.7 MHz real
1 nF    16 ohm   3.5e-05   11.5 kHz real, 64.8 kHz real, 1.83 MHz Q 0.58, 7.68 MHz real
5 nF    16 ohm   6.8e-05   11.5 kHz real, 65.2 kHz real, 1.83 MHz Q 0.91, 1.9 MHz real
22 nF   16 ohm   3.5e-05   11.4 kHz real, 67 kHz real, 993 kHz Q 1.29, 1.45 MHz real
======  =======  ========  ============================================================================

C_D2 at a tenth
~~~~~~~~~~~~~~~

======  =======  ========  ========  ========  =====  ========  ==============  =====  ===  =======
C_L     load     Q of (9)  Q closed  fitted Q  ratio  pair at   unity crossing  order  RHP  verdict
======  =======  ========  ========  ========  =====  ========  ==============  =====  ===  =======
1 pF    10 kohm  0.480     none      0.973     2.03   54.8 MHz  131 kHz         11          MISS
200 pF  10 kohm  1.224     1.285     1.607     1.31   11 MHz    131 kHz         7
1 nF    10 kohm  0.637     0.638     0.738     1.16   4.5 MHz   132 kHz         7
5 nF    10 kohm  0.295     0.610     0.629     2.13   1.13 MHz  132 kHz         4           MISS
22 nF   10 kohm  0.141     0.585     0.599     4.24   150 kHz   113 kHz         5           MISS
1 pF    16 ohm   0.480     none      0.545     1.14   18.2 kHz  33.8 kHz        8
200 pF  16 ohm   1.224     1.285     0.545     0.45   18.2 kHz  33.8 kHz        8           MISS
1 nF    16 ohm   0.637     0.638     0.545     0.86   18.2 kHz  33.8 kHz        8
5 nF    16 ohm   0.295     0.610     0.544     1.85   18.3 kHz  33.8 kHz        6           MISS
22 nF   16 ohm   0.141     0.585     0.540     3.82   18.7 kHz  33.9 kHz        6           MISS
======  =======  ========  ========  ========  =====  ========  ==============  =====  ===  =======

Misses:

* 1 pF, 10 kohm: The fitted pair (Q 0.973 at 54.8 MHz) has no counterpart in equation (9) or in the model closed through Cc1, R_c and C2, which gives only real poles; the cause is not found.
* 5 nF, 10 kohm: The biquad of equation (9) is overdamped (Q 0.295), and closing the loop turns its two real poles into a pair; the model closed through Cc1, R_c and C2 gives Q 0.610 at 1.12 MHz, within a factor of 1.5 of the fit.
* 22 nF, 10 kohm: The biquad of equation (9) is overdamped (Q 0.141), and closing the loop joins its lower pole with the closed-loop pole into a pair; the model closed through Cc1, R_c and C2 gives Q 0.585 at 149 kHz, within a factor of 1.5 of the fit.
* 200 pF, 16 ohm: Equation (9) has no load resistor and does not describe the 16 ohm load, where the output stage gain G_m3 R_L is only 0.15; the fitted pair at 18.2 kHz lies below the unity crossing at 33.8 kHz.
* 5 nF, 16 ohm: Equation (9) has no load resistor and does not describe the 16 ohm load, where the output stage gain G_m3 R_L is only 0.15; the fitted pair at 18.3 kHz lies below the unity crossing at 33.8 kHz.
* 22 nF, 16 ohm: Equation (9) has no load resistor and does not describe the 16 ohm load, where the output stage gain G_m3 R_L is only 0.15; the fitted pair at 18.7 kHz lies below the unity crossing at 33.9 kHz.

The worst ratio is 4.24, at 22 nF, 10 kohm.

Fitted poles, C_D2 at a tenth
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======  =======  ========  =========================================================================================================================
C_L     load     residual  poles
======  =======  ========  =========================================================================================================================
1 pF    10 kohm  1.8e-06   11.1 kHz real, 81.7 kHz real, 1.76 MHz real, 22.3 MHz real, 54.8 MHz Q 0.97, 127 MHz Q 0.54, 221 MHz real, 479 MHz Q 0.55
200 pF  10 kohm  3.8e-06   11.1 kHz real, 82 kHz real, 1.8 MHz real, 11 MHz Q 1.61, 55.5 MHz real, 176 MHz real
1 nF    10 kohm  1.5e-06   11.1 kHz real, 83.2 kHz real, 2.19 MHz real, 4.5 MHz Q 0.74, 52.2 MHz real, 184 MHz real
5 nF    10 kohm  7.1e-05   90.1 kHz real, 1.13 MHz Q 0.63, 6.42 MHz real
22 nF   10 kohm  3.6e-06   11.3 kHz real, 150 kHz Q 0.60, 1.08 MHz real, 6.92 MHz real
1 pF    16 ohm   2.6e-06   8.96 kHz real, 18.2 kHz Q 0.55, 1.36 MHz real, 9.55 MHz real, 42.8 MHz real, 439 MHz Q 0.51
200 pF  16 ohm   7e-07     8.95 kHz real, 18.2 kHz Q 0.55, 1.36 MHz real, 10.2 MHz real, 43.6 MHz Q 0.50, 290 MHz real
1 nF    16 ohm   2.7e-07   8.94 kHz real, 18.2 kHz Q 0.55, 1.38 MHz real, 9.61 MHz Q 0.57, 48.3 MHz real, 235 MHz real
5 nF    16 ohm   7.3e-06   9.01 kHz real, 18.3 kHz Q 0.54, 1.57 MHz real, 2.7 MHz real, 5.91 MHz real
22 nF   16 ohm   1.8e-06   8.95 kHz real, 18.7 kHz Q 0.54, 894 kHz Q 0.50, 6.91 MHz real
======  =======  ========  =========================================================================================================================

No fitted pole lies in the right half-plane within the band.

.. end pole fit

Not covered
-----------

Every figure here, the pole fit included, is at tt and 27 C.

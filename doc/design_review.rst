Design review
=============

The architecture plan of the library and the driver went through two design reviews before design work began. Every finding is a concrete case that fails, and it is recorded here with its severity, the change made to the plan or to the locked specification, and the test or run that covers it. A finding whose test is not built yet is listed as open, with the row of the pending list (signoff/pending) that stands for it until the test runs.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 16 6 22 18 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - State
   * - DR-1
     - With 16 ohm in parallel with 1 pF or 200 pF, G_m3 is about 10 mS, the output stage gain is about 0.16 and the output pole lies above 1 GHz. C_D2 then only loads the class-AB node, and cutting it to a tenth raises the phase margin. A damping OTA at a quarter of its width moves the estimated margin at 200 pF from 86 to only 77 degrees. Neither fault fails its row.
     - High
     - Every phase-margin row also holds at 10 kohm (line input or open jack), with and without the 470 nH choke. The compensation is sized and the poles are fitted on the 10 kohm load, where equation (9) of the reference paper (Section III) applies. C_D2 is also checked against the choke.
     - Both damping faults on the schematic loop bench at three corners, then the faults check of signoff on the extracted driver.
     - Run on the schematic, not caught. Both faults ran on the loop bench at three corners with both loads and both chokes, and every phase-margin row still holds: the least margin is 101.2 degrees at 200 pF with the quarter-width pair and 81.6 degrees at 1 pF with C_D2 at a tenth (Driver schematic, Design faults). The pole fit of ``make polefit`` at tt puts the damped pair of the quarter-width patch at 200 pF and 10 kohm at a Q of 1.28 and 8.08 MHz, 60 times the 134 kHz unity crossing, and the pair of the C_D2 patch at 1 pF at a Q of 0.97 and 54.8 MHz (Compensation sizing, Pole fit). Both stay as listed misses in pending rows hpdrv:faults:damping_quarter and hpdrv:faults:cd2_tenth. The run on the extracted driver waits for the layout (goad:hpdrv:layout).
   * - DR-2
     - The primitives configuration is of kind analog and had no spec row, so the spec check of signoff cannot run and fails every run, which would block every release.
     - High
     - The locked limits of the primitives hold two binding rows from short pair and mirror benches: a systematic offset of at most 100 uV for every extracted pair, and a ratio error of at most 1 % for every extracted mirror and sense replica.
     - ``signoff run signoff/prims.toml``, spec check, rows pair.offset_uv and mirror.ratio_error_pct.
     - Closed. The prims configuration passes its spec check at tt, ss_hot and ff_cold.
   * - DR-3
     - With M1b at a quarter of its width, the floating pair splits the 70 to 105 mV step in VGS between the NMOS and PMOS translinear loops. The output quiescent current rises only 2.1 to 3 times, to 2.6 to 2.9 mW at tt and ss_hot, which is under the 3 mW limit.
     - High
     - The patch sets M1b to a sixteenth of its width, which raises the current 6 to 13 times and gives at least 7 mW at every corner. The sizing procedure computes the faulted current through both loops.
     - The patched schematic in the quiescent bench at three corners, and the faulted current computed by the sizing procedure.
     - Caught on the schematic. The patched schematic draws 8.81 to 10.54 mW at the three corners, with the output current 9.6 to 10.9 times its nominal value, and the faults check of signoff catches it on the schematic. The sizing procedure's two-loop estimate is 9.35 times for a sixteenth and 2.49 times for a quarter (Compensation sizing, Findings), checked against the weak-inversion limit by tests/sizing.test (fault-weak-inversion). The run on the extracted driver waits for the layout.
   * - DR-4
     - The second-stage current comes from VDDA (0.855 V at ss_hot), so the node it feeds stops near +0.5 V after the drops of M7' and the 5 V cascode. A 500 um M1 at 2.05 V of gate drive and 0.71 V of drain voltage carries about 48 mA at ss_hot, so 1.6 Vpp into 16 ohm clips at -0.77 V and THD is near -39 dB against the -60 dB limit. Fed into the PMOS-gate node instead, the level shifter would sit in triode at quiescence.
     - High
     - The level shifter feeds the NMOS-gate node, and M1 is sized for +0.5 V of gate voltage at ss_hot after wiring drops (at least 550 um, 700 um drawn). The PMOS gate is pulled towards VSSH through the floating NMOS and keeps nearly its full drive.
     - thd_1v6 at ss_hot on the schematic and on the extracted netlist, and the loop bench printing the peak sink current at ss_hot.
     - Half run. At ss_hot the schematic reaches +1.008 V and -1.095 V into 16 ohm in the quiescent bench. The THD bench is not built (pending rows hpdrv:spec:thd_1v6 and goad:bench:thd), and the loop bench does not print the peak sink current.
   * - DR-5
     - The plan allowed 1.6 mV at 1 sigma against a limit of 5 mV on 3 sigma of 30 samples. The standard deviation of 30 samples scatters by about 13 %, so a design at 1.6 mV fails the row with a probability near 0.35 for a given seed set. In addition, a degeneration resistor of one 0.69 um res_xhigh_po unit (4.64 % um body mismatch) adds about 4.3 mV at the input by itself.
     - High
     - The target is 1.35 mV at 1 sigma for the input pair, the folding sources, their degeneration resistors and the cascode mirror together. Each degeneration resistor is at least 86 um2, or the degeneration is lowered.
     - The offset row with 30 samples, and one hand calculation of sigma from the mismatch coefficients of the PDK compared with the Monte Carlo result.
     - Open, because the offset bench and the hand calculation are not built. Pending rows hpdrv:spec:offset and goad:dr5_sigma.
   * - DR-6
     - When the output array abuts fingers that share a drain diffusion, removing the drain strap of one finger leaves its contacts on a diffusion that the neighbour still straps, and the extracted netlist does not change.
     - Medium
     - The patch removes every contact of the drain diffusion of one finger, so that finger is open whatever the tiler shares.
     - The faults check of signoff (lvs) on the driver with the opened-finger patch, with DRC still clean on the patched copy.
     - Open, because the driver layout is not built. Pending row goad:fault:opened_finger.
   * - DR-7
     - M5 and M6 are also the DC current sources of the class-AB nodes. At a quarter of their width with the same gate bias, they quarter the floating-pair and second-stage currents, raise the output quiescent current 2 to 4 times and raise G_m3. In weak inversion G_mD would not follow the width at all.
     - Medium
     - M5 and M6 are kept in strong inversion, so that G_mD follows their width. The patch changes only M5 and M6, and its effect on G_mD, G_m2, G_m3 and the quiescent current is recorded. A fault that still does not fail its row stays in as a listed miss, and the design is not weakened to catch it.
     - The damping patch on the schematic loop and quiescent benches at three corners, printing G_mD, the quiescent current and the phase margin.
     - Recorded on the schematic. At a quarter width G_mD falls from 140 to 37 uS at tt, so it follows the width, while G_m2 rises 5 %, G_m3 rises from 9.4 to 17.6 mS and the output current from 281 to about 570 uA (quiescent power 2.21 to 2.28 mW). No phase-margin row fails, so the fault stays as a listed miss (hpdrv:faults:damping_quarter).
   * - DR-8
     - About 140 simulator runs at three corners (each ngspice start with the combined models takes about 10 s), six to nine THD transients on the RC netlist and three rebuilt and extracted fault copies take about 45 minutes on 8 cores and 80 to 95 minutes on 2, against a CI limit of 60 minutes.
     - Medium
     - CI must end within 60 minutes on whatever machine runs it. The fault step is budgeted at 20 minutes, and the short forms of the benches are trimmed once the bench set of one corner has been timed on 2 cores.
     - The CI time on 8 cores, recorded by every issue that adds benches, and one run limited to 2 cores when the driver benches land.
     - Measured with the loop and quiescent benches on the schematic. One corner's loop and quiescent runs take 179 s on 2 cores and 67 s on 8. CI on a clean clone took 878 s on 2 cores (``taskset -c 0,1``), of which the driver's spec check took 511 s and its faults check 269 s, and 358 s on 8 cores. The THD transients and the extracted netlist are not in it yet, so the budget is measured again when they land. With the pole fit (``make polefit``, three closed-loop decks at ten loads, the matrix poles and 30 rational fits) and its tests, CI on a clean clone took 1637 s on 2 cores (``taskset -c 0,1``), of which the driver's spec check took 686 s and its faults check 498 s, and 776 s on 8 cores (spec check 226 s, faults check 212 s). ``make polefit`` alone took 5.1 minutes on 2 cores.

Second review
-------------

The second review found one case, in which the loop bench passes a driver that oscillates.

.. list-table::
   :header-rows: 1
   :widths: 6 16 6 22 18 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - State
   * - DR-9
     - Every phase-margin row can pass on an oscillating driver when the probed loop gain carries a right-half-plane pole pair. In normalised frequency, T(s) = 0.3 / (s (1 - 0.5 s + s^2)) has poles at 0.25 +/- j0.968 and crosses unity once, at 0.331 rad/s with a phase of -79.5 degrees, so the margin reads 100.5 degrees. The closed-loop denominator s^3 - 0.5 s^2 + s + 0.3 has roots at -0.252 and 0.376 +/- j1.024, a right-half-plane pair. The closed-loop AC magnitude falls from 0 dB at DC and never rises above it, so the peaking figure does not show the fault. The pole fit runs on the schematic without the choke, and the overshoot rows are stretch rows without the choke, so neither catches it either.
     - High
     - Every phase-margin run is followed by a short transient after a small kick, on the same netlist with the same load and choke. The bench reports a phase margin of 0 degrees unless the ringing decays.
     - The kick transient of the loop bench, for every item of the phase-margin rows.
     - Built. The loop bench runs the kicked transient on the same netlist, load and choke, and pm_deg is 0 unless it decays. tests/loop.test holds a stand-in with a right-half-plane pole pair whose loop gain alone reads 135 degrees and whose pm_deg is 0. The pole fit also flags any fitted pole in the right half-plane, and tests/polefit.test (fit-rhp) fits this case's closed-loop response and flags its pair at 0.376 +/- j1.024.

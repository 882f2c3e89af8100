# GOAD

GOAD is a Tcl library for Magic 8.3 that tiles hand-drawn leaf cells into common-centroid pairs, ratioed mirrors, interdigitated output arrays, capacitor and resistor arrays, guard rings and deep n-well pockets on SKY130. A three-stage class-AB headphone driver for 16 ohm loads (hpdrv) is being built from it. Its compensation is sized in Tcl, and its transistor-level schematic (`cells/hpdrv.spice`) runs the loop, quiescent, THD, noise, offset and pulse benches at three corners. Its output, class-AB and capacitor blocks are laid out and signed off alone; the core block and the top cell are not drawn yet.

## Tools

The project needs the following on the machine:

- Magic 8.3, with the sky130A PDK under `$PDK_ROOT`
- ngspice
- netgen
- tclsh with tcllib
- patch and valgrind (`.ci/run` installs them when they are missing); a test runs Magic under valgrind to hold the library's cell deletion free of reads of freed memory
- python3 with numpy, for the matrix poles of the pole fit (`.ci/run` installs numpy when it is missing)
- the sign-off command `signoff`, which is installed on the machine and is not part of this repository

A sign-off run is signed off only when its last line is `SIGNOFF PASS`. A last line of `SIGNOFF OPEN` means that every failing item is on the pending list.

## Getting started

On a fresh machine, run these two commands from the top of the repository:

```
make
make test
```

`make` builds every leaf cell, primitive layout and netlist into `build/`, and runs the compensation sizing. `make test` runs the sizing, the pole fit, the THD, noise and slew checks, the unit tests, the matching check, the capacitor check and the wiring check, then `signoff run` on `signoff/prims.toml` and `signoff/hpdrv.toml`, then the offset check on the samples of that run, and finally prints `signoff/pending`.

## Sizing

`make sizing` prints the biquad Q of the NMC, DFCFC and proposed compensation against the load, the chosen G_mD, C_D2 and Cc1 with the elements that go with them, the Appendix A efficiency and the faulted cases, and writes the chosen values to `build/sizing/values.tcl`. Its inputs are in `sizing/driver.inputs`, each with its source. The small-signal lines of that file (G_m1, G_m2, G_m3, C_p3, C_gd and I_Q) are printed by `tclsh sizing/schematic.tcl -corner tt` from the driver schematic, and the finger and device-model lines by `tclsh sizing/characterise.tcl`, which runs `sizing/devices.sp` in ngspice. The compensation sizing manual in doc/ gives the procedure and its results.

`make polefit` runs `benches/closedloop.sp` on the schematic and on copies with the two damping faults, fits the closed-loop poles at ten loads (`sizing/fit.tcl`), prints the predicted and fitted Q with every miss, and fails when the pole-fit section of the compensation sizing manual differs from the run. `make polefit-doc` writes that section.

## Driver schematic

`signoff run signoff/hpdrv.toml` runs the loop bench (`benches/loop.sp`, with `benches/loop.tcl` as its post-processing), the quiescent bench (`benches/quiescent.sp`) the THD bench (`benches/thd.sp`, with the harmonic transform `benches/thd.tcl`), the noise bench (`benches/noise.sp` and `benches/noise.tcl`), the offset bench (`benches/offset.sp`, 30 mismatch samples at tt) and the pulse bench (`benches/pulse.sp` and `benches/pulse.tcl`) on the schematic until the layout exists. `make noisecheck` holds the noise deck at tt against 4kTR of the gain resistors, against a unity-gain follower's input noise times the noise gain, and holds the deck's body-noise generator on a lone xhigh_po resistor (`benches/bodynoise.sp`) against 4kTR. `make pulsecheck` holds the slew rate at tt against the first stage's tail current over Cc1, and `make offsetcheck` holds the sigma of the offset row's samples against a hand calculation from the PDK's matching constants. `make thdcheck` runs the THD deck as CI runs it and in its long form (2 ms to settle, four cycles, 0.1 us, reltol 1e-5) at tt, and fails when the two differ by more than 1 dB. `make distortion` (`tclsh benches/distortion.tcl`) runs the THD, loop and quiescent benches through `signoff sim` on a copy of the project, optionally with a design patch from `benches/attempts`, and prints the figures of the distortion manual in doc/. `make crossings` runs the quiescent, loop and THD benches at the corner crossings of the specification's ranges (ss at -40 C, ff at 85 C, tt at -40 C and 85 C, sf and fs), outside CI, and `make crossings-doc` writes their table into the driver schematic manual. `tclsh sizing/schematic.tcl -corner tt` prints the schematic's G_mD, G_m1, G_m2, G_m3, C_p3, C_gd, output current, Cc1 and C_D2, optionally with a fault patch from `tests/faults`. The driver schematic manual in doc/ gives the stages, the operating point, the phase margins and the design faults.

## Driver layout

`layout/hpdrv.tcl` builds the driver's blocks (`layout/hpdrv_out.tcl`, `layout/hpdrv_ab.tcl` and `layout/hpdrv_caps.tcl`) from the library into `build/mag`, and `signoff/hpdrv.toml` names each block as a cell, so that `signoff run` checks its DRC, LVS and RC extraction. `make matching` runs the matching check on the ringed cells that the blocks list. `make capcheck` holds the three capacitors of the extracted capacitor block to the schematic within 5 % at tt, and Cc1 of the schematic to the PDK's MIM area and perimeter capacitance. `make wiring` extracts the output block and holds the wiring shared between the output fingers to 0.5 ohm (`layout/wiring.tcl`), and one metal4 path to its length over width times the sheet resistance (`layout/strap.tcl`). The output block is also a cell of `signoff/prims.toml`, whose mirror bench holds its sense replicas. `make plot` draws the blocks into `doc/images` for the driver layout manual in doc/.

## Repository

| folder | contents |
|---|---|
| lib/goad | the layout library, a Tcl package |
| cells | SPICE schematics of the driver and its sub-blocks |
| cells/prims | hand-written netlists of the primitives that are signed off alone |
| benches | ngspice testbenches and their post-processing |
| signoff | sign-off configurations, copies of the locked limits, and the pending list |
| sizing | sizing procedures and the pole fit |
| layout | the driver layout script |
| doc | the design review table and the schematic, layout, distortion, sizing and library manuals |
| tests | tcltest suites |
| tests/cases | test inputs written for this project |
| tests/fixtures | test files taken from elsewhere |
| tests/faults | patches planted by the faults check of signoff |

## Pending list

`signoff/pending` holds a row for every figure, part and fault of the specification that is not yet met or not yet built. No release is cut while it holds a row. Stretch rows gate nothing in signoff, which refuses a pending row with nothing failing under it, so an unmet or unbuilt stretch row is listed under the project's own key `goad:stretch:ROW`.

## Library

The library is loaded into Magic with the sky130A technology. Start Magic from the top of the repository:

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
```

Then load the package at the Magic prompt:

```
lappend auto_path lib
package require goad
```

Every leaf cell has a fixed abutment box and labelled terminals (D, G, S and B on metal1 for MOS and taps, C0 on metal4 and C1 on metal3 for a MIM unit, R0 and R1 on metal1 for a resistor unit). A hand-drawn leaf that keeps the same contract can be tiled like the leaves that the library draws. The tilers and their patterns are described in the library manual.

# make sizing: tclsh sizing/run.tcl ?inputs? ?output-folder?

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {equations translinear design} {
    source [file join $root sizing $part.tcl]
}

set inputs_path [expr {$argc > 0 ? [lindex $argv 0] : [file join $root sizing driver.inputs]}]
set folder [expr {$argc > 1 ? [lindex $argv 1] : [file join $root build sizing]}]

proc eng {value unit} {
    return [sizing::eng $value $unit]
}

if {[catch {
    set inputs [sizing::read_inputs $inputs_path]
    set values [sizing::values_of $inputs]
    set chosen [sizing::design $values]
} message]} {
    puts stderr $message
    exit 1
}
dict with values {}
set node [dict get $chosen cp3]
set gmd [dict get $chosen gmd]
set cd2 [dict get $chosen cd2]
set loads [dict get $chosen loads]
set sections {}

# nmc sized for q = 1/sqrt(2) at the largest load with the same stages
set cc2 [expr {$gm2 * $cl_max / ($gm3 * 0.5)}]

# q table
set rows {}
set nmc {}
set dfcfc {}
set proposed {}
foreach cl $loads {
    lappend nmc [sizing::q_nmc $gm2 $gm3 $cc2 $cl]
    lappend dfcfc [sizing::q_dfcfc $gm2 $gm3 $gmd $node $cl]
    lappend proposed [sizing::q_proposed $gm2 $gm3 $gmd $node $cd2 $cl]
    lappend rows [list [eng $cl F] [format %.3f [lindex $nmc end]] \
        [format %.3f [lindex $dfcfc end]] [format %.3f [lindex $proposed end]]]
}
lappend sections "Biquad Q against the load (10 kohm)" \
    [sizing::table {C_L NMC DFCFC proposed} $rows]

set rows {}
set sized [list "C_c2 = [eng $cc2 F] for Q = 0.707 at 22 nF" "chosen G_mD, no C_D2" "chosen values"]
foreach name {NMC DFCFC proposed} list [list $nmc $dfcfc $proposed] how $sized {
    lassign [sizing::peak $loads $list] at q
    lappend rows [list $name [format %.3f $q] [eng $at F] $how]
}
lappend rows [list "proposed, analytic" [format %.3f [dict get $chosen analytic_q]] \
    [eng [dict get $chosen analytic_cl] F] "chosen values"]
lappend sections "Peak Q from 1 pF to 22 nF" [sizing::table {network "peak Q" "at C_L" "sized with"} $rows]

# chosen values
set wcl [dict get $chosen w_cl]
set rows [list \
    [list Cc1 [eng [dict get $chosen cc1] F] "beta G_m1 / omega_CL"] \
    [list G_mD [eng $gmd S] [format "M5 and M6, %s each at %.2g V overdrive" \
        [eng [dict get $chosen damping_bias] A] $damping_overdrive]] \
    [list C_D2 [eng $cd2 F] [format "drawn %s, the rest is Cgd of M1 and M2" \
        [eng [dict get $chosen cd2_drawn] F]]] \
    [list C_D [eng [dict get $chosen cd] F] "G_B / C_D at omega_CL / $blocking_ratio"] \
    [list R_B [eng [dict get $chosen r_b] Ohm] [format "G_mD R_B = %.0f" [expr {$gmd * $r_b}]]] \
    [list R_c [eng [dict get $chosen rc] Ohm] "zero at $zero_ratio omega_CL"] \
    [list C2 [eng [dict get $chosen c2] F] "pole at $pole_ratio omega_CL"]]
lappend sections "Chosen values" [sizing::table {element value note} $rows]

# loop figures at the largest load
set w0 [expr {sqrt($gm2 * $gm3 / (($node + $cd2) * $cl_max))}]
set rows [list \
    [list "closed-loop bandwidth" [eng $f_cl Hz]] \
    [list "biquad pole magnitude at 22 nF" [eng [expr {$w0 / (2 * $sizing::pi)}] Hz]] \
    [list "biquad 45-degree frequency at 22 nF" [eng [expr {[dict get $chosen w45] / (2 * $sizing::pi)}] Hz]] \
    [list "biquad Q at 22 nF" [format %.3f [sizing::q_proposed $gm2 $gm3 $gmd $node $cd2 $cl_max]]] \
    [list "biquad lag at the bandwidth, 22 nF" [format "%.1f deg" [dict get $chosen lag]]] \
    [list "lead of R_c and C2 at the bandwidth" [format "%.1f deg" [dict get $chosen lead]]] \
    [list "loss bandwidth over 2 omega_CL, (5)" [format %.2f [expr {$gmd / ($node + $cd2) / (2 * $wcl)}]]] \
    [list "omega_23 squared over 2 omega_CL squared at 22 nF, (6)" [format %.2f [expr {$w0 * $w0 / (2 * $wcl * $wcl)}]]] \
    [list "node capacitance C_p3" [eng $node F]]]
lappend sections "Loop at the largest load" [sizing::table {figure value} $rows]

# efficiency, appendix a
set vp [expr {$peak_current * $r_load}]
set rows {}
foreach name {sine music} cf [list [expr {sqrt(2.0)}] [expr {pow(10.0, $crest_music_db / 20.0)}]] {
    foreach current [list $iq 0.0] {
        lappend rows [list $name [format %.2f $cf] [eng $current A] \
            [eng [sizing::power_average $vp $cf $r_load $current] W] \
            [eng [sizing::power_load $vp $cf $r_load] W] \
            [format "%.1f %%" [expr {100 * [sizing::efficiency $cf $current $peak_current]}]]]
    }
}
lappend sections "Efficiency at 50 mA peak into 16 ohm" \
    [sizing::table {signal "crest factor" I_Q P_AVG P_L P_EFF} $rows]

# damping faults, q where each should bite
set rows {}
foreach name {nominal "G_mD / 4" "C_D2 / 10"} g [list $gmd [expr {$gmd / 4}] $gmd] c [list $cd2 $cd2 [expr {$cd2 / 10}]] {
    set row [list $name]
    set over {}
    foreach cl {1e-12 200e-12 1e-9 22e-9} {
        set q [sizing::q_proposed $gm2 $gm3 $g $node $c $cl]
        lappend row [format %.3f $q]
        if {$q > $q_bound} {
            lappend over [eng $cl F]
        }
    }
    set qs [lmap cl $loads {sizing::q_proposed $gm2 $gm3 $g $node $c $cl}]
    lassign [sizing::peak $loads $qs] at q
    lappend row [format "%.3f at %s" $q [eng $at F]] [expr {[llength $over] ? [join $over ", "] : "none"}]
    lappend rows $row
}
lappend sections "Damping faults, biquad Q (10 kohm)" \
    [sizing::table {case "1 pF" "200 pF" "1 nF" "22 nF" peak "over the bound at"} $rows]

# bias copy faults
set nmos [dict create vt $nhv_vt n $nhv_n is $nhv_is]
set pmos [dict create vt $phv_vt n $phv_n is $phv_is]
set plan [dict create iq $iq n1 $fingers_m1 n2 $fingers_m2 ifloat $i_float n3 $fingers_m3 n4 $fingers_m4]
set rows {}
foreach ratio [list 1 4 $copy_fault] {
    set fault [sizing::bias_fault $nmos $pmos $plan $ratio]
    lappend rows [list "1/[expr {int($ratio)}]" [format "%.0f mV" [expr {1000 * [dict get $fault step]}]] \
        [eng [dict get $fault iq] A] [format %.2f [dict get $fault rise]] \
        [format "%.2f mW" [expr {1000 * [dict get $fault iq] * 2 * $vddh}]]]
}
lappend sections "Bias copy M1b at a fraction of its width" \
    [sizing::table {"M1b width" "copy step" I_Q rise "output stage power"} $rows]

# report
set report {}
foreach {title body} $sections {
    append report $title \n [string repeat - [string length $title]] \n\n $body \n\n
}
puts -nonewline $report
puts "Equation (9) has no load resistor, so every Q here describes the 10 kohm load."

# values for the schematic tests
file mkdir $folder
set handle [open [file join $folder tables.rst] w]
puts -nonewline $handle $report
close $handle
set handle [open [file join $folder values.tcl] w]
puts $handle "# written by sizing/run.tcl (make sizing) from [file tail $inputs_path]"
foreach key {cc1 gmd cd2 cd2_drawn cd r_b rc c2 damping_bias} {
    puts $handle [list set sizing_values($key) [dict get $chosen $key]]
}
close $handle

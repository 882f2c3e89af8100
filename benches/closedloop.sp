closedloop: closed-loop response and loop gain of hpdrv at a gain of -1, five loads each with 10 kohm and 16 ohm

* supplies and bias
vdda vdda 0 {vdd}
vssa vssa 0 {-vdd}
vddh vddh 0 {vddh}
vssh vssh 0 {-vddh}
ibias vdda ibias 10u

* inverting gain of -1
vin in 0 dc 0 ac 0
rin in inn 10k
rf fb inn 10k
xdut 0 inn out ibias vdda vssa vddh vssh hpdrv

* Tian probe at the OUT pin, as in the loop bench
vinj fb out dc 0 ac 0
iinj 0 out dc 0 ac 0

* load, no choke
rload fb 0 10k
cload fb 0 1p

* Each load writes into a folder of its own, named RLOAD_CLOAD, which the caller makes.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach resistance 10k 16
  alter rload = $resistance
  foreach capacitance 1p 200p 1n 5n 22n
    alter cload = $capacitance

    alter vinj acmag=0
    alter iinj acmag=0
    alter vin acmag=1
    ac dec 100 1 1g
    wrdata {$resistance}_{$capacitance}/closed.txt v(fb)

    alter vin acmag=0
    alter vinj acmag=1
    ac dec 100 1 1g
    wrdata {$resistance}_{$capacitance}/loop_v.txt v(fb)

    alter vinj acmag=0
    alter iinj acmag=1
    ac dec 100 1 1g
    wrdata {$resistance}_{$capacitance}/loop_i.txt i(vinj)
  end
end
.endc

.end

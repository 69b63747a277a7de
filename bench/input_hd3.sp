input_hd3: distortion of the input network with the first integrator holding the virtual grounds
.include $ROOT/analog/integ1.spice

* supplies, references and the bias block through its pin
* The supply ramps up, because the operating point alone can settle
* ota1 in its state with both outputs low.
vvdd vdd 0 pwl(0 0 1u {vdd})
vrp vrefp_s 0 {vrefp}
rrp vrefp_s vrefp 2
vrn vrefn_s 0 {vrefn}
rrn vrefn_s vrefn 2
ibias 0 ibias_s {ibias}
rbias_out ibias_s 0 10meg
cbias_pad ibias_s 0 2p
rbias_pin ibias_s ibias 100
xbias ibias vrefp vrefn vcm ib1 ib2 ibt vdd 0 bias

* second OTA's bias branch, about its diode voltage
rib2 ib2 0 60k

* -6 dBFS tone, 0.25 V peak differential, behind the source resistance
.param amplitude={0.25*(vrefp-vrefn)/0.5}
vsp srcp 0 sin({vcm} {amplitude/2} 250k 2u)
vsn srcn 0 sin({vcm} {-amplitude/2} 250k 2u)
rsp srcp inp {rsrc}
rsn srcn inn {rsrc}

* Rdac1 closes the loop from x1 back to the virtual grounds, so the OTA
* holds them as in conversion and x1 carries the current that reaches them.
* The part that the pin switch capacitance takes at its node between Ra and
* Rb never reaches the integrator, so x1 shows its distortion.
* Rg comes from the second integrator's outputs, held here at vcm.
rx2p x2p vcm 1k
rx2n x2n vcm 1k

* controls: conversion, rc = 3, trim code 0
rcalsh calsh 0 1k
rintrst intrst 0 1k
rrc0 rc0 vdd 1k
rrc1 rc1 vdd 1k
rrc2 rc2 0 1k
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
rt3 t3 0 1k
rt4 t4 0 1k
rt5 t5 vdd 1k

xdut inp inn x1p x1n x1p x1n x1p x1n cm1 cm1 calsh intrst rc0 rc1 rc2
+ t0 t1 t2 t3 t4 t5 vcm ib1 ibt vdd 0 x2p x2n integ1

* next stage: the second integrator's R21 and wiring
cx1p x1p 0 50f
cx1n x1n 0 50f

* A distortion of -70 dBc sits below the default tolerances, so this short
* run tightens them.
* ramp, settling, then three periods, the last two read on a grid of 256
* points a period
.options method=gear reltol=1e-6 abstol=1e-14 vntol=1e-9
.tran 15.625n 14u 0 5n
.control
save v(x1p) v(x1n)
run
linearize v(x1p) v(x1n)
let swing = v(x1p) - v(x1n)
let peak = maximum(swing)
echo "input_hd3: x1 peak differential $&peak V"
wrdata tone.txt swing
rusage time
.endc
.end

offset: untrimmed input-referred offset of the first integrator

.include $ROOT/analog/integ1.spice

* supplies and references
vvdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
vvrefp vrefp 0 {vrefp}
vvrefn vrefn 0 {vrefn}

* bias currents from the bias block, fed from the board through the ibias pin
ibias 0 ibias_s {ibias}
rbias_out ibias_s 0 10meg
rbias_pin ibias_s ibias 100
xbias ibias vrefp vrefn vcmb ib1 ib2 ibt vdd 0 bias
* ota2's bias input, about 0.4 V at 10 uA
rib2 ib2 0 40k

* The load side of the loop break is held at vcm, so the OTA runs open loop
* at DC. A bench servo moves the differential input until x1 = 0.
vx1fp x1fp 0 {vcm}
vx1fn x1fn 0 {vcm}
eservo servo 0 x1p x1n -1e4
esrcp srcp vcm servo 0 0.5
esrcn srcn vcm servo 0 -0.5
rsrcp inp srcp {rsrc}
rsrcn inn srcn {rsrc}

* DAC state set by the selector gain (+1 or -1), 100 ohm for the DAC switches
edacp dacp vcm vrefp vrefn 0.5
edacn dacn vcm vrefp vrefn -0.5
rdacp d1p dacp 100
rdacn d1n dacn 100

* controls: conversion, rc = 3, trim c = 0 (u = 100000)
ehigh high 0 vdd 0 1
rcalsh calsh 0 1k
rintrst intrst 0 1k
rrc0 rc0 high 1k
rrc1 rc1 high 1k
rrc2 rc2 0 1k
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
rt3 t3 0 1k
rt4 t4 0 1k
rt5 t5 high 1k

xdut inp inn d1p d1n x1p x1n x1fp x1fn cms1 cms1 calsh intrst rc0 rc1 rc2
+ t0 t1 t2 t3 t4 t5 vcm ib1 ibt vdd 0 x2p x2n integ1

* second integrator outputs at vcm, for Rg
rx2p x2p vcm 1k
rx2n x2n vcm 1k

.control
* DAC at +FS
op
let xplus = v(srcp) - v(srcn)
let residual = abs(v(x1p) - v(x1n))
set xplus = $&xplus
set residual_plus = $&residual

* DAC at -FS
alter edacp gain = -0.5
alter edacn gain = 0.5
op
let xminus = v(srcp) - v(srcn)
let residual_minus = abs(v(x1p) - v(x1n))
let xplus = $xplus
let residual_plus = $residual_plus

* The crossings are nominally +0.5 V and -0.5 V, so their mean is the offset.
let offset_mv = abs(xplus + xminus) / 2 * 1000
if residual_plus < 1e-3 & residual_minus < 1e-3 & abs(xplus - 0.5) < 0.1 & abs(xminus + 0.5) < 0.1
  echo "untrimmed_mv = $&offset_mv"
else
  echo "offset: servo did not settle"
end
* CPU of the whole run, for the CI summary
rusage time
.endc
.end

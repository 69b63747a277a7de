trim sweep: input-referred value of every trim code of the first integrator, one operating point a code

.include $ROOT/analog/integ1.spice

* supplies and references
vvdd vdd 0 {vdd}
vvcm vcm 0 {vcm}

* bias currents from the bias block, fed from the board through the ibias pin
vvrefp vrefp 0 {vrefp}
vvrefn vrefn 0 {vrefn}
ibias 0 ibias_s {ibias}
rbias_out ibias_s 0 10meg
rbias_pin ibias_s ibias 100
xbias ibias vrefp vrefn vcmb ib1 ib2 ibt vdd 0 bias
* ota2's bias input, about 0.4 V at 10 uA
rib2 ib2 0 40k

* The load side of the loop break is held at vcm and a bench servo moves the
* differential input until x1 = 0, so each code costs one operating point.
vx1fp x1fp 0 {vcm}
vx1fn x1fn 0 {vcm}
eservo servo 0 x1p x1n -1e4
esrcp srcp vcm servo 0 0.5
esrcn srcn vcm servo 0 -0.5
rsrcp inp srcp {rsrc}
rsrcn inn srcn {rsrc}

* DAC balanced at vcm, which equals the mean of its two states
rdacp d1p vcm 100
rdacn d1n vcm 100

* controls: conversion, rc = 3, trim bits from the selector gains
rcalsh calsh 0 1k
rintrst intrst 0 1k
ehigh high 0 vdd 0 1
rrc0 rc0 high 1k
rrc1 rc1 high 1k
rrc2 rc2 0 1k
et0 t0s 0 vdd 0 0
et1 t1s 0 vdd 0 0
et2 t2s 0 vdd 0 0
et3 t3s 0 vdd 0 0
et4 t4s 0 vdd 0 0
et5 t5s 0 vdd 0 0
rt0 t0 t0s 1k
rt1 t1 t1s 1k
rt2 t2 t2s 1k
rt3 t3 t3s 1k
rt4 t4 t4s 1k
rt5 t5 t5s 1k

xdut inp inn d1p d1n x1p x1n x1fp x1fn cms1 cms1 calsh intrst rc0 rc1 rc2
+ t0 t1 t2 t3 t4 t5 vcm ib1 ibt vdd 0 x2p x2n integ1

* second integrator outputs at vcm, for Rg
rx2p x2p vcm 1k
rx2n x2n vcm 1k

.control
shell rm -f trim_codes.txt
let code = -32
let failures = 0
while code < 32
  let u = code + 32
  let bit0 = u - 2 * floor(u / 2)
  let bit1 = floor(u / 2) - 2 * floor(u / 4)
  let bit2 = floor(u / 4) - 2 * floor(u / 8)
  let bit3 = floor(u / 8) - 2 * floor(u / 16)
  let bit4 = floor(u / 16) - 2 * floor(u / 32)
  let bit5 = floor(u / 32)
  alter et0 gain = $&bit0
  alter et1 gain = $&bit1
  alter et2 gain = $&bit2
  alter et3 gain = $&bit3
  alter et4 gain = $&bit4
  alter et5 gain = $&bit5
  set codev = $&code
  set failv = $&failures
  op

  * value the trim adds at the input, the negative of the crossing
  let value_mv = -(v(srcp) - v(srcn)) * 1000
  let residual = abs(v(x1p) - v(x1n))
  let code = $codev
  let failures = $failv
  if residual > 1e-4
    let failures = failures + 1
  end
  echo "$&code $&value_mv" >> trim_codes.txt
  if code = -32
    set lowest = $&value_mv
  end
  if code = 31
    set highest = $&value_mv
  end
  let code = code + 1
end

if failures = 0
  let span = $highest - $lowest
  echo "span_mv = $&span"
else
  echo "trim: servo did not settle at $&failures codes"
  shell rm -f trim_codes.txt
end
* CPU of the whole run, for the CI summary
rusage time
.endc
.end

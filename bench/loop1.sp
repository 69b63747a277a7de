loop1: loop gain of the first integrator at its differential and common-mode breaks

.include $ROOT/analog/integ1.spice

* supplies and references from the test board
vvdd vdd 0 {vdd}
vrp vrefp_s 0 {vrefp}
rrp vrefp_s vrefp 2
vrn vrefn_s 0 {vrefn}
rrn vrefn_s vrefn 2

* bias block from the ibias pin, its vcm into the integrator
ibias 0 ibias_s {ibias}
rbias_out ibias_s 0 10meg
cbias_pad ibias_s 0 2p
rbias_pin ibias_s ibias 100
xbias ibias vrefp vrefn vcmi ib1 ib2 ibt vdd 0 bias

* common mode of the mixer and of the stand-ins
vvcm vcm 0 {vcm}

* ota2 bias diode as the load of ib2
xmib2 ib2 ib2 0 0 sg13_lv_nmos w=4u l=2u ng=1

* inputs behind the mixer's source resistance
rsrcp inp srcp {rsrc}
rsrcn inn srcn {rsrc}

* The integrator has no DC feedback, so a bench servo moves the input until
* x1 = 0 at the operating point. Its L-C filter corner is near 0.2 mHz, so it
* is open at every analysed frequency.
eservo servo_e 0 x1p x1n 1000
lservo servo_e servo 1meg
cservo servo 0 1
esrcp srcp vcm servo 0 -0.5
esrcn srcn vcm servo 0 0.5

* DAC held at +FS, 100 ohm for the DAC switches
rdacp d1p vrefp 100
rdacn d1n vrefn 100

* controls: conversion, trim c = 0, rc code from the bit sources
vcalsh calsh_s 0 0
vintrst intrst_s 0 0
erc0 rc0_s 0 vdd 0 0
erc1 rc1_s 0 vdd 0 0
erc2 rc2_s 0 vdd 0 0
vt0 t0_s 0 0
vt5 t5_s 0 {vdd}
rcalsh calsh_s calsh 1k
rintrst intrst_s intrst 1k
rrc0 rc0_s rc0 1k
rrc1 rc1_s rc1 1k
rrc2 rc2_s rc2 1k
rt0 t0_s t0 1k
rt1 t0_s t1 1k
rt2 t0_s t2 1k
rt3 t0_s t3 1k
rt4 t0_s t4 1k
rt5 t5_s t5 1k

xdut inp inn d1p d1n x1p x1n x1fp x1fn cms1 cmf1 calsh intrst rc0 rc1 rc2
+ t0 t1 t2 t3 t4 t5 vcmi ib1 ibt vdd 0 x2p x2n integ1

* integ2 input stand-in: R21 to its virtual ground, input wiring
xr21p x1fp vg2 0 rppd w=1u l=138.6u b=0
xr21n x1fn vg2 0 rppd w=1u l=138.6u b=0
vvg2 vg2 0 {vcm}
cx2p x1fp 0 50f
cx2n x1fn 0 50f

* Rg ends at the second integrator's outputs, low impedance against its
* 546 kohm
rx2p x2p vcm 100
rx2n x2n vcm 100

* Tian probes, differential break (p half +1, n half -1) and common-mode break
vdmp x1p x1fp dc 0 ac 0
vdmn x1n x1fn dc 0 ac 0
idmp 0 x1fp dc 0 ac 0
idmn 0 x1fn dc 0 ac 0
vcmb cms1 cmf1 dc 0 ac 0
icmb 0 cmf1 dc 0 ac 0

.control
* supply current of the integrator at the operating point, rc = 0
op
let idd_ma = -i(vvdd) * 1000
echo "idd_ma = $&idd_ma"

foreach code 0 7
  if $code = 7
    alter erc0 gain = 1
    alter erc1 gain = 1
    alter erc2 gain = 1
  end

  * differential, voltage injection
  alter @vdmp[acmag] = 1
  alter @vdmn[acmag] = 1
  alter @vdmn[acphase] = 180
  ac dec 20 1k 20g
  wrdata tian_dm_rc{$code}_v.txt v(x1fp) i(vdmp)

  * differential, current injection
  alter @vdmp[acmag] = 0
  alter @vdmn[acmag] = 0
  alter @idmp[acmag] = 1
  alter @idmn[acmag] = 1
  alter @idmn[acphase] = 180
  ac dec 20 1k 20g
  wrdata tian_dm_rc{$code}_i.txt v(x1fp) i(vdmp)
  alter @idmp[acmag] = 0
  alter @idmn[acmag] = 0

  * common mode, voltage injection
  alter @vcmb[acmag] = 1
  ac dec 20 1k 20g
  wrdata tian_cm_rc{$code}_v.txt v(cmf1) i(vcmb)

  * common mode, current injection
  alter @vcmb[acmag] = 0
  alter @icmb[acmag] = 1
  ac dec 20 1k 20g
  wrdata tian_cm_rc{$code}_i.txt v(cmf1) i(vcmb)
  alter @icmb[acmag] = 0
end
* CPU of the whole run, for the CI summary
rusage time
.endc
.end

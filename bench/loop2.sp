loop2: loop gain of the second integrator at its differential and common-mode breaks

.include $ROOT/analog/integ2.spice
.include $ROOT/analog/quant.spice

* supplies and references from the test board, vdda feeds only the integrator
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}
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

* ota1 bias diode and trim reference diode as the loads of ib1 and ibt
xmib1 ib1 ib1 0 0 sg13_lv_nmos w=4u l=2u ng=1
xmibt ibt ibt vdd vdd sg13_lv_pmos w=64u l=16u ng=32

* common mode of the first integrator's stand-in
vvcm vcm 0 {vcm}

* The integrator has no DC feedback, so a bench servo moves x1 until x2 = 0
* at the operating point. Its L-C corner is near 0.2 mHz, so it is open at
* every analysed frequency. The tanh bounds x1 to 0.3 V per side, because an
* unbounded servo let the operating point settle with the amplifier railed.
* The sources stand in for the low output impedance of the first integrator.
bservo servo_e 0 v = 0.6*tanh(100*v(x2fp, x2fn)/0.6)
lservo servo_e servo 1meg
cservo servo 0 1
ex1p x1p vcm servo 0 -0.5
ex1n x1n vcm servo 0 0.5
cwx1p x1p 0 30f
cwx1n x1n 0 30f
.nodeset v(x2p)={vcm} v(x2n)={vcm} v(x2fp)={vcm} v(x2fn)={vcm} v(servo)=-0.3
.nodeset v(xdut.vgp)={vcm} v(xdut.vgn)={vcm}

* Bank plates behind open switches float at DC, and at rc = 0 and ss_cold
* the operating point fails without a shunt. 1 Tohm is far above every
* impedance at 1 kHz.
.options rshunt=1e12

* feedback DAC held at dq = 1, Rdac1 stand-ins on its first pair
vdq dq_s 0 {vdd}
vdqb dqb_s 0 0
rdq dq_s dq 1k
rdqb dqb_s dqb 1k
xdac dq dqb vrefp vrefn d1p d1n d2p d2n dcp dcn vdd 0 dac
xrd1p d1p vcm 0 rppd w=1u l=38.26u b=0
xrd1n d1n vcm 0 rppd w=1u l=38.26u b=0

* controls: conversion, rc code from the bit sources
vintrst intrst_s 0 0
erc0 rc0_s 0 vdd 0 0
erc1 rc1_s 0 vdd 0 0
erc2 rc2_s 0 vdd 0 0
rintrst intrst_s intrst 1k
rrc0 rc0_s rc0 1k
rrc1 rc1_s rc1 1k
rrc2 rc2_s rc2 1k

xdut x1p x1n d2p d2n dcp dcn x2p x2n x2fp x2fn cms2 cmf2 intrst rc0 rc1 rc2
+ vcmi ib2 vdda 0 integ2

* Rg load of the first integrator, 546 kohm a side to its virtual grounds
xrgp x2fp vcm 0 rppd w=0.5u l=1074.4u b=0
xrgn x2fn vcm 0 rppd w=0.5u l=1074.4u b=0

* quantizer load with its clock held low, and the x2 wiring
vclk clk_s 0 0
rclk clk_s clk 50
xquant x2fp x2fn clk dout dq_load dqb_load vdd 0 quant
cwx2p x2fp 0 20f
cwx2n x2fn 0 20f
cdout dout 0 20f

* Tian probes, differential break (p half +1, n half -1) and common-mode break
vdmp x2p x2fp dc 0 ac 0
vdmn x2n x2fn dc 0 ac 0
idmp 0 x2fp dc 0 ac 0
idmn 0 x2fn dc 0 ac 0
vcmb cms2 cmf2 dc 0 ac 0
icmb 0 cmf2 dc 0 ac 0

.control
op
let ota = -i(vvdda)*1e3
echo "loop2.ota2_ma = $&ota"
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
  wrdata tian_dm_rc{$code}_v.txt v(x2fp) i(vdmp)

  * differential, current injection
  alter @vdmp[acmag] = 0
  alter @vdmn[acmag] = 0
  alter @idmp[acmag] = 1
  alter @idmn[acmag] = 1
  alter @idmn[acphase] = 180
  ac dec 20 1k 20g
  wrdata tian_dm_rc{$code}_i.txt v(x2fp) i(vdmp)
  alter @idmp[acmag] = 0
  alter @idmn[acmag] = 0

  * common mode, voltage injection
  alter @vcmb[acmag] = 1
  ac dec 20 1k 20g
  wrdata tian_cm_rc{$code}_v.txt v(cmf2) i(vcmb)

  * common mode, current injection
  alter @vcmb[acmag] = 0
  alter @icmb[acmag] = 1
  ac dec 20 1k 20g
  wrdata tian_cm_rc{$code}_i.txt v(cmf2) i(vcmb)
  alter @icmb[acmag] = 0
end
* CPU of the whole run, for the CI summary
rusage time
.endc
.end

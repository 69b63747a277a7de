switch_ron: on-resistance of the bank, reset, pin and short switches

.include $ROOT/analog/integ1.spice
.include $ROOT/analog/integ2.spice

* supplies and references
vvdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
iib1 vdd ib1 {ibias}
iib2 vdd ib2 {ibias}
iibt ibt 0 {ibias*0.104}

* The vcm pin of the first integrator has its own source, because only the
* calibration short switches draw current from it.
vvcm1 vcm1 0 {vcm}

* controls through 1 kohm: reset on, rc and calsh from the selector gains, c = 0
ehigh high 0 vdd 0 1
erc rcs 0 vdd 0 1
ecalsh calshs 0 vdd 0 0
rintrst intrst high 1k
rrc0 rc0 rcs 1k
rrc1 rc1 rcs 1k
rrc2 rc2 rcs 1k
rcalsh calsh calshs 1k
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
rt3 t3 0 1k
rt4 t4 0 1k
rt5 t5 high 1k

* inputs at full scale or at vcm, behind the source resistance
vswing swing 0 {(vrefp - vrefn) / 2}
esrcp srcp vcm swing 0 -1
esrcn srcn vcm swing 0 1
rsrcp srcp inpm {rsrc}
rsrcn srcn innm {rsrc}
vmeasp inpm inp 0
vmeasn innm inn 0

* loop breaks and DAC outputs held at vcm, both integrators kept apart
vx1fp x1fp 0 {vcm}
vx1fn x1fn 0 {vcm}
vx2fp x2fp 0 {vcm}
vx2fn x2fn 0 {vcm}
vin2p in2p 0 {vcm}
vin2n in2n 0 {vcm}
rd1p d1p vcm 100
rd1n d1n vcm 100
rd2p d2p vcm 100
rd2n d2n vcm 100
rdcp dcp vcm 100
rdcn dcn vcm 100

* The pin switches are read with both virtual grounds held at vcm, as the
* loop holds them in conversion, so the input current sets the switch nodes
* where conversion puts them. The holds are opened for the other switches.
vholdp holdp 0 {vcm}
vholdn holdn 0 {vcm}
rholdp holdp xfirst.vgp 1m
rholdn holdn xfirst.vgn 1m

xfirst inp inn d1p d1n x1p x1n x1fp x1fn cms1 cms1 calsh intrst rc0 rc1 rc2
+ t0 t1 t2 t3 t4 t5 vcm1 ib1 ibt vdd 0 x2p x2n integ1
xsecond in2p in2n d2p d2n dcp dcn x2p x2n x2fp x2fn cms2 cms2 intrst rc0 rc1 rc2
+ vcm ib2 vdd 0 integ2

* Test currents into the switch nodes, all scaled by vtest. A dc sweep of
* vtest over -1 and +1 gives each Ron as the change of its drop over the
* change of its current, and the ac point with the banks open gives the
* capacitance each bank switch charges.
vtest test 0 dc 0 ac 1
gbank10 0 xfirst.bk0p test 0 0.1u
gbank11 0 xfirst.bk1p test 0 0.1u
gbank12 0 xfirst.bk2p test 0 0.1u
gbank20 0 xsecond.bk0p test 0 0.1u
gbank21 0 xsecond.bk1p test 0 0.1u
gbank22 0 xsecond.bk2p test 0 0.1u
gbankd0 0 xsecond.cd0p test 0 0.1u
gbankd1 0 xsecond.cd1p test 0 0.1u
gbankd2 0 xsecond.cd2p test 0 0.1u
greset1 0 xfirst.vgp test 0 0.1u
greset2 0 xsecond.vgp test 0 0.1u
gpinp 0 xfirst.sp test 0 10u
gpinn 0 xfirst.sn test 0 10u
gshort 0 xfirst.rp test 0 10u

* An open bank node has no DC path but the switch leakage. rshunt lets the
* operating point converge, and the node then sits at ground, where its
* junction capacitance is largest. A 10 ohm switch drops only 0.2 mV over
* the sweep, so the tolerances are tightened.
.options rshunt=1e12 reltol=1e-5 vntol=1e-9

.control
let ron = vector(14)
let cbank = vector(9)
let rc_ps = vector(9)
let ron_short = 0
let node_low = 0
let node_high = 0
let node_bank = 0
let bank_offset = 1

* Conversion, inputs at full scale. The switch carries the current of Ra,
* which comes in through the input pin, and its resistance is read as drop
* over current there. An incremental reading would add I dR/dV of the
* nonlinear gate.
op
let drop = v(xfirst.sp) - v(xfirst.hp)
let ron[0] = drop / i(vmeasp)
let drop = v(xfirst.sn) - v(xfirst.hn)
let ron[1] = drop / i(vmeasn)
let node_low = v(xfirst.hp)
let node_high = v(xfirst.hn)

* conversion, inputs at vcm: pin switch in the middle, from the test current
alter esrcp gain = 0
alter esrcn gain = 0
dc vtest -1 1 2
let drop = v(xfirst.sp) - v(xfirst.hp)
let current = 10u * v(test) + i(vmeasp)
let ron[2] = (drop[1] - drop[0]) / (current[1] - current[0])

* banks and resets, with the virtual grounds free
alter rholdp = 1e12
alter rholdn = 1e12
dc vtest -1 1 2
let drop = v(xfirst.bk0p) - v(xfirst.vgp)
let ron[3] = (drop[1] - drop[0]) / 0.2u
let drop = v(xfirst.bk1p) - v(xfirst.vgp)
let ron[4] = (drop[1] - drop[0]) / 0.2u
let drop = v(xfirst.bk2p) - v(xfirst.vgp)
let ron[5] = (drop[1] - drop[0]) / 0.2u
let drop = v(xsecond.bk0p) - v(xsecond.vgp)
let ron[6] = (drop[1] - drop[0]) / 0.2u
let drop = v(xsecond.bk1p) - v(xsecond.vgp)
let ron[7] = (drop[1] - drop[0]) / 0.2u
let drop = v(xsecond.bk2p) - v(xsecond.vgp)
let ron[8] = (drop[1] - drop[0]) / 0.2u
let drop = v(xsecond.cd0p) - v(xsecond.vgn)
let ron[9] = (drop[1] - drop[0]) / 0.2u
let drop = v(xsecond.cd1p) - v(xsecond.vgn)
let ron[10] = (drop[1] - drop[0]) / 0.2u
let drop = v(xsecond.cd2p) - v(xsecond.vgn)
let ron[11] = (drop[1] - drop[0]) / 0.2u
let drop = v(xfirst.vgp) - v(x1fn)
let current = i(vx1fn)
let ron[12] = (drop[1] - drop[0]) / (current[1] - current[0])
let drop = v(xsecond.vgp) - v(x2fn)
let current = i(vx2fn)
let ron[13] = (drop[1] - drop[0]) / (current[1] - current[0])
let node_bank = v(xfirst.vgp)[0]
let bank_offset = abs(node_bank - v(vcm)[0])

* Calibration: replica switch from the replica to Rb. The n side is left
* without test current, so the change of the vcm pin current is that of
* the p replica alone.
alter ecalsh gain = 1
alter gpinn gain = 0
dc vtest -1 1 2
let drop = v(xfirst.rp) - v(xfirst.hp)
let current = 10u * v(test) - i(vvcm1)
let ron_short = (drop[1] - drop[0]) / (current[1] - current[0])

* The switched node capacitance includes the switch junction and the wire
* load, so the products below are pessimistic against the bank capacitors
* alone.
alter ecalsh gain = 0
alter erc gain = 0
ac lin 1 1meg 1meg
let scale = 0.1u / (2 * pi * 1meg)
let cbank[0] = scale / mag(v(xfirst.bk0p))
let cbank[1] = scale / mag(v(xfirst.bk1p))
let cbank[2] = scale / mag(v(xfirst.bk2p))
let cbank[3] = scale / mag(v(xsecond.bk0p))
let cbank[4] = scale / mag(v(xsecond.bk1p))
let cbank[5] = scale / mag(v(xsecond.bk2p))
let cbank[6] = scale / mag(v(xsecond.cd0p))
let cbank[7] = scale / mag(v(xsecond.cd1p))
let cbank[8] = scale / mag(v(xsecond.cd2p))

* worst product of each bank over its three bits
let rc_ps = ron[3,11] * cbank * 1e12
let ron_pin_low_ohm = ron[0]
let ron_pin_high_ohm = ron[1]
let ron_pin_mid_ohm = ron[2]
let ron_pin_ohm = vecmax(ron[0,2])
let ron_bank1_ohm = ron[3]
let ron_bank2_ohm = ron[6]
let ron_bankd_ohm = ron[9]
let ron_reset1_ohm = ron[12]
let ron_reset2_ohm = ron[13]
let ron_short_ohm = ron_short
let c_bank1_ff = cbank[0] * 1e15
let c_bank2_ff = cbank[3] * 1e15
let c_bankd_ff = cbank[6] * 1e15
let rc_bank1_ps = vecmax(rc_ps[0,2])
let rc_bank2_ps = vecmax(rc_ps[3,5])
let rc_bankd_ps = vecmax(rc_ps[6,8])
let rc_bank_ps = vecmax(rc_ps)

print ron
print cbank rc_ps
echo "pin switch nodes at $&node_low V and $&node_high V, banks at $&node_bank V"
if vecmin(ron) > 0 & ron_short > 0 & vecmin(cbank) > 1f & bank_offset < 0.02
  echo "ron_pin_low_ohm = $&ron_pin_low_ohm"
  echo "ron_pin_mid_ohm = $&ron_pin_mid_ohm"
  echo "ron_pin_high_ohm = $&ron_pin_high_ohm"
  echo "ron_pin_ohm = $&ron_pin_ohm"
  echo "ron_short_ohm = $&ron_short_ohm"
  echo "ron_reset1_ohm = $&ron_reset1_ohm"
  echo "ron_reset2_ohm = $&ron_reset2_ohm"
  echo "ron_bank1_ohm = $&ron_bank1_ohm"
  echo "ron_bank2_ohm = $&ron_bank2_ohm"
  echo "ron_bankd_ohm = $&ron_bankd_ohm"
  echo "c_bank1_ff = $&c_bank1_ff"
  echo "c_bank2_ff = $&c_bank2_ff"
  echo "c_bankd_ff = $&c_bankd_ff"
  echo "rc_bank1_ps = $&rc_bank1_ps"
  echo "rc_bank2_ps = $&rc_bank2_ps"
  echo "rc_bankd_ps = $&rc_bankd_ps"
  echo "rc_bank_ps = $&rc_bank_ps"
else
  echo "switch_ron: a switch or a bank node gave no reading"
end
.endc
.end

trim_modes: trim step of the first integrator in conversion and in calibration

.include $ROOT/analog/integ1.spice

* supplies and references
vvdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
iib1 vdd ib1 {ibias}
iibt ibt 0 {ibias*0.104}

* loop break held at vcm, input servo as in the trim bench
vx1fp x1fp 0 {vcm}
vx1fn x1fn 0 {vcm}
eservo servo 0 x1p x1n -1e4
esrcp srcp vcm servo 0 0.5
esrcn srcn vcm servo 0 -0.5
rsrcp inp srcp {rsrc}
rsrcn inn srcn {rsrc}

* DAC balanced at vcm
rdacp d1p vcm 100
rdacn d1n vcm 100

* second integrator input resistors, its virtual ground at vcm
xr21p x1p vcm 0 rppd w=1u l=120.4u b=0
xr21n x1n vcm 0 rppd w=1u l=120.4u b=0

* controls: rc = 3, no reset, calsh and trim bits from the selector gains
ehigh high 0 vdd 0 1
ecalsh calshs 0 vdd 0 0
rcalsh calsh calshs 1k
rintrst intrst 0 1k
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

* Rg from the second integrator, whose outputs sit at vcm here
rx2p x2p vcm 1k
rx2n x2n vcm 1k

.control
let codes = vector(5)
let codes[0] = -32
let codes[1] = -1
let codes[2] = 0
let codes[3] = 1
let codes[4] = 31
let servo_value = vector(5)
let open_conversion = vector(5)
let open_calibration = vector(5)
let residuals = vector(5)
let pass = 0
let index = 0
let code = 0
let u = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let bit4 = 0
let bit5 = 0

* With calsh high the inputs are cut off, so the calibration step cannot be
* read at the input. Each code is read instead as the OTA input offset it
* cancels: vgp - vgn with the servo off and x1f held, where the amplifier is
* open at DC and draws no input current, so the virtual grounds settle on the
* resistors and the trim currents alone. The conversion passes give the gain
* from that offset to the input (servo span over open-loop span), and the
* calibration values are referred to the input with that same gain.
while pass < 3
  if pass = 1
    alter esrcp gain = 0
    alter esrcn gain = 0
  end
  if pass = 2
    alter ecalsh gain = 1
  end
  let index = 0
  while index < 5
    let code = codes[index]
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
    op
    if pass = 0
      let servo_value[index] = -(v(srcp) - v(srcn)) * 1000
      let residuals[index] = abs(v(x1p) - v(x1n))
    end
    if pass = 1
      let open_conversion[index] = (v(xdut.vgp) - v(xdut.vgn)) * 1000
    end
    if pass = 2
      let open_calibration[index] = (v(xdut.vgp) - v(xdut.vgn)) * 1000
    end
    let index = index + 1
  end
  let pass = pass + 1
end

* steps over the whole span and over the three middle codes
let span_servo = servo_value[4] - servo_value[0]
let span_conversion = open_conversion[4] - open_conversion[0]
let span_calibration = open_calibration[4] - open_calibration[0]
let middle_servo = servo_value[3] - servo_value[1]
let middle_conversion = open_conversion[3] - open_conversion[1]
let middle_calibration = open_calibration[3] - open_calibration[1]
let noise_gain = span_servo / span_conversion
let step_conversion_mv = span_servo / 63
let step_calibration_mv = span_calibration * noise_gain / 63
let ratio_pct = 100 * span_calibration / span_conversion
let step_middle_conversion_mv = middle_servo / 2
let step_middle_calibration_mv = middle_calibration * noise_gain / 2
let ratio_middle_pct = 100 * middle_calibration / middle_conversion
let noise_gain_middle = middle_servo / middle_conversion

* input-referred error a calibrated code carries into conversion
let carried = abs(open_conversion - open_calibration) * noise_gain
let carried_max_mv = vecmax(carried)

print codes servo_value open_conversion open_calibration residuals
if vecmax(residuals) < 1e-4 & span_servo > 20 & span_conversion > 5 & span_calibration > 5
  echo "noise_gain = $&noise_gain"
  echo "noise_gain_middle = $&noise_gain_middle"
  echo "step_conversion_mv = $&step_conversion_mv"
  echo "step_calibration_mv = $&step_calibration_mv"
  echo "ratio_pct = $&ratio_pct"
  echo "step_middle_conversion_mv = $&step_middle_conversion_mv"
  echo "step_middle_calibration_mv = $&step_middle_calibration_mv"
  echo "ratio_middle_pct = $&ratio_middle_pct"
  echo "carried_max_mv = $&carried_max_mv"
else
  echo "trim_modes: servo did not settle or a sweep is flat"
end
.endc
.end

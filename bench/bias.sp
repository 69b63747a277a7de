bias: mirror ratios of the bias block at their real loads

* references and the bias current from the board, as in the modulator
vvdd vdd 0 {vdd}
vrp vrefp_s 0 {vrefp}
rrp vrefp_s vrefp 2
vrn vrefn_s 0 {vrefn}
rrn vrefn_s vrefn 2
ibias 0 ibias_s {ibias}
rbias_out ibias_s 0 10meg
rbias_pin ibias_s ibias 100

xbias ibias vrefp vrefn vcm ib1 ib2 ibt vdd 0 bias

* loads: the trimdac reference diode and both OTA bias inputs, each behind a probe
vpt ibt ibtl 0
vp1 ib1 ib1l 0
vp2 ib2 ib2l 0

* trim array at code 0, steered into vcm
xtrim 0 0 0 0 0 vdd vcm vcm ibtl vdd 0 trimdac

* each OTA as a unity-gain buffer, its common mode at vcm
xota1 o1n o1p o1p o1n c1 c1 vcm ib1l vdd 0 ota1
xota2 o2n o2p o2p o2n c2 c2 vcm ib2l vdd 0 ota2

* the ideal current, for the control section
videal ideal 0 {ibias}

.control
op
let ideal = v(ideal)
let trim_pct = (-i(vpt)/(0.104*ideal) - 1)*100
let ota1_pct = (i(vp1)/ideal - 1)*100
let ota2_pct = (i(vp2)/ideal - 1)*100
let vibias = v(ibias)
let vibt = v(ibt)
let vib1 = v(ib1)
let vib2 = v(ib2)
let vng = v(xbias.ng)
let vpg = v(xbias.pg)
let vpgl = v(xbias.pgl)
let vnd0 = v(xbias.nd0)
let vnd2 = v(xbias.nd2)
let vpd0 = v(xbias.pd0)
let vpd1 = v(xbias.pd1)
echo "bias: ibias pin $&vibias V, ibt $&vibt V, ib1 $&vib1 V, ib2 $&vib2 V"
echo "bias: mirror gates ng $&vng, pg $&vpg; drains nd0 $&vnd0, nd2 $&vnd2, pd0 $&vpd0, pd1 $&vpd1; cascode gates ibias, pgl $&vpgl"
echo "trim_ratio_pct = $&trim_pct"
echo "ota1_ratio_pct = $&ota1_pct"
echo "ota2_ratio_pct = $&ota2_pct"
.endc
.end

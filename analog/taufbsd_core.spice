* taufbsd_core: analog top of the modulator
.subckt taufbsd_core inp inn vrefp vrefn ibias clk dout
+ trim0 trim1 trim2 trim3 trim4 trim5 rc0 rc1 rc2 calsh intrst rcm_run rcm_dir rcm_trip vdd vss

xbias ibias vrefp vrefn vcm ib1 ib2 ibt vdd vss bias

* first integrator, loop breaks joined here, Rg fed from x2
xint1 inp inn d1p d1n x1p x1n x1p x1n cm1 cm1 calsh intrst rc0 rc1 rc2
+ trim0 trim1 trim2 trim3 trim4 trim5 vcm ib1 ibt vdd vss x2p x2n integ1

xint2 x1p x1n d2p d2n dcp dcn x2p x2n x2p x2n cm2 cm2 intrst rc0 rc1 rc2 vcm ib2 vdd vss integ2

xquant x2p x2n clk dout dq dqb vdd vss quant
xdac dq dqb vrefp vrefn d1p d1n d2p d2n dcp dcn vdd vss dac

xrcm clk rcm_run rcm_dir rcm_trip vrefp vrefn vcm vdd vss rcmeter

* estimated wire loads between the blocks
cw1 x1p vss 30f
cw2 x1n vss 30f
cw3 x2p vss 20f
cw4 x2n vss 20f
cw5 d1p vss 40f
cw6 d1n vss 40f
cw7 vcm vss 200f
.ends taufbsd_core

* bias: mirrors from the ibias pin and the common-mode reference
.subckt bias ibias vrefp vrefn vcm ib1 ib2 ibt vdd vss

* Every mirror is a wide-swing cascode biased by a resistor in its own
* reference leg, so each mirror device sees the drain voltage of its diode
* whatever its load. The cascodes run at the current density of their leg.

* NMOS reference: cascode gates at the pin, mirror gates IR below it
xrn ibias ng vss rppd w=1u l=40u b=0
xnc0 ng ibias nd0 vss sg13_lv_nmos w=40u l=1u ng=10
xn0 nd0 ng vss vss sg13_lv_nmos w=20u l=30u ng=10

* PMOS reference leg, fed by the first NMOS output
xnc1 pgl ibias nd1 vss sg13_lv_nmos w=40u l=1u ng=10
xn1 nd1 ng vss vss sg13_lv_nmos w=20u l=30u ng=10

* trim reference, 32 units of 32.5 nA = 0.104 x ibias
* one finger of 10 x 2.08 um holds the mirror sigma near 0.8%
xnc2 ibt ibias nd2 vss sg13_lv_nmos w=4.16u l=1u ng=1
xn2 nd2 ng vss vss sg13_lv_nmos w=2.08u l=30u ng=1

* PMOS reference: cascode gates IR below the mirror gates
xrp pg pgl vss rppd w=1u l=40u b=0
xpc0 pg pgl pd0 vdd sg13_lv_pmos w=80u l=2u ng=16
xp0 pd0 pg vdd vdd sg13_lv_pmos w=20u l=2u ng=4

* OTA bias outputs
xpc1 ib1 pgl pd1 vdd sg13_lv_pmos w=80u l=2u ng=16
xp1 pd1 pg vdd vdd sg13_lv_pmos w=20u l=2u ng=4
xpc2 ib2 pgl pd2 vdd sg13_lv_pmos w=80u l=2u ng=16
xp2 pd2 pg vdd vdd sg13_lv_pmos w=20u l=2u ng=4

* vcm divider, 12.5 uA from the references
* tau = 10 kohm x 10 pF, so vcm settles well inside the start-up window
xr1 vrefp vcm vss rppd w=1u l=77u
xr2 vcm vrefn vss rppd w=1u l=77u
xc1 vcm vss cap_cmim w=81u l=81u

* mirror gate decoupling, 1 pF each, against the clock coupling into the gates
xcd1 ng vss cap_cmim w=25.8u l=25.8u
xcd2 pg vdd cap_cmim w=25.8u l=25.8u

* estimated wire loads
cw1 pg vss 20f
cw2 ibias vss 20f
cw3 vcm vss 100f
cw4 ng vss 20f
cw5 pgl vss 20f
.ends bias

* integ1: first active-RC integrator with calibration short, C1 bank and trim DAC

.subckt integ1 inp inn d1p d1n x1p x1n x1fp x1fn cms1 cmf1 calsh intrst rc0 rc1 rc2
+ t0 t1 t2 t3 t4 t5 vcm ib1 ibt vdd vss x2p x2n

* Calibration short buffers. calshd and calshbb are driven side by side
* from calsh rather than one after the other, so the n and p gates of the
* pin and replica switches move together and their charges cancel. In
* series they left about 160 fC on the virtual grounds at each edge. Each
* line carries about 5 pF of switch gates. The release edge (calsh falling) is
* driven hard, so its common-mode kick has died out before the next decision.
* The engaging edge stays slow, because it comes with the integrator reset,
* whose own kick a fast short makes worse (x1 common mode +6 to +8 mV one
* cycle later at ss with both edges fast).
xmcalbn calshb calsh vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmcalbp calshb calsh vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
xmcaldn calshd calshb vss vss sg13_lv_nmos w=16u l=0.13u ng=2
xmcaldp calshd calshb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
xmcalbbn calshbb calsh vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmcalbbp calshbb calsh vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4

* other control buffers
xmrstbn intrstb intrst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmrstbp intrstb intrst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmrstdn intrstd intrstb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmrstdp intrstd intrstb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmrc0bn rc0b rc0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmrc0bp rc0b rc0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmrc0dn rc0d rc0b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmrc0dp rc0d rc0b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmrc1bn rc1b rc1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmrc1bp rc1b rc1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmrc1dn rc1d rc1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmrc1dp rc1d rc1b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmrc2bn rc2b rc2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmrc2bp rc2b rc2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmrc2dn rc2d rc2b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmrc2dp rc2d rc2b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* Rin, Rdac1 and the calibration replicas are made of one 825 ohm unit strip.
* The pin switch sits 3.5 units (Rb) from the virtual ground, where the swing
* is a few tens of mV, so its on-resistance hardly moves with the input, and
* Rb keeps its 8 pF off the virtual ground. The replica (8.6 units for Ra and
* the 500 ohm source) joins the same node through an equal switch during
* calibration, so both modes see 10 kohm a side.

* p side: Ra, pin switch, Rb
xrap1 inp ap1 vss rppd w=2u l=6.115u b=0
xrap2 ap1 ap2 vss rppd w=2u l=6.115u b=0
xrap3 ap2 ap3 vss rppd w=2u l=6.115u b=0
xrap4 ap3 ap4 vss rppd w=2u l=6.115u b=0
xrap5 ap4 ap5 vss rppd w=2u l=6.115u b=0
xrap6 ap5 ap6 vss rppd w=2u l=6.115u b=0
xrap7 ap6 ap7 vss rppd w=2u l=6.115u b=0
xrap8 ap7 sp vss rppd w=2u l=6.115u b=0
* 450/900 um for 30 ohm at full scale at ss, 1.08 V and -30 C
xmpinpn sp calshbb hp vss sg13_lv_nmos w=450u l=0.5u ng=45
xmpinpp sp calshd hp vdd sg13_lv_pmos w=900u l=0.5u ng=90
xrbp1 hp bp1 vss rppd w=2u l=6.115u b=0
xrbp2 bp1 bp2 vss rppd w=2u l=6.115u b=0
xrbp3 bp2 bp3 vss rppd w=2u l=6.115u b=0
xrbp4 bp3 vgp vss rppd w=2u l=6.115u b=0
xrbp5 bp3 vgp vss rppd w=2u l=6.115u b=0

* p side replica: 8 units, then 1 unit across 1.5 units
xrrepp1 csh qp1 vss rppd w=2u l=6.115u b=0
xrrepp2 qp1 qp2 vss rppd w=2u l=6.115u b=0
xrrepp3 qp2 qp3 vss rppd w=2u l=6.115u b=0
xrrepp4 qp3 qp4 vss rppd w=2u l=6.115u b=0
xrrepp5 qp4 qp5 vss rppd w=2u l=6.115u b=0
xrrepp6 qp5 qp6 vss rppd w=2u l=6.115u b=0
xrrepp7 qp6 qp7 vss rppd w=2u l=6.115u b=0
xrrepp8 qp7 qp8 vss rppd w=2u l=6.115u b=0
xrrepp9 qp8 rp vss rppd w=2u l=6.115u b=0
xrrepp10 qp8 qp9 vss rppd w=2u l=6.115u b=0
xrrepp11 qp9 rp vss rppd w=2u l=6.115u b=0
xrrepp12 qp9 rp vss rppd w=2u l=6.115u b=0
xmreppn rp calshd hp vss sg13_lv_nmos w=450u l=0.5u ng=45
xmreppp rp calshbb hp vdd sg13_lv_pmos w=900u l=0.5u ng=90

* n side: Ra, pin switch, Rb
xran1 inn an1 vss rppd w=2u l=6.115u b=0
xran2 an1 an2 vss rppd w=2u l=6.115u b=0
xran3 an2 an3 vss rppd w=2u l=6.115u b=0
xran4 an3 an4 vss rppd w=2u l=6.115u b=0
xran5 an4 an5 vss rppd w=2u l=6.115u b=0
xran6 an5 an6 vss rppd w=2u l=6.115u b=0
xran7 an6 an7 vss rppd w=2u l=6.115u b=0
xran8 an7 sn vss rppd w=2u l=6.115u b=0
xmpinnn sn calshbb hn vss sg13_lv_nmos w=450u l=0.5u ng=45
xmpinnp sn calshd hn vdd sg13_lv_pmos w=900u l=0.5u ng=90
xrbn1 hn bn1 vss rppd w=2u l=6.115u b=0
xrbn2 bn1 bn2 vss rppd w=2u l=6.115u b=0
xrbn3 bn2 bn3 vss rppd w=2u l=6.115u b=0
xrbn4 bn3 vgn vss rppd w=2u l=6.115u b=0
xrbn5 bn3 vgn vss rppd w=2u l=6.115u b=0

* n side replica: 8 units, then 1 unit across 1.5 units
xrrepn1 csh qn1 vss rppd w=2u l=6.115u b=0
xrrepn2 qn1 qn2 vss rppd w=2u l=6.115u b=0
xrrepn3 qn2 qn3 vss rppd w=2u l=6.115u b=0
xrrepn4 qn3 qn4 vss rppd w=2u l=6.115u b=0
xrrepn5 qn4 qn5 vss rppd w=2u l=6.115u b=0
xrrepn6 qn5 qn6 vss rppd w=2u l=6.115u b=0
xrrepn7 qn6 qn7 vss rppd w=2u l=6.115u b=0
xrrepn8 qn7 qn8 vss rppd w=2u l=6.115u b=0
xrrepn9 qn8 rn vss rppd w=2u l=6.115u b=0
xrrepn10 qn8 qn9 vss rppd w=2u l=6.115u b=0
xrrepn11 qn9 rn vss rppd w=2u l=6.115u b=0
xrrepn12 qn9 rn vss rppd w=2u l=6.115u b=0
xmrepnn rn calshd hn vss sg13_lv_nmos w=450u l=0.5u ng=45
xmrepnp rn calshbb hn vdd sg13_lv_pmos w=900u l=0.5u ng=90

* The two replicas meet at csh, not at vcm, because vcm is the CMFB
* reference of both integrators. Tied to vcm, the replica switches' charge
* and the virtual grounds' own common mode moved it by up to 26 mV during the
* short. csh floats between calibrations, so the charge that the replica
* switches leave on it when they open is taken back when they close again. A
* gate that held csh at vcm passed that charge to vcm (+15 mV at tt).

* DAC resistors, 12 units, crossed so the DAC subtracts
xrdacp1 d1p ep1 vss rppd w=2u l=6.115u b=0
xrdacp2 ep1 ep2 vss rppd w=2u l=6.115u b=0
xrdacp3 ep2 ep3 vss rppd w=2u l=6.115u b=0
xrdacp4 ep3 ep4 vss rppd w=2u l=6.115u b=0
xrdacp5 ep4 ep5 vss rppd w=2u l=6.115u b=0
xrdacp6 ep5 ep6 vss rppd w=2u l=6.115u b=0
xrdacp7 ep6 ep7 vss rppd w=2u l=6.115u b=0
xrdacp8 ep7 ep8 vss rppd w=2u l=6.115u b=0
xrdacp9 ep8 ep9 vss rppd w=2u l=6.115u b=0
xrdacp10 ep9 ep10 vss rppd w=2u l=6.115u b=0
xrdacp11 ep10 ep11 vss rppd w=2u l=6.115u b=0
xrdacp12 ep11 vgn vss rppd w=2u l=6.115u b=0
xrdacn1 d1n en1 vss rppd w=2u l=6.115u b=0
xrdacn2 en1 en2 vss rppd w=2u l=6.115u b=0
xrdacn3 en2 en3 vss rppd w=2u l=6.115u b=0
xrdacn4 en3 en4 vss rppd w=2u l=6.115u b=0
xrdacn5 en4 en5 vss rppd w=2u l=6.115u b=0
xrdacn6 en5 en6 vss rppd w=2u l=6.115u b=0
xrdacn7 en6 en7 vss rppd w=2u l=6.115u b=0
xrdacn8 en7 en8 vss rppd w=2u l=6.115u b=0
xrdacn9 en8 en9 vss rppd w=2u l=6.115u b=0
xrdacn10 en9 en10 vss rppd w=2u l=6.115u b=0
xrdacn11 en10 en11 vss rppd w=2u l=6.115u b=0
xrdacn12 en11 vgp vss rppd w=2u l=6.115u b=0

* Rg, 546 kohm a side from the second integrator, crossed like the DAC so the
* feedback is negative. It sets g = (w0 T)^2 = 0.0032 with C1 and R21 C2, which
* puts the NTF zeros at +/-1.155 MHz. Four equal units of 136.5 kohm.
* During the calibration short Rg's x2 end moves from x2 to csh. With x2 in
* the loop its DC gain is finite and a small DC input locks the density at 0.5
* (model: 0.55 mV of offset read as under the search's threshold), so the
* search runs on the plain second-order loop. Tied to csh, Rg still carries
* the OTA offset's current, as in conversion. 4/8 um keeps Ron under 1% of Rg
* at ss, 1.08 V and -30 C.
xmrgpn x2p calshbb rgp0 vss sg13_lv_nmos w=4u l=0.5u ng=1
xmrgpp x2p calshd rgp0 vdd sg13_lv_pmos w=8u l=0.5u ng=1
xmrgcpn rgp0 calshd csh vss sg13_lv_nmos w=1u l=0.5u ng=1
xmrgcpp rgp0 calshbb csh vdd sg13_lv_pmos w=2u l=0.5u ng=1
xmrgnn x2n calshbb rgn0 vss sg13_lv_nmos w=4u l=0.5u ng=1
xmrgnp x2n calshd rgn0 vdd sg13_lv_pmos w=8u l=0.5u ng=1
xmrgcnn rgn0 calshd csh vss sg13_lv_nmos w=1u l=0.5u ng=1
xmrgcnp rgn0 calshbb csh vdd sg13_lv_pmos w=2u l=0.5u ng=1
xrgp1 rgp0 rgp1 vss rppd w=0.5u l=268.6u b=0
xrgp2 rgp1 rgp2 vss rppd w=0.5u l=268.6u b=0
xrgp3 rgp2 rgp3 vss rppd w=0.5u l=268.6u b=0
xrgp4 rgp3 vgn vss rppd w=0.5u l=268.6u b=0
xrgn1 rgn0 rgn1 vss rppd w=0.5u l=268.6u b=0
xrgn2 rgn1 rgn2 vss rppd w=0.5u l=268.6u b=0
xrgn3 rgn2 rgn3 vss rppd w=0.5u l=268.6u b=0
xrgn4 rgn3 vgp vss rppd w=0.5u l=268.6u b=0

* C1 banks from 63 fF units, vgp to x1fn and vgn to x1fp: the fixed part
* 25 units and the bits 2, 4 and 8
xc1fp1 vgp x1fn cap_cmim w=6.425u l=6.425u
xc1fp2 vgp x1fn cap_cmim w=6.425u l=6.425u
xc1fp3 vgp x1fn cap_cmim w=6.425u l=6.425u
xc1fp4 vgp x1fn cap_cmim w=6.425u l=6.425u
xc1fp5 vgp x1fn cap_cmim w=6.425u l=6.425u
xc1fp6 vgp x1fn cap_cmim w=6.425u l=6.425u
xc1fp7 vgp x1fn cap_cmim w=6.425u l=6.425u
xc1fp8 vgp x1fn cap_cmim w=6.425u l=6.425u
xc1fp9 vgp x1fn cap_cmim w=6.425u l=6.425u
xc1fp10 vgp x1fn cap_cmim w=6.425u l=6.425u
xc1fp11 vgp x1fn cap_cmim w=6.425u l=6.425u
xc1fp12 vgp x1fn cap_cmim w=6.425u l=6.425u
xc1fp13 vgp x1fn cap_cmim w=6.425u l=6.425u
xc1fp14 vgp x1fn cap_cmim w=6.425u l=6.425u
xc1fp15 vgp x1fn cap_cmim w=6.425u l=6.425u
xc1fp16 vgp x1fn cap_cmim w=6.425u l=6.425u
xc1fp17 vgp x1fn cap_cmim w=6.425u l=6.425u
xc1fp18 vgp x1fn cap_cmim w=6.425u l=6.425u
xc1fp19 vgp x1fn cap_cmim w=6.425u l=6.425u
xc1fp20 vgp x1fn cap_cmim w=6.425u l=6.425u
xc1fp21 vgp x1fn cap_cmim w=6.425u l=6.425u
xc1fp22 vgp x1fn cap_cmim w=6.425u l=6.425u
xc1fp23 vgp x1fn cap_cmim w=6.425u l=6.425u
xc1fp24 vgp x1fn cap_cmim w=6.425u l=6.425u
xc1fp25 vgp x1fn cap_cmim w=6.425u l=6.425u
xc1b0p1 bk0p x1fn cap_cmim w=6.425u l=6.425u
xc1b0p2 bk0p x1fn cap_cmim w=6.425u l=6.425u
xc1b1p1 bk1p x1fn cap_cmim w=6.425u l=6.425u
xc1b1p2 bk1p x1fn cap_cmim w=6.425u l=6.425u
xc1b1p3 bk1p x1fn cap_cmim w=6.425u l=6.425u
xc1b1p4 bk1p x1fn cap_cmim w=6.425u l=6.425u
xc1b2p1 bk2p x1fn cap_cmim w=6.425u l=6.425u
xc1b2p2 bk2p x1fn cap_cmim w=6.425u l=6.425u
xc1b2p3 bk2p x1fn cap_cmim w=6.425u l=6.425u
xc1b2p4 bk2p x1fn cap_cmim w=6.425u l=6.425u
xc1b2p5 bk2p x1fn cap_cmim w=6.425u l=6.425u
xc1b2p6 bk2p x1fn cap_cmim w=6.425u l=6.425u
xc1b2p7 bk2p x1fn cap_cmim w=6.425u l=6.425u
xc1b2p8 bk2p x1fn cap_cmim w=6.425u l=6.425u
xc1fn1 vgn x1fp cap_cmim w=6.425u l=6.425u
xc1fn2 vgn x1fp cap_cmim w=6.425u l=6.425u
xc1fn3 vgn x1fp cap_cmim w=6.425u l=6.425u
xc1fn4 vgn x1fp cap_cmim w=6.425u l=6.425u
xc1fn5 vgn x1fp cap_cmim w=6.425u l=6.425u
xc1fn6 vgn x1fp cap_cmim w=6.425u l=6.425u
xc1fn7 vgn x1fp cap_cmim w=6.425u l=6.425u
xc1fn8 vgn x1fp cap_cmim w=6.425u l=6.425u
xc1fn9 vgn x1fp cap_cmim w=6.425u l=6.425u
xc1fn10 vgn x1fp cap_cmim w=6.425u l=6.425u
xc1fn11 vgn x1fp cap_cmim w=6.425u l=6.425u
xc1fn12 vgn x1fp cap_cmim w=6.425u l=6.425u
xc1fn13 vgn x1fp cap_cmim w=6.425u l=6.425u
xc1fn14 vgn x1fp cap_cmim w=6.425u l=6.425u
xc1fn15 vgn x1fp cap_cmim w=6.425u l=6.425u
xc1fn16 vgn x1fp cap_cmim w=6.425u l=6.425u
xc1fn17 vgn x1fp cap_cmim w=6.425u l=6.425u
xc1fn18 vgn x1fp cap_cmim w=6.425u l=6.425u
xc1fn19 vgn x1fp cap_cmim w=6.425u l=6.425u
xc1fn20 vgn x1fp cap_cmim w=6.425u l=6.425u
xc1fn21 vgn x1fp cap_cmim w=6.425u l=6.425u
xc1fn22 vgn x1fp cap_cmim w=6.425u l=6.425u
xc1fn23 vgn x1fp cap_cmim w=6.425u l=6.425u
xc1fn24 vgn x1fp cap_cmim w=6.425u l=6.425u
xc1fn25 vgn x1fp cap_cmim w=6.425u l=6.425u
xc1b0n1 bk0n x1fp cap_cmim w=6.425u l=6.425u
xc1b0n2 bk0n x1fp cap_cmim w=6.425u l=6.425u
xc1b1n1 bk1n x1fp cap_cmim w=6.425u l=6.425u
xc1b1n2 bk1n x1fp cap_cmim w=6.425u l=6.425u
xc1b1n3 bk1n x1fp cap_cmim w=6.425u l=6.425u
xc1b1n4 bk1n x1fp cap_cmim w=6.425u l=6.425u
xc1b2n1 bk2n x1fp cap_cmim w=6.425u l=6.425u
xc1b2n2 bk2n x1fp cap_cmim w=6.425u l=6.425u
xc1b2n3 bk2n x1fp cap_cmim w=6.425u l=6.425u
xc1b2n4 bk2n x1fp cap_cmim w=6.425u l=6.425u
xc1b2n5 bk2n x1fp cap_cmim w=6.425u l=6.425u
xc1b2n6 bk2n x1fp cap_cmim w=6.425u l=6.425u
xc1b2n7 bk2n x1fp cap_cmim w=6.425u l=6.425u
xc1b2n8 bk2n x1fp cap_cmim w=6.425u l=6.425u
xmbk0p bk0p rc0d vgp vss sg13_lv_nmos w=25u l=0.5u ng=4
xmbk1p bk1p rc1d vgp vss sg13_lv_nmos w=50u l=0.5u ng=8
xmbk2p bk2p rc2d vgp vss sg13_lv_nmos w=100u l=0.5u ng=16
xmbk0n bk0n rc0d vgn vss sg13_lv_nmos w=25u l=0.5u ng=4
xmbk1n bk1n rc1d vgn vss sg13_lv_nmos w=50u l=0.5u ng=8
xmbk2n bk2n rc2d vgn vss sg13_lv_nmos w=100u l=0.5u ng=16

* Integrator reset. PMOS only, because an NMOS switch also conducts with both
* outputs at ground and holds ota1 in that state once reset is released.
xmrstgn intrstn intrstd vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmrstgp intrstn intrstd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xmrstp vgp intrstn x1fn vdd sg13_lv_pmos w=20u l=0.5u ng=4
xmrstn vgn intrstn x1fp vdd sg13_lv_pmos w=20u l=0.5u ng=4

* trim DAC, bit high adds current to the p-side virtual ground
xtrim t0 t1 t2 t3 t4 t5 vgp vgn ibt vdd vss trimdac

* amplifier
xota vgp vgn x1p x1n cms1 cmf1 vcm ib1 vdd vss ota1

.ends integ1

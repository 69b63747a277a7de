* integ2: second active-RC integrator with C2 and Cd banks

.subckt integ2 x1p x1n d2p d2n dcp dcn x2p x2n x2fp x2fn cms2 cmf2 intrst rc0 rc1 rc2
+ vcm ib2 vdd vss

* control buffers
xmrstbn intrstb intrst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmrstbp intrstb intrst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmrstdn intrstd intrstb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmrstdp intrstd intrstb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmrstgn intrstn intrstd vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmrstgp intrstn intrstd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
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

* R21 to its own side, Rdac2 crossed so the DAC subtracts. With C2 = 0.5 pF
* at code 3, R21 = 35.7 kohm and Rdac2 = 38.6 kohm give k1 = 0.175 and
* k2 = 0.405, scaled for 0.25 V a side on x2 at -6 dBFS. Rdac2 includes the
* 0.33 kohm of its DAC switches.
xr21p x1p vgp vss rppd w=1u l=138.6u b=0
xr21n x1n vgn vss rppd w=1u l=138.6u b=0
xrdacp d2p vgn vss rppd w=1u l=148.5u b=0
xrdacn d2n vgp vss rppd w=1u l=148.5u b=0

* C2 banks, vgp to x2fn and vgn to x2fp, 0.50 pF at code 3
xc2fp vgp x2fn cap_cmim w=16.3u l=16.3u
xc2b0p bk0p x2fn cap_cmim w=4.6u l=4.6u
xc2b1p bk1p x2fn cap_cmim w=6.5u l=6.5u
xc2b2p bk2p x2fn cap_cmim w=9.2u l=9.2u
xmbk0p bk0p rc0d vgp vss sg13_lv_nmos w=6u l=0.5u ng=1
xmbk1p bk1p rc1d vgp vss sg13_lv_nmos w=12u l=0.5u ng=2
xmbk2p bk2p rc2d vgp vss sg13_lv_nmos w=24u l=0.5u ng=4
xc2fn vgn x2fp cap_cmim w=16.3u l=16.3u
xc2b0n bk0n x2fp cap_cmim w=4.6u l=4.6u
xc2b1n bk1n x2fp cap_cmim w=6.5u l=6.5u
xc2b2n bk2n x2fp cap_cmim w=9.2u l=9.2u
xmbk0n bk0n rc0d vgn vss sg13_lv_nmos w=6u l=0.5u ng=1
xmbk1n bk1n rc1d vgn vss sg13_lv_nmos w=12u l=0.5u ng=2
xmbk2n bk2n rc2d vgn vss sg13_lv_nmos w=24u l=0.5u ng=4

* Cd banks, crossed like Rdac2: a rise of dcp - dcn steps x2 down.
* Cd = 0.181 C2 at every code (k0 = 0.181), the same 0.80 + 0.064 m law.
xcdfp dcp vgn cap_cmim w=6.918u l=6.918u
xcdb0p dcp cd0p cap_cmim w=1.919u l=1.919u
xcdb1p dcp cd1p cap_cmim w=2.735u l=2.735u
xcdb2p dcp cd2p cap_cmim w=3.891u l=3.891u
xmcd0p cd0p rc0d vgn vss sg13_lv_nmos w=1.5u l=0.5u ng=1
xmcd1p cd1p rc1d vgn vss sg13_lv_nmos w=3u l=0.5u ng=1
xmcd2p cd2p rc2d vgn vss sg13_lv_nmos w=6u l=0.5u ng=1
xcdfn dcn vgp cap_cmim w=6.918u l=6.918u
xcdb0n dcn cd0n cap_cmim w=1.919u l=1.919u
xcdb1n dcn cd1n cap_cmim w=2.735u l=2.735u
xcdb2n dcn cd2n cap_cmim w=3.891u l=3.891u
xmcd0n cd0n rc0d vgp vss sg13_lv_nmos w=1.5u l=0.5u ng=1
xmcd1n cd1n rc1d vgp vss sg13_lv_nmos w=3u l=0.5u ng=1
xmcd2n cd2n rc2d vgp vss sg13_lv_nmos w=6u l=0.5u ng=1

* Integrator reset. The switches are PMOS only because an NMOS switch that
* still conducts with both outputs at ground holds the amplifier in a stable
* state with its input pair cut off and its outputs low.
xmrstp vgp intrstn x2fn vdd sg13_lv_pmos w=20u l=0.5u ng=4
xmrstn vgn intrstn x2fp vdd sg13_lv_pmos w=20u l=0.5u ng=4

* Reset dummies, half a switch each with both ends on its virtual ground.
* They turn on one gate delay after the reset opens and take back the
* charge that the opening switch leaves on the virtual ground, which would
* otherwise move the common mode of x2 by about 5 mV.
xmdmgn dummygate intrstn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmdmgp dummygate intrstn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmdump vgp dummygate vgp vdd sg13_lv_pmos w=10u l=0.5u ng=2
xmdumn vgn dummygate vgn vdd sg13_lv_pmos w=10u l=0.5u ng=2

* amplifier
xota vgp vgn x2p x2n cms2 cmf2 vcm ib2 vdd vss ota2

* estimated wire loads
cwvgp vgp vss 10f
cwvgn vgn vss 10f
cwx2fp x2fp vss 10f
cwx2fn x2fn vss 10f
cwx2p x2p vss 5f
cwx2n x2n vss 5f
cwbk0p bk0p vss 2f
cwbk1p bk1p vss 2f
cwbk2p bk2p vss 2f
cwbk0n bk0n vss 2f
cwbk1n bk1n vss 2f
cwbk2n bk2n vss 2f
.ends integ2

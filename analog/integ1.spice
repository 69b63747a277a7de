* integ1: first active-RC integrator with calibration short, C1 bank and trim DAC

.subckt integ1 inp inn d1p d1n x1p x1n x1fp x1fn cms1 cmf1 calsh intrst rc0 rc1 rc2
+ t0 t1 t2 t3 t4 t5 vcm ib1 ibt vdd vss x2p x2n

* control buffers
xmcalbn calshb calsh vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmcalbp calshb calsh vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmcaldn calshd calshb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmcaldp calshd calshb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
xmcalbbn calshbb calshd vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmcalbbp calshbb calshd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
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

* pin switches, open during calibration
xmpinpn inp calshbb sp vss sg13_lv_nmos w=160u l=0.5u ng=16
xmpinpp inp calshd sp vdd sg13_lv_pmos w=320u l=0.5u ng=32
xmpinnn inn calshbb sn vss sg13_lv_nmos w=160u l=0.5u ng=16
xmpinnp inn calshd sn vdd sg13_lv_pmos w=320u l=0.5u ng=32

* Source replicas tie the outer end of Rin to vcm through the same switch
* and 500 ohm, so the calibration sees the same 10 kohm as the conversion.
xrrepp sp rp vss rppd w=4u l=7.44u b=0
xmreppn rp calshd vcm vss sg13_lv_nmos w=160u l=0.5u ng=16
xmreppp rp calshbb vcm vdd sg13_lv_pmos w=320u l=0.5u ng=32
xrrepn sn rn vss rppd w=4u l=7.44u b=0
xmrepnn rn calshd vcm vss sg13_lv_nmos w=160u l=0.5u ng=16
xmrepnp rn calshbb vcm vdd sg13_lv_pmos w=320u l=0.5u ng=32

* input resistors to their own side, DAC resistors crossed so the DAC subtracts
xrinp sp vgp vss rppd w=1u l=36.6u b=0
xrinn sn vgn vss rppd w=1u l=36.6u b=0
xrdacp d1p vgn vss rppd w=1u l=38.26u b=0
xrdacn d1n vgp vss rppd w=1u l=38.26u b=0

* Rg, 546 kohm a side from the second integrator, crossed like the DAC so the
* feedback is negative. It sets g = (w0 T)^2 = 0.0032 with C1 and R21 C2, which
* puts the NTF zeros at +/-1.155 MHz. Four equal units of 136.5 kohm.
xrgp1 x2p rgp1 vss rppd w=0.5u l=268.6u b=0
xrgp2 rgp1 rgp2 vss rppd w=0.5u l=268.6u b=0
xrgp3 rgp2 rgp3 vss rppd w=0.5u l=268.6u b=0
xrgp4 rgp3 vgn vss rppd w=0.5u l=268.6u b=0
xrgn1 x2n rgn1 vss rppd w=0.5u l=268.6u b=0
xrgn2 rgn1 rgn2 vss rppd w=0.5u l=268.6u b=0
xrgn3 rgn2 rgn3 vss rppd w=0.5u l=268.6u b=0
xrgn4 rgn3 vgp vss rppd w=0.5u l=268.6u b=0

* C1 banks, vgp to x1fn and vgn to x1fp
xc1fp vgp x1fn cap_cmim w=32.33u l=32.33u
xc1b0p bk0p x1fn cap_cmim w=9.105u l=9.105u
xc1b1p bk1p x1fn cap_cmim w=12.898u l=12.898u
xc1b2p bk2p x1fn cap_cmim w=18.263u l=18.263u
xmbk0p bk0p rc0d vgp vss sg13_lv_nmos w=25u l=0.5u ng=4
xmbk1p bk1p rc1d vgp vss sg13_lv_nmos w=50u l=0.5u ng=8
xmbk2p bk2p rc2d vgp vss sg13_lv_nmos w=100u l=0.5u ng=16
xc1fn vgn x1fp cap_cmim w=32.33u l=32.33u
xc1b0n bk0n x1fp cap_cmim w=9.105u l=9.105u
xc1b1n bk1n x1fp cap_cmim w=12.898u l=12.898u
xc1b2n bk2n x1fp cap_cmim w=18.263u l=18.263u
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

* trimdac: binary-weighted PMOS trim array, unit current 32.5 nA

.subckt trimdac t0 t1 t2 t3 t4 t5 outp outn ibt vdd vss

* The bias block sinks 32 units (1.04 uA) out of ibt, so the reference
* diode is drawn as 32 units and each group mirrors it at its own weight.
xmref ibt ibt vdd vdd sg13_lv_pmos w=64u l=16u ng=32

* unit groups
xmu0 s0 ibt vdd vdd sg13_lv_pmos w=2u l=16u ng=1
xmu1 s1 ibt vdd vdd sg13_lv_pmos w=4u l=16u ng=2
xmu2 s2 ibt vdd vdd sg13_lv_pmos w=8u l=16u ng=4
xmu3 s3 ibt vdd vdd sg13_lv_pmos w=16u l=16u ng=8
xmu4 s4 ibt vdd vdd sg13_lv_pmos w=32u l=16u ng=16
xmu5 s5 ibt vdd vdd sg13_lv_pmos w=64u l=16u ng=32

* steering pairs, bit high to outp
xmsp0 outp b0 s0 vdd sg13_lv_pmos w=2u l=0.5u ng=1
xmsn0 outn d0 s0 vdd sg13_lv_pmos w=2u l=0.5u ng=1
xmsp1 outp b1 s1 vdd sg13_lv_pmos w=2u l=0.5u ng=1
xmsn1 outn d1 s1 vdd sg13_lv_pmos w=2u l=0.5u ng=1
xmsp2 outp b2 s2 vdd sg13_lv_pmos w=2u l=0.5u ng=1
xmsn2 outn d2 s2 vdd sg13_lv_pmos w=2u l=0.5u ng=1
xmsp3 outp b3 s3 vdd sg13_lv_pmos w=2u l=0.5u ng=1
xmsn3 outn d3 s3 vdd sg13_lv_pmos w=2u l=0.5u ng=1
xmsp4 outp b4 s4 vdd sg13_lv_pmos w=2u l=0.5u ng=1
xmsn4 outn d4 s4 vdd sg13_lv_pmos w=2u l=0.5u ng=1
xmsp5 outp b5 s5 vdd sg13_lv_pmos w=2u l=0.5u ng=1
xmsn5 outn d5 s5 vdd sg13_lv_pmos w=2u l=0.5u ng=1

* bit buffers
xmib0n b0 t0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmib0p b0 t0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmid0n d0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmid0p d0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmib1n b1 t1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmib1p b1 t1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmid1n d1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmid1p d1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmib2n b2 t2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmib2p b2 t2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmid2n d2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmid2p d2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmib3n b3 t3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmib3p b3 t3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmid3n d3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmid3p d3 b3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmib4n b4 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmib4p b4 t4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmid4n d4 b4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmid4p d4 b4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmib5n b5 t5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmib5p b5 t5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmid5n d5 b5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmid5p d5 b5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

.ends trimdac

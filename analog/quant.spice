* quant: StrongARM on the rising edge, register on the falling edge

.subckt quant x2p x2n clk dout dq dqb vdd vss

* clock buffer
xmk1n clkb clk vss vss sg13_lv_nmos w=5u l=0.13u ng=2
xmk1p clkb clk vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
xmk2n clki clkb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmk2p clki clkb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2

* comparator
xsa x2p x2n clki q qb vdd vss strongarm

* master latch, transparent while clk is high
xmm1n q clki m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmm1p q clkb m1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmm2n m2 m1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xmm2p m2 m1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2
xmm3n m3 m2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmm3p m3 m2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmm4n m3 clkb m1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmm4p m3 clki m1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmm5n m4 m2 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xmm5p m4 m2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2

* Differential slave, transparent while clk is low. The PMOS pass gates take
* clk itself, so the rising side opens at the falling edge without waiting for
* a buffer, and the NMOS side opens one inverter later. The cross-coupled pair
* only holds the outputs while clk is high, so it is kept weak.
xms1n m2 clkb s1 vss sg13_lv_nmos w=6u l=0.13u ng=2
xms1p m2 clk s1 vdd sg13_lv_pmos w=5u l=0.13u ng=1
xms2n m4 clkb t1 vss sg13_lv_nmos w=6u l=0.13u ng=2
xms2p m4 clk t1 vdd sg13_lv_pmos w=5u l=0.13u ng=1
xmh1n t1 s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmh1p t1 s1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xmh2n s1 t1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmh2p s1 t1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1

* drivers
xmd1n dq s1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xmd1p dq s1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xmd2n dqb t1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xmd2p dqb t1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xmd3n doutb dq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmd3p doutb dq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmd4n dout doutb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmd4p dout doutb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

* estimated wire loads
cwclki clki vss 3f
cwq q vss 2f
cwdq dq vss 5f
cwdqb dqb vss 5f
cwdout dout vss 5f
.ends quant

* ota2: two-stage Miller OTA with continuous-time resistive CMFB

.subckt ota2 ip in op on cms cmf vcm ib vdd vss

* bias
xmbias ib ib vss vss sg13_lv_nmos w=4u l=2u ng=1
xmtail tail ib vss vss sg13_lv_nmos w=80u l=2u ng=10
xmbiasp pb ib vss vss sg13_lv_nmos w=4u l=2u ng=1
xmdiodep pb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1

* The output sinks run at L = 0.5 um for speed, so they get their own
* short-channel diode rather than a mirror from the 2 um ib diode.
xmmirp nb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xmdiodeo nb nb vss vss sg13_lv_nmos w=2u l=0.5u ng=1

* input pair
xm1a n1a ip tail vss sg13_lv_nmos w=48u l=0.5u ng=8
xm1b n1b in tail vss sg13_lv_nmos w=48u l=0.5u ng=8

* First-stage loads, fixed and CMFB-controlled parts. The controlled part
* carries about 40% of the load current, so the output common mode moves
* about 40% less with the input common mode, which the reset steps by up
* to 17 mV (the tail is near triode at 0.6 V). The larger sense capacitors
* put back the common-mode margin.
xm3fa n1a pb vdd vdd sg13_lv_pmos w=27u l=1u ng=4
xm3fb n1b pb vdd vdd sg13_lv_pmos w=27u l=1u ng=4
xm3ca n1a ncm vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2
xm3cb n1b ncm vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2

* output stage
xm5a op n1a vdd vdd sg13_lv_pmos w=60u l=0.15u ng=6
xm5b on n1b vdd vdd sg13_lv_pmos w=60u l=0.15u ng=6
xm6a op nb vss vss sg13_lv_nmos w=36u l=0.5u ng=8
xm6b on nb vss vss sg13_lv_nmos w=36u l=0.5u ng=8

* Miller compensation
xcca n1a za cap_cmim w=18u l=18u
xccb n1b zb cap_cmim w=18u l=18u
xrza za op vss rppd w=2u l=3u b=0
xrzb zb on vss rppd w=2u l=3u b=0

* common-mode sense
xrsa op cms vss rppd w=0.5u l=96u b=0
xrsb on cms vss rppd w=0.5u l=96u b=0
xcsa op cms cap_cmim w=9u l=9u
xcsb on cms cap_cmim w=9u l=9u

* CMFB amplifier
xmc1 ncm cmf ctail vss sg13_lv_nmos w=8u l=0.5u ng=2
xmc2 ncm2 vcm ctail vss sg13_lv_nmos w=8u l=0.5u ng=2
xmct ctail ib vss vss sg13_lv_nmos w=8u l=2u ng=1
xmd1 ncm ncm vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1
xmd2 ncm2 ncm2 vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1

* estimated wire loads
cw1a n1a vss 3f
cw1b n1b vss 3f
cwoa op vss 8f
cwob on vss 8f
.ends ota2

* ota1: two-stage Miller OTA with continuous-time resistive CMFB

.subckt ota1 ip in op on cms cmf vcm ib vdd vss

* bias
xmbias ib ib vss vss sg13_lv_nmos w=4u l=2u ng=1
xmtail tail ib vss vss sg13_lv_nmos w=160u l=2u ng=40
xmbiasp pb ib vss vss sg13_lv_nmos w=4u l=2u ng=1
xmdiodep pb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1

* input pair
xm1a n1a ip tail vss sg13_lv_nmos w=96u l=0.5u ng=16
xm1b n1b in tail vss sg13_lv_nmos w=96u l=0.5u ng=16

* first-stage loads, fixed and CMFB-controlled parts
xm3fa n1a pb vdd vdd sg13_lv_pmos w=41u l=1u ng=10
xm3fb n1b pb vdd vdd sg13_lv_pmos w=41u l=1u ng=10
xm3ca n1a ncm vdd vdd sg13_lv_pmos w=6u l=0.3u ng=1
xm3cb n1b ncm vdd vdd sg13_lv_pmos w=6u l=0.3u ng=1

* The input pair sets most of the first-stage output conductance, and longer
* channels barely help in this process. The cross-coupled pair cancels 62 to
* 76% of it over the corners, which adds 8 to 12 dB of DC gain. Its 13 uA a
* side is taken off the fixed loads so that the CMFB keeps its range. Keep it
* well short of full cancellation, or the first stage latches.
xm4a n1a n1b vdd vdd sg13_lv_pmos w=3u l=0.3u ng=1
xm4b n1b n1a vdd vdd sg13_lv_pmos w=3u l=0.3u ng=1

* Output stage. The sinks are sized for the second pole, which sets the
* margin at the cold corners, where the crossover reaches 0.8 to 1 GHz.
xm5a op n1a vdd vdd sg13_lv_pmos w=130u l=0.15u ng=13
xm5b on n1b vdd vdd sg13_lv_pmos w=130u l=0.15u ng=13
xm6a op ib vss vss sg13_lv_nmos w=160u l=0.5u ng=40
xm6b on ib vss vss sg13_lv_nmos w=160u l=0.5u ng=40

* Miller compensation. Rz is silicided poly for its +3100 ppm/K, about 620
* ohm at 27 C and 43% more at 85 C than at -30 C. The larger Rz lifts the
* crossover when hot, where the OTA is slowest, and the smaller one keeps the
* margin when cold, where the crossover is highest.
xcca n1a za cap_cmim w=17u l=17u
xccb n1b zb cap_cmim w=17u l=17u
xrza za op vss rsil w=0.5u l=45u b=0
xrzb zb on vss rsil w=0.5u l=45u b=0

* common-mode sense
xrsa op cms vss rppd w=0.5u l=96u b=0
xrsb on cms vss rppd w=0.5u l=96u b=0
xcsa op cms cap_cmim w=4.5u l=4.5u
xcsb on cms cap_cmim w=4.5u l=4.5u

* CMFB amplifier
xmc1 ncm cmf ctail vss sg13_lv_nmos w=8u l=0.5u ng=2
xmc2 ncm2 vcm ctail vss sg13_lv_nmos w=8u l=0.5u ng=2
xmct ctail ib vss vss sg13_lv_nmos w=16u l=2u ng=4
xmd1 ncm ncm vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1
xmd2 ncm2 ncm2 vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1

* The tail current source has little headroom and a low output resistance,
* so a common-mode step coupled through C1 into the inputs moves the first
* stage and fights the CMFB. xmx feeds the tail swing, AC coupled above about
* 1 MHz, into the CMFB mirror to cancel it.
xmx ncm gx vss vss sg13_lv_nmos w=3.2u l=2u ng=1
xcx tail gx cap_cmim w=25.8u l=25.8u
xrx gx ib vss rppd w=0.5u l=389u b=0

.ends ota1

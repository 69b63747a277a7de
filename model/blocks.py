"""Parameters of the real-number model from short transistor runs of the blocks at one corner and sample."""

import math
import os
import resource
import sys
import threading

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from bench.deck import defined_cells, expand, finish, start  # noqa: E402
from meas.common import MeasurementError  # noqa: E402

PARAMETERS = {
    "corner": 1, "sample": 1, "fclk": 1, "vref": 1, "vcm": 1,
    "r_in_conv": 1, "r_in_cal": 1, "r_dac1": 1, "r_g": 1, "r_21": 1, "r_dac2": 1,
    "c1": 8, "c2": 8, "cd": 8,
    "ota1_gain": 1, "ota1_ugf": 1, "ota2_gain": 1, "ota2_ugf": 1, "ota1_vos": 1,
    "offset_mv": 64,
    "comp_vos": 1, "comp_delay": 1, "dac_delay": 1, "rcm_tau": 1, "rcm_vos": 1, "noise": 1,
}
TEXT_PARAMETERS = ("corner",)
INTEGER_PARAMETERS = ("sample",)

CODES = range(8)
# Bank bit 2 is read from code 7 against code 3. The first run takes its
# operating point at code 7, because from the nodesets of code 3 the
# operating point of code 7 failed gmin stepping and took 3000 iterations,
# while codes 0 to 3 converge in a dozen from those of code 7.
DIRECT_CODES = (0, 1, 2, 3, 7)
START_CODE = 7
TRIM_BASIS = (1, 2, 4, 8, 16, 32)
TRIM_CHECK = 63
BANK = [0.80 + 0.064 * m for m in CODES]
C_FREQUENCY = 1e6
R_FREQUENCY = 1e3
NOISE_BAND = (10e3, 2e6)
SAR_STEPS = 10
SAR_RANGE = 0.064
# decisions that must be clear, which leaves the trip point within 0.5 mV
SAR_DECIDED = 6
TAU_FREQUENCY = 20e3
BOLTZMANN = 1.380649e-23

# Design values and the share by which a figure may miss them before the run
# counts as failed. These catch a broken run, a wrong unit or a wrong sign.
# They are wide on purpose, because judging the design is the rows' job: a
# capacitor at half its size must reach the model and fail a row there.
SANE = {
    "r_in_conv": (10e3, 0.6),
    "r_in_cal": (10e3, 0.6),
    "r_dac1": (10e3, 0.6),
    "r_g": (546e3, 0.6),
    "r_21": (35.7e3, 0.6),
    "r_dac2": (38.6e3, 0.6),
    "c1_code3": (1.95e-12, 0.6),
    "c2_code3": (0.50e-12, 0.6),
    "cd_code3": (0.0905e-12, 0.6),
}
# replica time constant in clock periods
RCM_PERIODS = (91, 0.3)
SANE_RANGES = {
    "ota1_gain": (100, 1e5),
    "ota1_ugf": (300e6, 5e9),
    "ota2_gain": (30, 1e5),
    "ota2_ugf": (100e6, 5e9),
    "ota1_vos": (-15e-3, 15e-3),
    "comp_vos": (-0.9 * SAR_RANGE, 0.9 * SAR_RANGE),
    "rcm_vos": (-0.9 * SAR_RANGE, 0.9 * SAR_RANGE),
    "comp_delay": (30e-12, 1e-9),
    "dac_delay": (30e-12, 500e-12),
    "noise": (15e-9, 150e-9),
    "untrimmed_mv": (-15, 15),
    "trim_step_mv": (0.4, 0.9),
}
# The bank factor of every code, relative to code 3, within this share. Cd's
# small units carry a larger fixed part: at tt its codes span 0.855 to 1.195
# of code 3 against 0.806 to 1.258 by the bank law.
BANK_TOLERANCE = {"c1": 0.03, "c2": 0.03, "cd": 0.08}
# Agreement of the two ways of reading the input resistance at 1 kHz
KCL_TOLERANCE = 0.01
SUPERPOSITION_TOLERANCE_MV = 0.05

OP_FIELDS = ("null", "x1d", "vgp", "vgn", "srcp", "srcn", "iinp", "iinn", "refp", "refn", "idp", "idn",
             "y1p", "y1n", "y2d", "wgp", "wgn", "iy1p", "iy1n", "id2p", "id2n")

INTEGRATORS = """integrators at {corner}, block parameters
.include {header}
.include {netlist}
.include $ROOT/analog/integ2.spice
.include $ROOT/analog/quant.spice
{nodesets}
vvdd vdd 0 {{vdd}}
vvcm vcm 0 {{vcm}}

* bias block from the ibias pin, on references of its own
vbp vrefp_b 0 {{vrefp}}
vbn vrefn_b 0 {{vrefn}}
ibias 0 ibias_s {{ibias}}
rbias_out ibias_s 0 10meg
rbias_pin ibias_s ibias 100
xbias ibias vrefp_b vrefn_b vcmb ib1 ib2 ibt vdd 0 bias

* Input servo for x1 = 0 at DC. Its L-C corner is near 0.2 mHz, so it is
* open in every AC and noise run, where vdrive carries the input.
eservo servo_e 0 x1p x1n -1e4
lservo servo_e servo 1meg
cservo servo 0 1
vdrive drive 0 dc 0 ac 0
esrcp srcp_a vcm servo 0 0.5
esrcn srcn_a vcm servo 0 -0.5
edrivep srcp srcp_a drive 0 0.5
edriven srcn srcn_a drive 0 -0.5
rsrcp srcp inp_a {{rsrc}}
rsrcn srcn inn_a {{rsrc}}
vip inp_a inp 0
vin inn_a inn 0

* DAC references. During the short the inputs are open, so a second servo
* moves the references instead (gain 0 in conversion).
eservor servor_e 0 x1p x1n 1e4
lservor servor_e servor 1meg
cservor servor 0 1
vrp vrefp_0 0 {{vrefp}}
erp vrefp_1 vrefp_0 servor 0 0
vrdp vrefp_s vrefp_1 dc 0 ac 0
rrp vrefp_s vrefp 2
vrn vrefn_0 0 {{vrefn}}
ern vrefn_1 vrefn_0 servor 0 0
vrdn vrefn_s vrefn_1 dc 0 ac 0
rrn vrefn_s vrefn 2

* DAC held by the bench
edq dq_s 0 vdd 0 1
edqb dqb_s 0 vdd 0 0
rdq dq_s dq 1k
rdqb dqb_s dqb 1k
xdac dq dqb vrefp vrefn d1p_a d1n_a d2p_a d2n_a dcp_a dcn_a vdd 0 dac
vdp d1p_a d1p 0
vdn d1n_a d1n 0
vd2p d2p_a d2p 0
vd2n d2n_a d2n 0
vdcp dcp_a dcp 0
vdcn dcn_a dcn 0
cwd1p d1p 0 40f
cwd1n d1n 0 40f

* controls through 1 kohm
ecalsh calsh_s 0 vdd 0 0
rcalsh calsh_s calsh 1k
rintrst intrst 0 1k
{bits}

* first integrator
xdut inp inn d1p d1n x1p x1n x1p x1n cms1 cms1 calsh intrst rc0 rc1 rc2
+ t0 t1 t2 t3 t4 t5 vcm ib1 ibt vdd 0 x2p x2n integ1
cwx1p x1p 0 30f
cwx1n x1n 0 30f

* its Rg ends at vcm through 1 kohm, with a drive
vx2drive x2drive 0 dc 0 ac 0
ex2p x2p_h vcm x2drive 0 0.5
ex2n x2n_h vcm x2drive 0 -0.5
rx2p x2p_h x2p_a 1k
rx2n x2n_h x2n_a 1k
vx2p x2p_a x2p 0
vx2n x2n_a x2n 0

* Second integrator on a stand-in of x1 from a servo for y2 = 0 at DC,
* bounded to 0.3 V a side, open above 0.2 mHz; vdrive2 carries its input
bservo2 servo2_e 0 v = 0.6*tanh(100*v(y2p, y2n)/0.6)
lservo2 servo2_e servo2 1meg
cservo2 servo2 0 1
vdrive2 drive2 0 dc 0 ac 0
ey1p y1p_a vcm servo2 drive2 -0.5
ey1n y1n_a vcm servo2 drive2 0.5
vy1p y1p_a y1p 0
vy1n y1n_a y1n 0
cwy1p y1p 0 30f
cwy1n y1n 0 30f
xint2 y1p y1n d2p d2n dcp dcn y2p y2n y2p y2n cms2 cms2 intrst rc0 rc1 rc2
+ vcm ib2 vdd 0 integ2

* its loads: Rg to the first virtual grounds, the quantizer with its clock low
xrgp y2p vcm 0 rppd w=0.5u l=1074.4u b=0
xrgn y2n vcm 0 rppd w=0.5u l=1074.4u b=0
vclk clk_s 0 0
rclk clk_s clk 50
xquant y2p y2n clk dout dq_load dqb_load vdd 0 quant
cwy2p y2p 0 20f
cwy2n y2n 0 20f
cdout dout 0 20f

.control
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""

# At ss_hot, the nodesets on the first integrator halved the CPU of the
# first operating point, which otherwise needed source stepping after both
# gmin steppings failed. A nodeset on its servo as well made ff_cold three
# times slower.
START_NODESETS = """.nodeset v(y2p)={vcm} v(y2n)={vcm} v(servo2)=-0.3
.nodeset v(xint2.vgp)={vcm} v(xint2.vgn)={vcm}
.nodeset v(xdut.vgp)={vcm} v(xdut.vgn)={vcm} v(x1p)={vcm} v(x1n)={vcm}
"""

COMPARATORS = """comparator offsets at {corner}, by successive approximation
.include {header}
.include {netlist}
.param period={{1/fclk}} range={range}
.csparam stop={{{steps}.2/fclk}}
vvdd vdd 0 {{vdd}}
vvcm vcm 0 {{vcm}}

* clock through 50 ohm, rising at (k + 0.5) T
vclk clk_s 0 pulse(0 {{vdd}} {{0.5*period-tedge/2}} {{tedge}} {{tedge}} {{0.5*period-tedge}} {{period}})
rclk clk_s clk 50

* Bench servos for the search. Each charges its own 1 F node only while win
* is high, between a decision and the next rising edge, and its current
* halves every cycle, so the input steps by range/2, range/4 ... towards the
* trip point and ends within range/2^{steps} of it.
vwin win 0 pulse(0 1 {{0.7*period}} 10p 10p {{0.4*period-10p}} {{period}})
.param rate={{range/2*log(2)/(period*(2**(-0.7)-2**(-1.1)))}}
bsara 0 sara i = -rate*exp(-0.693147*time/period)*v(win)*tanh(20*(v(qa)-vdd/2)/vdd)
csara sara 0 1
bsarb 0 sarb i = -rate*exp(-0.693147*time/period)*v(win)*tanh(20*(v(qb)-vdd/2)/vdd)
csarb sarb 0 1

* quantizer StrongARM on the x2 stand-in
ex2p x2p_s vcm sara 0 0.5
ex2n x2n_s vcm sara 0 -0.5
rx2p x2p_s x2p 1k
rx2n x2n_s x2n 1k
cwx2p x2p 0 20f
cwx2n x2n 0 20f
xsa x2p x2n clk qa qa_b vdd 0 strongarm
cqa qa 0 2f
cqab qa_b 0 2f

* The rcmeter's StrongARM compares its replica node with vcm. A second
* instance stands in for it here, its input on the replica's capacitance,
* because the replica charges with a time constant of about 90 cycles.
ex sx_s vcm sarb 0 1
rx sx_s sx 100
cx sx 0 7p
xsb sx vcm clk qb qb_b vdd 0 strongarm
cqb qb 0 2f
cqbb qb_b 0 2f

.ic v(sara)=0 v(sarb)=0 v(qa)=0 v(qa_b)={{vdd}} v(qb)=0 v(qb_b)={{vdd}}
.options method=gear
.control
set wr_singlescale
set wr_vecnames
tran 50p $&stop
wrdata comparators_wave.txt v(sara) v(sarb) v(qa) v(qb)
rusage time
.endc
.end
"""

RCMETER = """rcmeter replica at {corner}
.include {header}
.include {netlist}
.include $ROOT/analog/rcmeter.spice
vvdd vdd 0 {{vdd}}
vvcm vcm 0 {{vcm}}
vvrefp vrefp 0 dc {{vrefp}} ac 1
vvrefn vrefn 0 {{vrefn}}

* charging up with the clock held low, so the replica sits at vrefp
erun run_s 0 vdd 0 1
rrun run_s run 1k
rdir dir 0 1k
rclk clk 0 50
xrcm clk run dir trip vrefp vrefn vcm vdd 0 rcmeter
ctrip trip 0 5f
.nodeset v(xrcm.q)=0 v(xrcm.qb)={{vdd}}

.control
set wr_singlescale
set wr_vecnames
ac lin 1 {frequency} {frequency}
wrdata rcmeter_ac.txt v(xrcm.x)
rusage time
.endc
.end
"""

QUANT = """quantizer and DAC delays at {corner}
.include {header}
.include {netlist}
.include $ROOT/analog/quant.spice
.param period={{1/fclk}} over=50m
.csparam stop={{2.4/fclk}}
vvdd vdd 0 {{vdd}}
vvcm vcm 0 {{vcm}}
vvrefp vrefp 0 {{vrefp}}
vvrefn vrefn 0 {{vrefn}}

* clock through 50 ohm, rising at (k + 0.5) T and falling at (k + 1) T
vclk clk_s 0 pulse(0 {{vdd}} {{0.5*period-tedge/2}} {{tedge}} {{tedge}} {{0.5*period-tedge}} {{period}})
rclk clk_s clk 50

* x2 at +50 mV, then -50 mV from 0.1 T after the first falling edge
vsteps diff 0 pwl(0 {{over}} {{1.1*period}} {{over}} {{1.1*period+tedge}} {{-over}})
ex2p x2p_s vcm diff 0 0.5
ex2n x2n_s vcm diff 0 -0.5
rx2p x2p_s x2p 1k
rx2n x2n_s x2n 1k
cwx2p x2p 0 20f
cwx2n x2n 0 20f

xq x2p x2n clk dout dq dqb vdd 0 quant
cdout dout 0 20f
xmloadn doutb dout 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xmloadp doutb dout vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* DAC with the integrator loads and the wiring of the core
xdac dq dqb vrefp vrefn d1p d1n d2p d2n dcp dcn vdd 0 dac
xrd1p d1p vcm 0 rppd w=1u l=38.26u b=0
xrd1n d1n vcm 0 rppd w=1u l=38.26u b=0
cwd1p d1p 0 40f
cwd1n d1n 0 40f
xrd2p d2p vcm 0 rppd w=1u l=148.5u b=0
xrd2n d2n vcm 0 rppd w=1u l=148.5u b=0
xcdp dcp vcm cap_cmim w=8.2u l=8.2u
xcdn dcn vcm cap_cmim w=8.2u l=8.2u

.ic v(xq.q)=0 v(xq.qb)={{vdd}} v(xq.m1)=0
.options method=gear
.control
set wr_singlescale
set wr_vecnames
tran 20p $&stop
wrdata quant_wave.txt v(clk) v(xq.q) v(d1p)
.endc
.end
"""

OP_SAVE = """let b_null = v(srcp) - v(srcn)
let b_x1d = v(x1p) - v(x1n)
let b_vgp = v(xdut.vgp)
let b_vgn = v(xdut.vgn)
let b_srcp = v(srcp)
let b_srcn = v(srcn)
let b_iinp = i(vip)
let b_iinn = i(vin)
let b_refp = v(vrefp)
let b_refn = v(vrefn)
let b_idp = i(vdp)
let b_idn = i(vdn)
let b_y1p = v(y1p)
let b_y1n = v(y1n)
let b_y2d = v(y2p) - v(y2n)
let b_wgp = v(xint2.vgp)
let b_wgn = v(xint2.vgn)
let b_iy1p = i(vy1p)
let b_iy1n = i(vy1n)
let b_id2p = i(vd2p)
let b_id2n = i(vd2n)
wrdata op_{label}.txt {fields}
"""

AC_NAMES = ("v(x1p)", "v(x1n)", "v(xdut.vgp)", "v(xdut.vgn)", "v(xdut.csh)", "v(srcp)", "v(srcn)", "v(d1p)", "v(d1n)",
            "v(x2p)", "v(x2n)", "i(vip)", "i(vin)", "i(vdp)", "i(vdn)", "i(vx2p)", "i(vx2n)",
            "v(y2p)", "v(y2n)", "v(xint2.vgp)", "v(xint2.vgn)", "v(dcp)", "v(dcn)",
            "i(vy1p)", "i(vy1n)", "i(vd2p)", "i(vd2n)", "i(vdcp)", "i(vdcn)")
AC_SAVE = "wrdata ac_{label}.txt " + " ".join(AC_NAMES) + "\n"


class Corner:
    """Conditions of the run from signoff's environment."""

    def __init__(self, environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            seed = environ.get("SIGNOFF_SEED", "")
            self.sample = int(seed) if seed.strip() else 0
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.vcm = float(environ["SIGNOFF_VCM"])
            self.vrefp = float(environ["SIGNOFF_VREFP"])
            self.vrefn = float(environ["SIGNOFF_VREFN"])
            self.fclk = float(environ["SIGNOFF_FCLK"])
            self.rsrc = float(environ["SIGNOFF_RSRC"])
        except KeyError as err:
            raise MeasurementError(f"{err.args[0]} is not set; measure() runs inside a signoff command bench") from err
        except ValueError as err:
            raise MeasurementError(f"a SIGNOFF_ variable is not a number: {err}") from err
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise MeasurementError(f"{path} does not exist")

    @property
    def vref(self):
        return self.vrefp - self.vrefn


# decks

def source_bits(prefix, count, value=0):
    """Bit inputs driven from vdd through 1 kohm, each set by the gain of its source."""
    lines = []
    for k in range(count):
        lines.append(f"e{prefix}{k} {prefix}{k}_s 0 vdd 0 {(value >> k) & 1}")
        lines.append(f"r{prefix}{k} {prefix}{k}_s {prefix}{k} 1k")
    return "\n".join(lines)


def set_bits(prefix, count, value):
    return "".join(f"alter e{prefix}{k} gain = {(value >> k) & 1}\n" for k in range(count))


# The references are driven against the DAC's sense, so the DAC current adds
# to the input current at each virtual ground. Cancelling, they left a
# residue a few percent of each, which parasitic currents swamped.
ALL_DRIVES = ("alter @vdrive[acmag] = 1\nalter @vx2drive[acmag] = 0.2\nalter @vdrive2[acmag] = 1\n"
              "alter @vrdp[acmag] = 0.5\nalter @vrdn[acmag] = 0.5\nalter @vrdp[acphase] = 180\nalter @vrdn[acphase] = 0\n")


def start_control():
    """Control section of the first run: the operating point for the nodesets, the short and the null at -FS.

    The short and the null at -FS run here because from the nodesets of +FS
    their operating points failed gmin stepping (the short took 4000
    iterations at ff_cold, against 480 from no nodesets).
    """
    fields = " ".join(f"b_{name}" for name in OP_FIELDS)
    return ("op\nwrdata op_start.txt all\n"
            + "alter ecalsh gain = 1\nalter erp gain = 0.5\nalter ern gain = -0.5\n"
            + "alter @vrdp[acmag] = 0.5\nalter @vrdn[acmag] = 0.5\nalter @vrdn[acphase] = 180\n"
            + f"ac lin 1 {R_FREQUENCY:g} {R_FREQUENCY:g}\n" + AC_SAVE.format(label="cal_ref")
            + "alter ecalsh gain = 0\nalter erp gain = 0\nalter ern gain = 0\n"
            + "alter @vrdp[acmag] = 0\nalter @vrdn[acmag] = 0\n"
            + "alter edq gain = 0\nalter edqb gain = 1\n"
            + "op\n" + OP_SAVE.format(label="minus_u0", fields=fields) + "rusage time\n")


def integrators_control():
    """Control section of the main run, which starts every analysis from the nodesets."""
    lines = [set_bits("rc", 3, START_CODE)]
    fields = " ".join(f"b_{name}" for name in OP_FIELDS)

    # DC nulls, DAC at +FS: the trim basis and one direct code
    for u in (0,) + TRIM_BASIS + (TRIM_CHECK,):
        lines.append(set_bits("t", 6, u))
        lines.append("op\n" + OP_SAVE.format(label=f"plus_u{u}", fields=fields))
    lines.append(set_bits("t", 6, 0))

    # banks and OTAs, every input driven
    lines.append(ALL_DRIVES)
    for code in DIRECT_CODES:
        lines.append(set_bits("rc", 3, code))
        if code == 3:
            lines.append("ac dec 10 1k 10g\n")
        else:
            lines.append(f"ac lin 1 {C_FREQUENCY:g} {C_FREQUENCY:g}\n")
        lines.append(AC_SAVE.format(label=f"rc{code}"))
    lines.append(set_bits("rc", 3, 3))
    lines.append("alter @vdrive[acmag] = 0\nalter @vx2drive[acmag] = 0\nalter @vdrive2[acmag] = 0\n"
                 "alter @vrdp[acphase] = 0\nalter @vrdn[acphase] = 180\n")

    # references alone at 1 kHz, the check of the current balance that reads the short
    lines.append(f"ac lin 1 {R_FREQUENCY:g} {R_FREQUENCY:g}\n" + AC_SAVE.format(label="conv_ref"))
    lines.append("alter @vrdp[acmag] = 0\nalter @vrdn[acmag] = 0\n")

    # Input-referred noise. The second run only lists each device's share.
    lines.append(f"noise v(x1p, x1n) vdrive lin 100 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}\n"
                 "setplot previous\nwrdata noise_spectrum.txt inoise_spectrum\n")
    lines.append("noise v(x1p, x1n) vdrive lin 2 1meg 2meg 1\nprint all\n")

    lines.append("rusage time\n")
    return "".join(lines)


def nodesets(path):
    """.nodeset lines for every node of an operating point that wrdata wrote."""
    names, values = read_rows(path)
    lines = []
    for name, value in zip(names, values[0]):
        if "#" in name or name.startswith("i("):
            continue
        lines.append(f".nodeset v({name})={value:.9g}")
    if len(lines) < 50:
        raise MeasurementError(f"{path}: only {len(lines)} nodes in the operating point")
    return "\n".join(lines) + "\n"


# reading ngspice's files

def read_rows(path):
    """Header names and rows of numbers of a wrdata file with wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as err:
        raise MeasurementError(f"{path}: {err}") from err
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} values under {len(names)} names")
        try:
            row = [float(field) for field in fields]
        except ValueError as err:
            raise MeasurementError(f"{path}:{number}: {err}") from err
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}:{number}: a value that is not finite")
        rows.append(row)
    return names, np.array(rows)


def read_real(path, names):
    """Columns of a real wrdata file by name."""
    header, rows = read_rows(path)
    columns = {}
    for name in names:
        if header.count(name) != 1:
            raise MeasurementError(f"{path}: column {name} is missing or repeated")
        columns[name] = rows[:, header.index(name)]
    return columns


def read_complex(path, names):
    """Frequency and complex columns of an AC wrdata file; each vector has a real and an imaginary column."""
    header, rows = read_rows(path)
    if header[0] != "frequency":
        raise MeasurementError(f"{path}: the first column is {header[0]}, not frequency")
    columns = {"frequency": rows[:, 0]}
    for name in names:
        where = [k for k, entry in enumerate(header) if entry == name]
        if len(where) != 2 or where[1] != where[0] + 1:
            raise MeasurementError(f"{path}: {name} lacks its real and imaginary columns")
        columns[name] = rows[:, where[0]] + 1j * rows[:, where[1]]
    if np.any(columns["frequency"] <= 0):
        raise MeasurementError(f"{path}: frequencies must be positive")
    return columns


def at_frequency(columns, frequency, path=""):
    index = int(np.argmin(np.abs(np.log(columns["frequency"] / frequency))))
    if abs(columns["frequency"][index] / frequency - 1) > 1e-3:
        raise MeasurementError(f"{path}: no point at {frequency:g} Hz")
    return {name: values[index] for name, values in columns.items()}


def read_op(folder, label):
    path = os.path.join(folder, f"op_{label}.txt")
    columns = read_real(path, [f"b_{name}" for name in OP_FIELDS])
    return {name: float(columns[f"b_{name}"][0]) for name in OP_FIELDS}


# fits and figures

def single_pole(frequency, gain, floor=10.0):
    """DC gain and gain-bandwidth product of a single-pole fit to a complex gain.

    The DC gain is read at the lowest frequency. The product comes from the
    imaginary part of 1/gain, which is f/GBW for a single pole, over the
    points where |gain| lies between floor and a fifth of the DC gain, so
    neither the low-frequency plateau nor the higher poles weigh in.
    """
    frequency = np.asarray(frequency, float)
    gain = np.asarray(gain, complex)
    if frequency.shape != gain.shape or len(frequency) < 5:
        raise MeasurementError("a gain fit needs five or more points")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies must rise")
    dc = abs(gain[0])
    magnitude = np.abs(gain)
    if magnitude[-1] > dc / 5:
        raise MeasurementError("the gain never falls to a fifth of its low-frequency value")
    band = (magnitude >= floor) & (magnitude <= dc / 5)
    if np.count_nonzero(band) < 3:
        raise MeasurementError(f"fewer than three points with a gain between {floor:g} and {dc / 5:.3g}")
    inverse = 1 / gain[band]
    slope = np.sum(frequency[band] * inverse.imag) / np.sum(frequency[band] ** 2)
    if slope <= 0:
        raise MeasurementError("the phase of the gain does not fall like a single pole")
    return dc, abs(1 / slope)


def capacitance(current, across, frequency):
    """C from the current into a capacitor and the voltage across it."""
    admittance = current / across
    value = admittance.imag / (2 * math.pi * frequency)
    if not np.isfinite(value) or value <= 0:
        raise MeasurementError(f"capacitance {value} from an admittance of {admittance}")
    return float(value)


def band_density(frequency, density, band=NOISE_BAND):
    """RMS of a noise density over a band, as a density, by the trapezoid rule in power."""
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise MeasurementError("a noise spectrum needs rising frequencies and densities of 0 or more")
    if frequency[0] > band[0] * 1.001 or frequency[-1] < band[1] * 0.999:
        raise MeasurementError(f"the spectrum covers {frequency[0]:g} to {frequency[-1]:g} Hz, not the band")
    power = np.trapezoid(density ** 2, frequency)
    return math.sqrt(power / (frequency[-1] - frequency[0]))


def offset_values(plus, minus, shares, vref):
    """offset_mv at codes -32..31, with the sign of the parameter file.

    plus and minus are the input nulls (V) at DAC +FS and -FS with u = 0, and
    shares the change of the +FS null that each trim bit brings. The density
    at zero input is 1/2 - m/(2h) for a mean null m and a half span h, which
    an ideal modulator gives at an input of -m vref/h.
    """
    if len(shares) != 6:
        raise MeasurementError("six trim shares are needed")
    half = (plus - minus) / 2
    if not 0.8 * vref < half < 1.2 * vref:
        raise MeasurementError(f"the nulls at +FS and -FS ({plus:.4f}, {minus:.4f} V) are not about +/-{vref} V apart")
    mean = (plus + minus) / 2
    values = []
    for u in range(64):
        null = mean + sum(shares[k] for k in range(6) if (u >> k) & 1)
        values.append(-null * vref / half * 1e3)
    return values


def search_result(time, servo, decision, period, vdd, steps=SAR_STEPS, full_range=SAR_RANGE):
    """Trip point from the bench servo of a successive-approximation transient.

    The comparator decides at (k + 1/2) T and the servo steps between 0.7 T
    and 1.1 T of the same cycle, so the input at the end is within
    range/2^steps of the trip point. Every decision must be a clear one.
    """
    time = np.asarray(time, float)
    if len(time) < 10 or time[-1] < (steps + 0.15) * period:
        raise MeasurementError(f"the search ends at {time[-1] if len(time) else 0:.4g} s, before its {steps} steps")
    levels = np.interp((np.arange(steps) + 0.65) * period, time, decision)
    held = np.interp((np.arange(steps) + 0.5) * period, time, servo)
    expected = 0.0
    for k, level in enumerate(levels):
        if abs(held[k] - expected) > full_range * 2.0 ** -(k + 3) + 0.01 * abs(expected):
            raise MeasurementError(f"the servo stood at {held[k] * 1e3:.3f} mV at decision {k}, not {expected * 1e3:.3f} mV")
        if abs(level / vdd - 0.5) < 0.25:
            # A slow comparator can still be regenerating at the sample when
            # its input is this close to the trip point, so the search ends here.
            if k < SAR_DECIDED:
                raise MeasurementError(f"decision {k} of the search is undecided ({level:.3f} V)")
            return float(expected)
        expected += -full_range * 2.0 ** -(k + 1) if level > vdd / 2 else full_range * 2.0 ** -(k + 1)
    trip = float(np.interp((steps + 0.15) * period, time, servo))
    if abs(trip) > full_range * (1 - 2.0 ** -steps) - 1e-9:
        raise MeasurementError(f"the trip point is at the edge of the +/-{full_range * 1e3:g} mV search")
    return trip


def time_constant(response, frequency):
    """Time constant of a first-order low-pass from its response at one frequency."""
    value = (1 / response).imag / (2 * math.pi * frequency)
    if not np.isfinite(value) or value <= 0:
        raise MeasurementError(f"time constant {value} from a response of {response}")
    return float(value)


def crossing_times(time, signal, level, rising, after):
    """Times at which signal crosses level in one direction, after each moment in after."""
    found = []
    for moment in after:
        start = int(np.searchsorted(time, moment))
        for index in range(max(start, 1), len(time)):
            before, now = signal[index - 1], signal[index]
            if (rising and before < level <= now) or (not rising and before > level >= now):
                share = (level - before) / (now - before)
                found.append(time[index - 1] + share * (time[index] - time[index - 1]))
                break
        else:
            raise MeasurementError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {moment:.4g} s")
    return np.array(found)


def delays(wave, period, vdd, vcm):
    """Clock to decision after the rising edges and clock to DAC midpoint after the falling edges."""
    time, clock, decision, dac = wave["time"], wave["v(clk)"], wave["v(xq.q)"], wave["v(d1p)"]
    half = vdd / 2
    rises = [(k + 0.5) * period - period / 4 for k in range(2)]
    falls = [(k + 1.0) * period - period / 4 for k in range(2)]
    clock_up = crossing_times(time, clock, half, True, rises)
    clock_down = crossing_times(time, clock, half, False, falls)
    decided = np.concatenate([crossing_times(time, decision, half, rising, [edge])
                              for edge, rising in zip(clock_up, (True, False))])
    switched = np.concatenate([crossing_times(time, dac, vcm, rising, [edge])
                               for edge, rising in zip(clock_down, (True, False))])
    comp = decided - clock_up
    dac_delay = switched - clock_down
    if np.any(comp <= 0) or np.any(comp > period / 2) or np.any(dac_delay <= 0) or np.any(dac_delay > period / 2):
        raise MeasurementError(f"delays out of the half period: decisions {comp}, DAC {dac_delay}")
    return float(comp.mean()), float(dac_delay.mean()), comp, dac_delay


def noise_share(text):
    """Total output noise and the share of it from the rppd resistors, from 'print all' of the integrated noise."""
    total = None
    resistors = 0.0
    count = 0
    for line in text.splitlines():
        if not line.startswith("onoise_total"):
            continue
        name, _, value = line.partition(" = ")
        try:
            number = float(value)
        except ValueError:
            continue
        if name.strip() == "onoise_total":
            total = number
        elif name.strip().endswith(".nr1"):
            resistors += number ** 2
            count += 1
    if total is None or total <= 0:
        raise MeasurementError("the noise run printed no onoise_total")
    if count == 0:
        raise MeasurementError("the noise run lists no rppd resistor")
    return total, math.sqrt(resistors) / total, count


def check_near(name, value, design, spread):
    if not (1 - spread) * design <= value <= (1 + spread) * design:
        raise MeasurementError(f"{name} of {value:.4g} is more than {100 * spread:.0f}% from its design value {design:.4g}")


def check_range(name, value, low, high):
    if not low <= value <= high:
        raise MeasurementError(f"{name} of {value:.4g} is outside {low:.4g} to {high:.4g}")


def check_bank(name, values):
    if any(b <= a for a, b in zip(values, values[1:])):
        raise MeasurementError(f"{name} does not rise with the rc code: {values}")
    for code, value in enumerate(values):
        expected = BANK[code] / BANK[3]
        if abs(value / values[3] / expected - 1) > BANK_TOLERANCE[name]:
            raise MeasurementError(f"{name} at code {code} is {value / values[3]:.4f} of code 3, the bank law gives {expected:.4f}")


def bank_capacitances(point, frequency):
    """C1, C2 and Cd a side from the pin currents of one AC point.

    Each virtual ground takes the input, DAC and Rg (or Cd) currents, and
    passes them on through its integrating capacitor to the opposite output.
    """
    c1 = (capacitance(point["i(vip)"] + point["i(vdn)"] + point["i(vx2n)"], point["v(xdut.vgp)"] - point["v(x1n)"], frequency)
          + capacitance(point["i(vin)"] + point["i(vdp)"] + point["i(vx2p)"], point["v(xdut.vgn)"] - point["v(x1p)"], frequency)) / 2
    c2 = (capacitance(point["i(vy1p)"] + point["i(vd2n)"] + point["i(vdcn)"], point["v(xint2.vgp)"] - point["v(y2n)"], frequency)
          + capacitance(point["i(vy1n)"] + point["i(vd2p)"] + point["i(vdcp)"], point["v(xint2.vgn)"] - point["v(y2p)"], frequency)) / 2
    cd = (capacitance(point["i(vdcn)"], point["v(dcn)"] - point["v(xint2.vgp)"], frequency)
          + capacitance(point["i(vdcp)"], point["v(dcp)"] - point["v(xint2.vgn)"], frequency)) / 2
    return c1, c2, cd


def complete_bank(direct):
    """All 8 codes from codes 0 to 3 and 7: bank bit 2 adds the same C to every code."""
    if sorted(direct) != sorted(DIRECT_CODES):
        raise MeasurementError(f"bank codes {sorted(direct)} read, {list(DIRECT_CODES)} needed")
    bit2 = direct[7] - direct[3]
    return [direct[code] if code < 4 else direct[code - 4] + bit2 for code in range(7)] + [direct[7]]


# analysis of each run

def analyse_integrators(folder, start_folder, corner, log):
    figures = {}
    notes = []

    # DC nulls
    ops = {u: read_op(folder, f"plus_u{u}") for u in (0,) + TRIM_BASIS + (TRIM_CHECK,)}
    minus = read_op(start_folder, "minus_u0")
    for label, op in list(ops.items()) + [("minus", minus)]:
        if abs(op["x1d"]) > 1e-3:
            raise MeasurementError(f"the input servo left x1 at {op['x1d']:.3g} V (state {label})")
    shares = [ops[1 << k]["null"] - ops[0]["null"] for k in range(6)]

    # Both runs must hold the same mismatch, since the null at -FS and the short come from the first.
    start = read_real(os.path.join(start_folder, "op_start.txt"), ["srcp", "srcn"])
    moved = abs(float(start["srcp"][0] - start["srcn"][0]) - ops[0]["null"])
    if moved > 1e-6:
        raise MeasurementError(f"the null of the first run differs by {moved * 1e6:.2f} uV from the main run's")
    offsets = offset_values(ops[0]["null"], minus["null"], shares, corner.vref)
    superposed = ops[0]["null"] + sum(shares)
    error = abs(ops[TRIM_CHECK]["null"] - superposed) * 1e3
    if error > SUPERPOSITION_TOLERANCE_MV:
        raise MeasurementError(f"superposition misses code u = {TRIM_CHECK} by {error:.4g} mV")
    steps = np.diff(offsets)
    check_range("smallest trim step, mV", float(steps.min()), *SANE_RANGES["trim_step_mv"])
    check_range("largest trim step, mV", float(steps.max()), *SANE_RANGES["trim_step_mv"])
    untrimmed = (offsets[31] + offsets[32]) / 2
    check_range("untrimmed offset, mV", untrimmed, *SANE_RANGES["untrimmed_mv"])
    figures["offset_mv"] = offsets
    notes.append(f"trim steps {steps.min():.4f} to {steps.max():.4f} mV, untrimmed offset {untrimmed:+.3f} mV, "
                 f"superposition {error:.2g} mV off the direct code u {TRIM_CHECK}")

    figures["ota1_vos"] = ((ops[0]["vgp"] - ops[0]["vgn"]) + (minus["vgp"] - minus["vgn"])) / 2

    # input and DAC resistances, chords at the +FS and -FS nulls
    inputs, dacs = [], []
    for op, sign in ((ops[0], 1), (minus, -1)):
        inputs.append((op["srcp"] - op["vgp"]) / op["iinp"])
        inputs.append((op["srcn"] - op["vgn"]) / op["iinn"])
        high, low = (op["refp"], op["refn"]) if sign > 0 else (op["refn"], op["refp"])
        dacs.append((high - op["vgn"]) / op["idp"])
        dacs.append((low - op["vgp"]) / op["idn"])
    figures["r_in_conv"] = float(np.mean(inputs))
    figures["r_dac1"] = float(np.mean(dacs))
    notes.append(f"Rin + rsrc {min(inputs):.1f} to {max(inputs):.1f} ohm, Rdac1 {min(dacs):.1f} to {max(dacs):.1f} ohm")

    # banks at 1 MHz, the OTAs at code 3, Rg at 1 kHz
    c1, c2, cd = {}, {}, {}
    for code in DIRECT_CODES:
        path = os.path.join(folder, f"ac_rc{code}.txt")
        point = at_frequency(read_complex(path, AC_NAMES), C_FREQUENCY, path)
        c1[code], c2[code], cd[code] = bank_capacitances(point, C_FREQUENCY)
    figures["c1"], figures["c2"], figures["cd"] = complete_bank(c1), complete_bank(c2), complete_bank(cd)
    path = os.path.join(folder, "ac_rc3.txt")
    sweep = read_complex(path, AC_NAMES)
    gain = (sweep["v(x1p)"] - sweep["v(x1n)"]) / (sweep["v(xdut.vgp)"] - sweep["v(xdut.vgn)"])
    figures["ota1_gain"], figures["ota1_ugf"] = single_pole(sweep["frequency"], gain)
    gain = (sweep["v(y2p)"] - sweep["v(y2n)"]) / (sweep["v(xint2.vgp)"] - sweep["v(xint2.vgn)"])
    figures["ota2_gain"], figures["ota2_ugf"] = single_pole(sweep["frequency"], gain)
    low = at_frequency(sweep, R_FREQUENCY, path)
    rg = [(low["v(x2n)"] - low["v(xdut.vgp)"]) / low["i(vx2n)"], (low["v(x2p)"] - low["v(xdut.vgn)"]) / low["i(vx2p)"]]
    figures["r_g"] = float(np.mean([value.real for value in rg]))

    # second integrator's resistors, chords at its null
    plus = ops[0]
    if abs(plus["y2d"]) > 0.02:
        raise MeasurementError(f"the servo of the second integrator left its output at {plus['y2d']:.3g} V")
    figures["r_21"] = ((plus["y1p"] - plus["wgp"]) / plus["iy1p"] + (plus["y1n"] - plus["wgn"]) / plus["iy1n"]) / 2
    figures["r_dac2"] = ((plus["refp"] - plus["wgn"]) / plus["id2p"] + (plus["refn"] - plus["wgp"]) / plus["id2n"]) / 2

    # Rin during the short: the current that the replica brings into each
    # virtual ground is what the DAC, Rg and C1 leave unbalanced. The same
    # balance in conversion must give the input path that vip measures.
    # During the short Rg's far end is on csh, so its current there is
    # taken from the node voltages.
    def balance(where, label, capacitor, rg_from_csh=False):
        path = os.path.join(where, f"ac_{label}.txt")
        point = at_frequency(read_complex(path, AC_NAMES), R_FREQUENCY, path)
        omega = 2 * math.pi * R_FREQUENCY
        rg_p, rg_n = point["i(vx2n)"], point["i(vx2p)"]
        if rg_from_csh:
            rg_p = rg_p + (point["v(xdut.csh)"] - point["v(xdut.vgp)"]) / figures["r_g"]
            rg_n = rg_n + (point["v(xdut.csh)"] - point["v(xdut.vgn)"]) / figures["r_g"]
        rest_p = point["i(vdn)"] + rg_p - 1j * omega * capacitor * (point["v(xdut.vgp)"] - point["v(x1n)"])
        rest_n = point["i(vdp)"] + rg_n - 1j * omega * capacitor * (point["v(xdut.vgn)"] - point["v(x1p)"])
        return point, -rest_p, -rest_n

    point, into_p, into_n = balance(folder, "conv_ref", c1[3])
    measured = [(point["v(srcp)"] - point["v(xdut.vgp)"]) / point["i(vip)"],
                (point["v(srcn)"] - point["v(xdut.vgn)"]) / point["i(vin)"]]
    balanced = [(point["v(srcp)"] - point["v(xdut.vgp)"]) / into_p, (point["v(srcn)"] - point["v(xdut.vgn)"]) / into_n]
    for side, (direct_r, balance_r) in enumerate(zip(measured, balanced)):
        if abs(balance_r.real / direct_r.real - 1) > KCL_TOLERANCE:
            raise MeasurementError(f"the current balance gives {balance_r.real:.1f} ohm for the input path "
                                   f"that measures {direct_r.real:.1f} ohm (side {'pn'[side]})")
    point, into_p, into_n = balance(start_folder, "cal_ref", c1[START_CODE], rg_from_csh=True)
    replica = [(point["v(xdut.csh)"] - point["v(xdut.vgp)"]) / into_p, (point["v(xdut.csh)"] - point["v(xdut.vgn)"]) / into_n]
    figures["r_in_cal"] = float(np.mean([value.real for value in replica]))
    notes.append(f"input path at 1 kHz {measured[0].real:.1f} and {measured[1].real:.1f} ohm, by the balance "
                 f"{balanced[0].real:.1f} and {balanced[1].real:.1f} ohm; replica path {replica[0].real:.1f} and {replica[1].real:.1f} ohm")

    # noise
    spectrum = read_real(os.path.join(folder, "noise_spectrum.txt"), ["frequency", "inoise_spectrum"])
    figures["noise"] = band_density(spectrum["frequency"], spectrum["inoise_spectrum"])
    total, share, count = noise_share(log)
    if not 0.1 < share < 0.95:
        raise MeasurementError(f"{count} rppd resistors make {100 * share:.0f}% of the output noise")
    floor = math.sqrt(8 * BOLTZMANN * (corner.temp + 273.15) * figures["r_in_conv"]
                      * (1 + figures["r_in_conv"] / figures["r_dac1"]))
    notes.append(f"noise {figures['noise'] * 1e9:.1f} nV/sqrt(Hz) over {NOISE_BAND[0]:g} to {NOISE_BAND[1]:g} Hz, "
                 f"{100 * share:.0f}% of it from {count} rppd resistors; Rin and Rdac1 alone give {floor * 1e9:.1f}")
    if figures["noise"] < floor:
        raise MeasurementError(f"the noise is below the {floor * 1e9:.1f} nV/sqrt(Hz) of Rin and Rdac1 alone")
    return figures, notes


def analyse_comparators(folder, corner):
    period = 1 / corner.fclk
    wave = read_real(os.path.join(folder, "comparators_wave.txt"), ["time", "v(sara)", "v(sarb)", "v(qa)", "v(qb)"])
    return {"comp_vos": search_result(wave["time"], wave["v(sara)"], wave["v(qa)"], period, corner.vdd),
            "rcm_vos": search_result(wave["time"], wave["v(sarb)"], wave["v(qb)"], period, corner.vdd)}


def analyse_rcmeter(folder):
    path = os.path.join(folder, "rcmeter_ac.txt")
    point = at_frequency(read_complex(path, ["v(xrcm.x)"]), TAU_FREQUENCY, path)
    return {"rcm_tau": time_constant(point["v(xrcm.x)"], TAU_FREQUENCY)}


def analyse_quant(folder, corner):
    columns = read_real(os.path.join(folder, "quant_wave.txt"), ["time", "v(clk)", "v(xq.q)", "v(d1p)"])
    comp, dac, each_comp, each_dac = delays(columns, 1 / corner.fclk, corner.vdd, corner.vcm)
    note = (f"decisions {', '.join(f'{1e12 * value:.0f}' for value in each_comp)} ps, "
            f"DAC midpoints {', '.join(f'{1e12 * value:.0f}' for value in each_dac)} ps")
    return {"comp_delay": comp, "dac_delay": dac}, note


# the parameter file

def write_parameters(path, values, comment):
    lines = [f"# {line}" for line in comment]
    for name, count in PARAMETERS.items():
        value = values[name]
        entries = list(value) if isinstance(value, (list, tuple, np.ndarray)) else [value]
        if len(entries) != count:
            raise MeasurementError(f"{name} has {len(entries)} values, the file takes {count}")
        if name in TEXT_PARAMETERS:
            text = [str(entries[0])]
        elif name in INTEGER_PARAMETERS:
            text = [str(int(entries[0]))]
        else:
            if not all(math.isfinite(float(entry)) for entry in entries):
                raise MeasurementError(f"{name} has a value that is not finite")
            text = [f"{float(entry):.7g}" for entry in entries]
        lines.append(" ".join([name] + text))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def check(values):
    """Sanity of every figure against its design value."""
    for name, (design, spread) in SANE.items():
        if name.endswith("_code3"):
            check_near(name, values[name[:-6]][3], design, spread)
        else:
            check_near(name, values[name], design, spread)
    check_near("rcm_tau in periods", values["rcm_tau"] * values["fclk"], *RCM_PERIODS)
    for name in ("ota1_gain", "ota1_ugf", "ota2_gain", "ota2_ugf", "ota1_vos", "comp_vos", "rcm_vos",
                 "comp_delay", "dac_delay", "noise"):
        check_range(name, values[name], *SANE_RANGES[name])
    for name in ("c1", "c2", "cd"):
        check_bank(name, values[name])
    if abs(values["r_in_cal"] / values["r_in_conv"] - 1) > 0.05:
        raise MeasurementError(f"r_in_cal {values['r_in_cal']:.1f} ohm is more than 5% from r_in_conv {values['r_in_conv']:.1f} ohm")


# running

def run_deck(name, folder, text, root, provided):
    os.makedirs(folder, exist_ok=True)
    template = os.path.join(folder, "template.sp")
    with open(template, "w") as handle:
        handle.write(text)
    log, process = start(folder, expand(template, root, provided))
    output = finish(name, folder, log, process)
    if output is None:
        raise MeasurementError(f"{name}: ngspice failed, see {folder}/run.log")
    # Gmin stepping may fail and source stepping still succeed. Past that,
    # ngspice turns to a transient operating point, or keeps the last plot.
    for sign in ("source stepping failed", "Transient op", "Too many iterations", "singular matrix", "Fatal", "aborted"):
        if sign in output:
            raise MeasurementError(f"{name}: '{sign}' in {folder}/run.log")
    return output


class Lane(threading.Thread):
    """Decks run one after another, beside the other lane."""

    def __init__(self, steps):
        super().__init__()
        self.steps = steps
        self.error = None
        self.results = {}

    def run(self):
        try:
            for name, step in self.steps:
                self.results[name] = step()
        except Exception as err:  # raised again in the caller's thread
            self.error = err


def measure(run_dir):
    """Run the block benches in run_dir and write params.txt there; returns its path.

    Every call runs its own decks, because signoff's benches share no results.
    """
    return run(run_dir)[0]


def run(run_dir, environ=None):
    """measure() with the values and the CPU seconds of ngspice as well."""
    corner = Corner(os.environ if environ is None else environ)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    provided = defined_cells(corner.netlist)
    if "integ1" not in provided:
        raise MeasurementError("the netlist does not hold integ1")
    common = {"corner": corner.name, "header": corner.header, "netlist": corner.netlist}
    folders = {name: os.path.join(run_dir, name) for name in ("start", "integrators", "comparators", "quant", "rcmeter")}
    bits = source_bits("rc", 3, START_CODE) + "\n" + source_bits("t", 6, 0)

    # The first operating point needs gmin stepping, about 600 iterations.
    # Its node voltages seed every analysis of the main run, which then
    # converges in a dozen or so.
    def integrators():
        run_deck("start", folders["start"],
                 INTEGRATORS.format(nodesets=START_NODESETS, bits=bits, control=start_control(), **common), root, provided)
        start_point = nodesets(os.path.join(folders["start"], "op_start.txt"))
        log = run_deck("integrators", folders["integrators"],
                       INTEGRATORS.format(nodesets=start_point, bits=bits, control=integrators_control(), **common),
                       root, provided)
        return analyse_integrators(folders["integrators"], folders["start"], corner, log)

    def comparators():
        run_deck("comparators", folders["comparators"],
                 COMPARATORS.format(range=SAR_RANGE, steps=SAR_STEPS, **common), root, provided)
        return analyse_comparators(folders["comparators"], corner)

    def quant():
        run_deck("quant", folders["quant"], QUANT.format(**common), root, provided)
        return analyse_quant(folders["quant"], corner)

    def rcmeter():
        run_deck("rcmeter", folders["rcmeter"], RCMETER.format(frequency=TAU_FREQUENCY, **common), root, provided)
        return analyse_rcmeter(folders["rcmeter"])

    lanes = [Lane([("integrators", integrators)]), Lane([("comparators", comparators), ("quant", quant), ("rcmeter", rcmeter)])]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    for lane in lanes:
        lane.start()
    for lane in lanes:
        lane.join()
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime - before.ru_utime - before.ru_stime
    for lane in lanes:
        if lane.error is not None:
            raise lane.error

    first, notes = lanes[0].results["integrators"]
    quant_figures, quant_note = lanes[1].results["quant"]
    values = {"corner": corner.name, "sample": corner.sample, "fclk": corner.fclk, "vref": corner.vref, "vcm": corner.vcm}
    values.update(first)
    values.update(lanes[1].results["comparators"])
    values.update(lanes[1].results["rcmeter"])
    values.update(quant_figures)
    check(values)
    for note in notes + [quant_note, f"{cpu:.1f} s of CPU in ngspice"]:
        print(f"blocks: {note}")
    comment = [f"Block parameters at {corner.name}, sample {corner.sample}, written by model/blocks.py from",
               "transistor runs in this folder (the first integrator extracted, the other blocks from their schematics)."]
    return write_parameters(os.path.join(run_dir, "params.txt"), values, comment), values, cpu


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m model.blocks RUN_DIR", file=sys.stderr)
        return 2
    try:
        path, values, cpu = run(argv[0])
    except MeasurementError as err:
        print(f"blocks: {err}", file=sys.stderr)
        return 1
    print(f"blocks: wrote {path}")
    print(f"cpu_s = {cpu:.1f}")
    for name in ("r_in_conv", "r_in_cal", "r_dac1", "r_g", "r_21", "r_dac2", "ota1_gain", "ota2_gain", "noise"):
        print(f"{name} = {values[name]:.5g}")
    print(f"c1_code3_pf = {values['c1'][3] * 1e12:.5g}")
    print(f"c2_code3_pf = {values['c2'][3] * 1e12:.5g}")
    print(f"cd_code3_pf = {values['cd'][3] * 1e12:.5g}")
    print(f"ota1_ugf_mhz = {values['ota1_ugf'] / 1e6:.5g}")
    print(f"ota2_ugf_mhz = {values['ota2_ugf'] / 1e6:.5g}")
    print(f"ota1_vos_mv = {values['ota1_vos'] * 1e3:.5g}")
    print(f"offset_untrimmed_mv = {(values['offset_mv'][31] + values['offset_mv'][32]) / 2:.5g}")
    steps = np.diff(values["offset_mv"])
    print(f"trim_step_min_mv = {steps.min():.5g}")
    print(f"trim_step_max_mv = {steps.max():.5g}")
    print(f"comp_vos_mv = {values['comp_vos'] * 1e3:.5g}")
    print(f"rcm_vos_mv = {values['rcm_vos'] * 1e3:.5g}")
    print(f"comp_delay_ps = {values['comp_delay'] * 1e12:.5g}")
    print(f"dac_delay_ps = {values['dac_delay'] * 1e12:.5g}")
    print(f"rcm_tau_ns = {values['rcm_tau'] * 1e9:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

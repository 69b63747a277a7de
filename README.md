# taufbsd

taufbsd is a self-calibrating, second-order, single-bit continuous-time
delta-sigma modulator in IHP SG13G2 (sg13_lv devices only). It digitizes the I
channel of the down-converted feedback baseband of a Cartesian-feedback
transmitter, at 128 MS/s with an oversampling ratio of 32 over a 2 MHz band.
Any offset left in the feedback path escapes the loop and reaches the antenna
as carrier leakage, so its main figure is an input-referred offset of at most
0.8 mV after a start-up trim. The same start-up sequence also tunes the
integrator RC time constants to the clock. The datasheet is doc/datasheet.md.

```
              integ1 (drawn)                integ2                quant
 inp  500 ohm  ┌──────────────────────┐     ┌────────────────┐    ┌──────────────────┐
 ────/\/\───┬──┤ Ra, switch, Rb ──┐   │     │ R21 ─┐         │    │ StrongARM, clk ↑ │
 inn        │  │ Rdac1 ───────────┼─ ota1 ──┤ Rdac2┼─ ota2 ──┼─┬──┤ SR latch         ├──┬── dout
 ────/\/\───┤  │ trimdac (63 units)┘ C1 bank │ Cd ──┘  C2 bank │ │  │ register, clk ↓  │  │
            │  │ Rg ◄─────────────────────────────────────────────┘  └──────────────────┘  │
            │  │ 10 kohm cal. replicas      │                 │                          │
               └──────▲───────────────┘     └──▲─────▲────────┘                          │
                      │ NRZ                     │     │ capacitive (half-cycle delay)      │
                      └───── dac: switches to vrefp / vrefn ◄───────────────────────────────┤
 rcmeter (replica RC against the clock) ── rcm_trip ──► taufbsd_cal ◄── clk, reset, cal_en, dout
                                                        ├──► trim_code[5:0], cal_done
                                                        └──► trim[5:0], rc[2:0], calsh, intrst, rcm_run, rcm_dir
```

The loop filter is the optimized second-order NTF for an oversampling ratio of
32 with an out-of-band gain of 2.5. Its zeros sit at +/-1.155 MHz, set by Rg
from the second integrator's outputs back into the first virtual grounds.
`python3 design/loop.py` derives the loop coefficients and the component values
from the NTF and checks them on a behavioral loop:

| Coefficient | Value | Set by |
|---|---|---|
| k1 | 0.1754 | Rdac1, C1 (Rin + 500 ohm = Rdac1 = 10 kohm, C1 = 1.95 pF at rc code 3) |
| k2 | 0.4053 | R21 = 35.68 kohm, C2 = 0.50 pF |
| k0 | 0.1808 | Cd = 90.4 fF into the second virtual ground |
| g | 0.00321 | Rg = 546.1 kohm a side (four rppd units), crossed |

On eight 65,536-cycle records with the estimated input noise of 41 nV/rtHz the
behavioral loop reads 58.04 to 58.99 dB at -6 dBFS, and its DC error within
+/-5 mV of zero input is 0.041 mV (design/loop.py, behavioral). At DC the first
integrator balances k1 (u - v) against g x2, so the density settles at
u - (g/k1) mean(x2) rather than at u. A scratch behavioral run of the same loop
put this gain error at about 1% at +/-0.75 of full scale, and the model will
carry it.

## Results

Figures come from `signoff run` of both configurations in the CI run of
commit 0adc0bf in a clean clone. Every transistor bench simulates the
extracted integ1, and the blocks that are not drawn (integ2, quant, dac, bias,
rcmeter) from their schematics, so signoff marks these rows "met on the
schematic". The model rows run the real-number model on parameters that the
block benches measure on those same netlists at each corner and sample.
"Worst" is over the four corners (tt, ss_cold, ss_hot, ff_cold) and, where the
row has them, ten fixed-seed mismatch samples. signoff/integ1.toml adds a
fifth corner for the first loop, ff_hot (ff, 1.32 V, 85 C, bcs passives).

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Offset after trim | <= 0.8 mV (stretch 0.5) | 0.416 mV | ss_hot, sample 9 | model with the logic, extracted integ1 | met, stretch met |
| Calibration time | <= 450 us | 393.26 us | ss_hot sample 10 | model with the logic | met |
| Untrimmed offset | <= 15 mV | 2.77 mV | ss_cold sample 9 | extracted integ1 | met |
| Trim step, smallest | >= 0.5 mV | 0.588 mV | ff_cold | extracted integ1 | met |
| Trim step, largest | <= 0.8 mV | 0.715 mV | ss_hot | extracted integ1 | met |
| Trim monotonic (smallest step, samples) | >= 0 mV | 0.530 mV | ff_cold sample 10 | extracted integ1 | met |
| First loop unity-gain frequency, rc codes 0 and 7 | >= 500 MHz | 545.2 MHz (589.5 MHz over the four corners) | ff_hot (tt) | extracted integ1, both configurations | met |
| First loop phase margin, rc codes 0 and 7 | >= 55 deg | 62.6 deg | ff_cold | extracted integ1 | met |
| First OTA common-mode margin | >= 45 deg | 58.84 deg | ff_cold | extracted integ1 | met |
| Second loop phase margin | >= 55 deg | 74.59 deg | ff_cold | schematic integ2 | met |
| Second OTA common-mode margin | >= 45 deg | 56.36 deg | ff_cold | schematic integ2 | met |
| SNDR, worst of eight 65,536-cycle records | >= 54 dB (stretch 57) | 57.53 dB | tt | model | met, stretch met |
| Transistor SNDR, two pooled records | >= 54 dB | 58.1 dB (model 58.38 dB and ideal loop 58.57 dB on the same records) | tt | whole modulator with the logic, RC code 3 from the tune | met |
| Start-up after a 1 us ramp | <= 2 us | 0.539 us | tt | whole modulator with the logic | met |
| DC error across full scale (-0.75, 0, +0.75 FS) | <= 10 mV | 7.32 mV | ff_cold | whole modulator with the logic | met |
| Agreement at +0.25 FS, transistors against the model | <= 10 mV | 1.24 mV | tt | 400-cycle count against a 65,536-cycle model record | met |
| DC error at trim codes -32, 0, 31 | <= 10 mV | 0.48 mV | tt | whole modulator against T(c) of integ1 | met |
| Power at 1.2 V, 27 C | <= 6 mW | 3.73 mW | tt | whole modulator with the logic | met |
| Logic bench failures | 0 | 0 | | Icarus, around the model with the nominal parameters | met |
| Unknown outputs after reset | 0 | 0 | | Icarus | met |
| Flow routing violations | 0 | 0 | | stock flow | met |
| Flow setup and hold slack, slow and fast, 5% derate | >= 0 ns | 0.510 and 0.131 ns | | stock flow, extracted routed block | met |

Both configurations end SIGNOFF PASS in that run. signoff/integ1.toml passes
DRC with the kit's deck, LVS, the extraction and the unity-gain frequency on
the extracted netlist at its five corners, and LVS catches the planted layout
fault. In signoff/taufbsd.toml all 23 rows pass and the three planted faults
are caught. The run's CPU summary then printed a counted CPU of 189.8 minutes
against the budget of 180, so .ci/run ended with status 1 there. That budget
is the figure of the row ci_time in `signoff/pending`, and CI now prints its
miss as a listed one (see Benches and CPU time). The CI run of f928952, on the
same circuit with that change to the summary, printed the same table of rows,
ended SIGNOFF PASS on both configurations, counted 192.9 and measured 372.2
CPU minutes, and exited 0 after 4,754 s.

The model's SNDR reads 57.53 to 57.90 dB over the corners (worst of eight
records), and the calibration leaves at most 0.416 mV over 40 samples, inside
the 0.5 mV stretch. The modulator run at each corner tunes the RC on the
transistor rcmeter while it starts up, and starts up in 0.33 to 0.54 us. The
transistor SNDR reads 58.1 dB against 58.38 dB for the model and 58.57 dB for
the ideal loop on the same two records. The CI run of c2cf36c, before Rz
became silicided poly, read 55.4 dB on the same records. The NMOS that was
across Rz changed its resistance with the output swing, which may explain the
loss, but no run isolated it.
Every unmet row stands in `signoff/pending` with its reason.

## Crossed corners

`make crossed` runs each block's shortest bench once at the crossings of the
specification's ranges that the four locked corners do not reach. The figures
below come from one run of it on the circuit of this commit, with the
extracted integ1 where the bench holds it (loop1, offset, trim, switch_ron,
input_hd3). The offset row is the nominal circuit without mismatch.

| Bench | ss, -30 C, 1.08 V, bcs passives | ff, 85 C, 1.08 V, wcs passives | ff, -30 C, 1.32 V, wcs passives |
|---|---|---|---|
| loop1: UGF, PM, CM PM | 581.9 MHz, 59.8 deg, 56.7 deg | 669.4 MHz, 60.3 deg, 70.8 deg | 709.2 MHz, 61.5 deg, 67.7 deg |
| loop2: PM, CM PM | 72.5 deg, 54.3 deg | 76.5 deg, 63.5 deg | 78.6 deg, 61.2 deg |
| offset, nominal | 0.29 mV | 0.36 mV | 0.35 mV |
| trim: smallest and largest step | 0.583, 0.589 mV | 0.712, 0.714 mV | 0.706, 0.708 mV |
| quant: decision at 1 mV, register delay | 870 ps, 106 ps | 504 ps, 70 ps | 348 ps, 51 ps |
| rcmeter: crossing up and down | 51.1, 50.1 cycles | 78.0, 75.0 cycles | 76.0, 76.0 cycles |
| switch_ron: pin switch, bank Ron x C | no figure (see below) | 12.9 ohm, 67 ps | 5.4 ohm, 20 ps |
| input_hd3: HD3 at -6 dBFS, 250 kHz | -77.6 dBc | -90.3 dBc | -86.7 dBc |

Every block works at the three crossings, and every row of the specification
that these benches carry holds there. The rcmeter crossings (50 to 78 cycles)
lie within a cycle of those at the locked corners, so the tune leaves at most
half a bank step of RC error. One budget of the plan is missed at the slow and
cold crossing as at ss_cold, the bank switch Ron x C (30 ps), and it is shown
harmless in the table of block budgets below.

switch_ron prints no figure at the slow and cold crossing, so `make crossed`
ends with an error. Its bank node sits at 0.577 V, 23 mV from vcm, and the
bench refuses readings more than 20 mV off. The same bench on the circuit
before the Rz change failed in the same way, so the cause lies in an earlier
change and is not traced yet. The log still shows the pin switch at 28.3 ohm
and the largest bank Ron x C at 150 ps, as in the earlier rerun. The miss is
listed in `signoff/pending`.

### First loop at every supply and temperature crossing

The locked corners meet 85 C only at 1.08 V. `make loop1-crossings` runs
loop1 at the four locked corners and at the nine crossings of 1.08 and 1.32 V
with -30 and 85 C that they miss, with each process's own passives (tt
typical, ss wcs, ff bcs). Each figure is the worse of rc codes 0 and 7, which
bracket the codes that the tune picks (3 at tt, 0 and 1 at ss, 6 and 7 at
ff). The run was made on the circuit of this commit, with the extracted
integ1.

| Process | Supply | -30 C: UGF, PM, CM PM | 85 C: UGF, PM, CM PM |
|---|---|---|---|
| tt, typical passives | 1.08 V | 615.9 MHz, 64.5 deg, 63.0 deg | 559.7 MHz, 69.7 deg, 66.0 deg |
| tt, typical passives | 1.32 V | 616.6 MHz, 63.8 deg, 62.5 deg | 566.1 MHz, 67.4 deg, 66.1 deg |
| ss, wcs passives | 1.08 V | 635.8 MHz, 64.7 deg, 64.9 deg | 600.2 MHz, 64.5 deg, 66.0 deg |
| ss, wcs passives | 1.32 V | 620.1 MHz, 63.0 deg, 65.0 deg | 599.2 MHz, 61.9 deg, 67.3 deg |
| ff, bcs passives | 1.08 V | 617.8 MHz, 63.2 deg, 59.6 deg | 535.6 MHz, 72.4 deg, 63.4 deg |
| ff, bcs passives | 1.32 V | 626.6 MHz, 62.6 deg, 58.8 deg | 545.2 MHz, 70.8 deg, 63.1 deg |

At tt, 1.2 V and 27 C it reads 589.5 MHz, 67.3 deg and 64.5 deg. The
crossover is lowest hot, at ff with rc code 7, and the margin is lowest at
ss, 1.32 V and 85 C with rc code 0. Rz in ota1 is silicided poly, whose
positive temperature coefficient raises the crossover when hot and keeps the
margin when cold.

## Block budgets

The plan gives each block a budget that the specification's rows rest on.
Where a block misses its budget, we either mend it, show with a run that the
miss costs nothing that a row can see, or list it in `signoff/pending`.
`python3 design/budgets.py` runs the behavioral loop of design/loop.py with a
finite gain in both integrators, the register delay on the DAC edge and a
series resistance on the largest bank share (rc code 7), each alone and all
together. With the worst measured figures as its defaults (50.9 dB, 106 ps,
175 ps) it reads 58.42, 58.35, 58.23 and 58.50 dB against 58.38 dB for the
ideal loop (eight 65,536-cycle records at spread phases with the estimated
input noise, behavioral), so none of them costs a measurable share of SNDR.
The same run with the figures before this round's mends (42.6 dB, 168 ps, 153
ps) read 57.94 dB with all three.

The model settles the ota1 gain on the circuit's own parameters. On the block
parameters of ss_hot, where the block benches measure the lowest gain (355,
51 dB), eight 65,536-cycle records read 57.28 dB worst and 57.80 dB median,
and 57.30 and 57.84 dB with the gain set to 100,000. A 131,072-cycle DC read at
+2 mV moved by 0.008 mV between the two (scratch runs of the model on the
parameter files of a signoff sim of the sndr and cal benches). Both are under
the 0.2 dB and 0.05 mV that the gain may cost.

| Budget | Limit | Worst measured | Run | Status |
|---|---|---|---|---|
| Register delay after the falling clock edge | 150 ps | 106.3 ps at ss_cold | make quant, schematic | met |
| ota1 DC gain | 60 dB | 50.9 dB at ss_hot (60.6 dB at ff_cold) | scratch bench with the R21 and C1 loads, schematic | missed, costs 0.02 dB of SNDR and 0.008 mV of offset in the model |
| Bank switch Ron x bank C | 30 ps | 175 ps at ss_cold (40 ps at tt) | make switch-ron, extracted integ1 | missed, shown harmless by design/budgets.py |
| Pin switch Ron | 30 ohm | 28.3 ohm at ss_cold and at the slow, cold, bcs crossing | make switch-ron, extracted integ1 | met |
| Input network HD3 at -6 dBFS | -70 dBc | -75.9 dBc at ss_cold | make input-hd3, extracted integ1 | met |
| Bias mirror ratio error | 2% | -0.72% | make bias, schematic | met |

## Recorded runs

These runs are too long or too special for CI. Each is a make target that runs
one bench of bench/records.toml.

Unless the row says otherwise, each figure comes from one `signoff sim` of the
target's bench at the four locked corners on the circuit of this commit, with
the extracted integ1 where the bench holds it (trim-modes, switch-ron,
input-hd3) and the schematic elsewhere.

| Target | What it shows | Result |
|---|---|---|
| make trim-modes | Trim step in conversion and in calibration (review findings DR6 and RG4) | Ratio of the two steps 99.98% at tt, 100.19% at ss_cold, 100.22% at ss_hot, 99.70% at ff_cold. The largest error a calibrated code carries into conversion is 0.056 mV (ff_cold) |
| make trim-sweep | Every trim code by its own operating point, against the superposition that the trim bench uses | Smallest and largest step 0.648 and 0.651 mV at tt, 0.699 and 0.706 at ss_cold, 0.709 and 0.715 at ss_hot, 0.589 and 0.591 at ff_cold, within 0.0002 mV of the superposition at every corner. The trim bench also checks three codes directly in every run |
| make input-hd3 | HD3 of the input network at -6 dBFS and 250 kHz, read on x1 with the OTA holding the virtual grounds (FC9) | -87.6 dBc at tt, -76.9 at ss_cold, -85.4 at ss_hot, -89.4 at ff_cold, against -70 dBc. Rerun at ss_cold after the pin switch was widened to 450/900 um: -75.9 dBc |
| make bias | Ratio error of every bias mirror at its real load (FC3) | Trim mirror -0.05 to -0.23%, OTA mirrors -0.30 to -0.72% (run of the previous round, block unchanged) |
| make switch-ron | On-resistance of the pin, replica, bank and reset switches | Pin switch at full scale 11.1 ohm at tt, 28.3 ohm at ss_cold, 23.3 ohm at ss_hot, 5.4 ohm at ff_cold. Bank Ron x C 40 ps at tt, 175 ps at ss_cold. Reset switch 2.2 kohm at tt |
| make rcmeter | Crossing time of the rcmeter replica in both directions | 64.0 and 62.0 cycles at tt, 76.1 and 71.1 at ss_cold, 78.1 and 70.1 at ss_hot, 51.0 and 51.0 at ff_cold (run of the previous round, block unchanged) |
| make quant | Comparator decision time at 1 mV and register delay | Decision 513 ps at tt to 870 ps at ss_cold. Register 71.3 ps at tt, 106.3 ps at ss_cold, 105.9 ps at ss_hot, 51.0 ps at ff_cold |
| make cal-short | Calibration on the transistor modulator at tt with a 10 mV offset injected at the virtual ground, 512 counted cycles a step | First cut only, not rerun on this circuit: the trim code went 0, -16, -8, -12, -14, -13, one step every 5 us, and cal_done rose at 32.9 us |

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | Differential baseband behind 500 ohm per side, common mode 0.6 V, full scale +/-0.5 V differential |
| vrefp, vrefn | input | DAC references, 0.85 V and 0.35 V |
| ibias | input | 10 uA into a diode-connected NMOS |
| clk | input | 128 MHz |
| reset | input | Asynchronous, active high. Trim code 0, RC code 3, integrators held in reset |
| cal_en | input | Each rise starts one calibration once it has been high for 4 synchronized cycles. A fall during calibration aborts it and restores the code and cal_done from before |
| dout | output | Bitstream, 1 for a positive input, changes after the falling clock edge |
| trim_code[5:0] | output | Signed trim code, -32 to 31 |
| cal_done | output | High once a calibration has completed |

## Use

The project needs ngspice (45 or later, with XSPICE and the Icarus co-simulation
library), Icarus Verilog, KLayout with its Python module, Magic and Netgen,
Yosys and OpenROAD with the stock OpenROAD flow under `$FLOW_HOME`, Python 3
with numpy, scipy, pytest, pydsm (the delta-sigma toolbox, which builds
against libopenblas-dev) and matplotlib for the datasheet curves, the IHP
SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on
this machine. Only the last line
of `signoff run`, SIGNOFF PASS, is a sign-off. SIGNOFF OPEN means that every
failure stands on the pending list in `signoff/pending`.

Draw the first integrator, extract it and merge its parallel fingers (this is
the netlist that every modulator bench simulates):

    make extract

Run the whole modulator at the typical corner, and the tests:

    make typical
    make test

Redraw the datasheet curves from the run folders of a whole signoff run (CI
leaves them under build/):

    python3 doc/plots.py build doc

CI runs `.ci/run`. It installs what is missing, builds the logic and the
extracted integ1, runs the tests, runs `signoff run` on signoff/integ1.toml
and signoff/taufbsd.toml, and prints the CPU minutes of every bench, the
pending list and its wall time.

## Layout of the repository

| Folder | Contents |
|---|---|
| analog/ | One SPICE subcircuit a block. Leaves: integ1 (drawn, with ota1 and trimdac inside), ota2, strongarm, dac, bias. Parents: integ2, quant, rcmeter, taufbsd_core |
| layout/ | integ1.py draws the first integrator with the kit's PCells, merge_devices.py merges the parallel fingers of its extracted netlist, render.py makes doc/integ1_layout.png (generated by `make layout-png`) |
| design/ | loop.py, the loop coefficients and component values from the NTF, and budgets.py, the SNDR cost of the block budgets on the same behavioral loop |
| rtl/ | taufbsd_cal.sv, the calibration logic |
| model/ | The real-number model (taufbsd_model.sv and its testbench taufbsd_top.sv), model.py that reads a parameter file and runs it in Icarus, blocks.py that measures the parameters on the transistor blocks, and nominal.py that writes the nominal parameter file |
| flow/ | The stock-flow script of the logic (run.sh), its configuration, constraints and the timing script of each corner |
| bench/ | ngspice decks, the command benches of the modulator, the transistor SNDR and the model (sndr_model.py, cal_model.py), the CPU summary of CI, bench/records.toml for runs too long for CI and bench/crossed.toml for the crossed corners |
| meas/ | Measurement scripts: loop gain and margins, trim steps, SNDR, sinc2 and ones density, harmonics, the flow's reports |
| tb/ | Icarus benches of the logic (around the model) and of its reset, and the script that writes the model's input for them |
| tests/ | pytest tests of the scripts and the logic. tests/cases holds the inputs we wrote, tests/faults the planted faults |
| signoff/ | The two sign-off configurations (taufbsd of kind models, integ1 of kind analog), the locked limits and the pending list |
| doc/ | The datasheet and its curves (plots.py), design review, design failures, the layout picture |

## The drawn first integrator

![integ1 layout](doc/integ1_layout.png)

integ1 is drawn by layout/integ1.py, which reads every device and its size
from the schematics of integ1, ota1 and trimdac, places it with the kit's
PCells and wires it on its own Metal3 channels and Metal4 spines, so a change
of size needs only a rerun. Every port is labelled on Metal4, including the
two loop breaks (x1p/x1n against x1fp/x1fn, cms1 against cmf1). The cell is
363,703 um2, most of it the four Rg units of 268.6 um a side laid flat
(signoff/integ1.toml, extracted layout).

| Part | How it is matched |
|---|---|
| Input pair | Common-centroid quad (ABBA over BAAB), 4 + 4 units of 4 fingers, dummies at both row ends |
| First-stage loads, cross-coupled pair, mirrors, CMFB pairs | ABBA or adjacent twins, the tail in two adjacent halves |
| Trim array | 95 equal PMOS units on a 10 x 10 grid with 25 dummies; every group but the single unit has its centroid at the centre |
| Ra, Rb, Rdac1, replicas | One 825 ohm rppd unit strip (2 x 6.115 um), p and n interleaved ABBA, a dummy strip at both ends of every row |
| Rg | Four 136.5 kohm units a side, interleaved, one a row with dummy rows |
| C1 | 63 fF cap_cmim units, 25 fixed and 2, 4 and 8 for the bank bits a side, in four one-side rows (p n n p) with every group's centroid at the array centre |

signoff/integ1.toml judges DRC with the kit's deck, LVS, the capacitance-only
extraction and the unity-gain frequency of the first loop on the extracted
netlist. Magic extracts every finger as its own device (1,016 PSP transistors,
7,551 fF of wiring), which would cost several times the CPU of the schematic a
modulator cycle. `make extract` therefore merges parallel fingers into m
copies of one finger and drops shorted dummies, which gives 113 transistors,
keeps every parasitic capacitor and matches Magic's netlist within about 1e-9
in current and capacitance. signoff's pex check accepts
it as the project's own extraction, and every modulator bench simulates it.
Because m copies share one mismatch draw, mismatch on the merged netlist is
pessimistic for the merged devices.

## The model

The model is a real-number SystemVerilog description of the analog core
(model/taufbsd_model.sv) that runs in Icarus with taufbsd_cal unchanged. Each
corner and mismatch sample gets its own parameter file from model/blocks.py,
which measures the blocks on transistors with the extracted integ1: operating
points for the offset of every trim code (the same superposition as the trim
bench) and the resistances, AC runs for the bank capacitances, the OTA gains
and Rg, a .noise run for the input noise, and short transients of the
comparators and the quantizer for their offsets and delays. One call costs
about 15 CPU seconds. model/model.py reads the file, refuses a missing,
unknown, duplicated or garbled entry, and runs the model.

Both integrators are written in the differential half circuit, with the
resistances and capacitances of a side. With q1 = x1 + vg1, the voltage across
C1, and q2, the charge on the second virtual ground over C2:

    C1 dq1/dt = (vin - vg1)/Rin - (vdac + vg1)/Rdac1 - (x2 + vg1)/Rg + ieq
    C2 dq2/dt = (x1 - vg2)/R21 - (vdac + vg2)/Rdac2
    tau1 dx1/dt = A1 (vg1 - vos1) - x1,   tau2 dx2/dt = A2 vg2 - x2

Here vg1 = q1 - x1, vg2 = (q2 - x2 - k vdac)/(1 + k) with k = Cd/C2, and tau
= A/(2 pi fu) for each OTA's measured gain A and unity-gain frequency fu. The
network is linear between clock edges, so each of the 16 substeps of a clock
is stepped exactly by its matrix exponential. The DAC changes dac_delay after
the falling edge, the comparator samples x2 against its offset at the rising
edge, and the rcmeter's replica trips at the first rising edge past vcm plus
its comparator's offset. During the calibration short Rin is the replica path
and Rg's far end sits on csh (x2 drops out of the first equation). ieq holds
the trim current and every resistor and DAC mismatch. It is solved from the
measured conversion offset of each code, so conversion reproduces the offset
table exactly and the short differs from it only by the OTA offset through
the other input resistance. The input noise is a seeded normal source held for
a clock, sized so that its in-band density equals the .noise figure. It is an
estimate.

The model leaves out slew rate, swing limits and distortion of the OTAs,
ota2's offset, the comparator's noise, hysteresis and regeneration time, and
the logic's own output delays. Its figures come from long records: the sndr
bench runs the RC tune by the logic and then eight 65,536-cycle records at
tone phases 0 to 315 degrees and holds the worst, and the cal bench runs the
whole calibration at every corner and sample and prints the conversion offset
left at the chosen code, with the comparator offset that Rg carries into
conversion, and the time from the rise of cal_en to cal_done. The modulator
bench runs the model at +0.25 FS for 65,536 cycles beside the transistors'
400-cycle count, and sndr_tr prints the model's figure for its own two
records.

Note that with Rg in the loop its DC gain is finite. A DC input under about
0.2 mV locks the density at 0.5, and inputs up to about 0.7 mV read low by up
to 0.3 mV (model, nominal parameters, 32,768-cycle counts). This is why the
calibration moves Rg's far end to csh during the short.

## The logic and its flow

The logic bench runs taufbsd_cal in Icarus around the model with the nominal
parameters (tests/cases/model_params_nominal.txt, written by model/nominal.py
from design/loop.py). The offset suite calibrates offsets of both signs at
trim steps of 0.58, 0.65 and 0.72 mV with full 8192-cycle counts, tunes the
RC on the model's rcmeter and checks each landing code against the offset
table and the count threshold. The sequence suite uses 64-cycle counts for the
schedule, the RC table, glitches, aborts in every step and reset during a
calibration. Only the cases that need an exact count (the threshold and the
RC table) replace dout or rcm_trip with a bench source.

flow/run.sh puts taufbsd_cal through the stock OpenROAD flow for ihp-sg13g2 at
128 MHz with the kit's slow and fast Liberty, a 5% derate and the flow's hold
repair, with all of the flow's work in the run folder. It then times the
routed and extracted block with one corner's Liberty loaded at a time, and the
flow bench prints the routing violations and the worst setup and hold slack
over both corners.

## Benches and CPU time

CI prints the CPU minutes of every bench from the logs of signoff's runs (the
`cpu_s` that each command bench prints for its own simulations, and the
analysis time that each plain deck prints at its end), and the budget's count,
in which every transistor modulator cycle counts 0.7 s whatever the machine's
speed and every other bench its measured CPU. A count over the budget of 180
minutes fails CI unless `signoff/pending` lists the row ci_time, in which case
it is printed as a listed miss. The table gives the CI run of 0adc0bf on 8
cores (5,514 s of wall time).

| Configuration | Bench | Rows | Runs | Modulator cycles | CPU minutes, measured | CPU minutes, counted |
|---|---|---|---|---|---|---|
| integ1 | loop1 | ota1_ugf, extracted layout | 5 | | 0.8 | 0.8 |
| taufbsd | offset | offset_untrimmed | 40 | | 1.0 | 1.0 |
| taufbsd | trim | trim_step_min, trim_step_max, trim_monotonic | 44 | | 6.6 | 6.6 |
| taufbsd | loop1, loop2 | ota1_*, ota2_* | 8 | | 1.0 | 1.0 |
| taufbsd | modulator | startup, dc_transfer, model_agreement, power, dc_trim_codes | 4 | 7,179 | 189.5 | 83.8 |
| taufbsd | sndr_tr | sndr_transistor (two records in parallel) | 1 | 5,056 | 144.0 | 59.0 |
| taufbsd | sndr | sndr, sndr_stretch (block benches, then the model) | 4 | | 9.0 | 9.0 |
| taufbsd | cal | offset_trimmed, cal_time (block benches, then the model with the logic) | 40 | | 19.7 | 19.7 |
| taufbsd | flow | flow_drc, flow_setup, flow_hold | 1 | | 5.4 | 5.4 |
| taufbsd | logic, reset | logic_bench, logic_reset | 2 | | 3.5 (the reset test prints none) | 3.5 |
| | | | | 12,235 | 380.5 | 189.8 |

A modulator cycle cost 1.56 to 1.60 s in that run, against 1.16 to 1.27 s in
the CI run of c2cf36c (264.3 minutes measured, 179.8 counted), and the benches
counted at their measured CPU ran about 40% slower, so the count went over
180. The circuit did not cause it. 400 modulator cycles at tt on the extracted
integ1 before and after the Rz change, run side by side, took 899.6 and 912.8
s of CPU with 33,070 and 33,090 time points (scratch runs of the modulator
deck). On a 2-core machine the check would take about 190 minutes of wall
time, over the 120 minutes that CI may take, so the row ci_time stays on the
pending list. The planted faults rerun their rows in signoff's own copies of
the project, which the sum does not reach (the trim fault draws and extracts
integ1 again and reruns the trim rows at four corners, the model fault reruns
the sndr bench at four corners, the logic fault the logic bench, and the
layout fault LVS).

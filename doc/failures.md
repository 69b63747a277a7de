# Design failures

Each entry gives what went wrong in a block or bench, why, and what was changed.
Figures come from schematic runs at the typical corner unless the entry says
otherwise.

## ota1 common-mode loop with 10 to 45 degrees of margin

The first ota1 showed a common-mode phase margin between 10 and 45 degrees at
the cms1/cmf1 break. The tail transistor has little headroom at 1.08 V, so its
output conductance is high, and a common-mode swing coupled through C1 back to
the inputs closed a positive loop inside the OTA. With an ideal tail the margin
was 73 degrees. We added a branch (xmx, xcx, xrx in ota1) that AC-couples the
tail swing above about 1 MHz into the CMFB mirror. The margin is now 59 to 67
degrees over the corners (loop1, schematic).

## ota1 latched at power-up

The fixed part of the first-stage PMOS load carried more than half of the tail
current, so the CMFB could not pull the outputs back and the OTA latched. The
fixed part is now about 70% of half the tail, and the tail and its mirrors share
L = 2 um.

## Trim steps spread from 0.53 to 0.72 mV

The binary groups of the trim DAC first used different finger widths, and the
narrow-width effect of the smaller groups moved their current away from the
binary ratio. Every group and the reference now use 2 um fingers, and the
nominal steps are 0.649 to 0.652 mV at tt (trim bench, schematic).

## DAC added to the input instead of subtracting

The first integ1 connected d1p to the p-side virtual ground, so the feedback
added to the input and the loop ran away. Rdac1 is now crossed (d1p to the
n-side virtual ground).

## Whole-modulator runs at 2 to 5 s a clock cycle

The first whole-modulator transient took about 5 s a cycle with gear and
reltol = 1e-4, and twice the time points of the same circuit without the logic.
ngspice drops trtol to 1 once any XSPICE device is present, so every deck with
the co-simulated logic now sets xtrtol = 7 (the configuration's [spice] init),
and the modulator decks use reltol = 1e-3. A 60-cycle run at tt then took about
1.5 s a cycle (schematic, with the logic idle).

## Timestep too small in the modulator runs

To go faster still we loosened chgtol to 1e-13 and abstol to 1e-10. A 260-cycle
run at 0.75 of full scale gave the same ones density as the tight settings, but
in the first full run 8 of 9 dc runs then stopped with "timestep too small" at
random times. Probing one failure showed the solver taking a 141 ps step across
a flip of the quantizer's SR latch and then failing to converge. A charge
tolerance of 0.1 pC is far larger than the charge on a femtofarad latch node, so
truncation-error control was in effect off for the logic nodes. chgtol is back
at its default. The bias block also decouples its mirror gates with 1 pF each
after one failure at the ibias node, and the decks use gear with itl4 = 40 and
a 1e12 ohm shunt that gives the bank plates behind open switches a DC path.

## Start-up misses 2 us because of comparator kickback

The startup bench takes the last instant at which either integrator output
common mode is more than 20 mV from 0.6 V. At tt both common modes are within
12 mV of 0.6 V by the end of the ramp, yet the StrongARM input kicks the x2
common mode by up to 28 mV for a moment every clock cycle, so the last crossing
is near the end of the run and the figure reads 2.78 us (startup bench, tt,
schematic). The fix is in the quantizer (input isolation or a preamplifier to
keep the kickback off x2) and is not made yet. The row stands on the pending
list.

## Transistor SNDR ran without the logic

The first CI run printed 48.3 dB for the transistor SNDR, but that run is void.
The command bench wrote its own decks and inlined the modulator fixture, whose
nested include of the logic kept a literal $ROOT in the co-simulation path, so
Icarus never loaded ("Unable to open input file") and every logic output sat at
half the supply: both integrators were held half in reset and the rc code read
as 0. The bench only failed on lines containing "rror", which that message
lacks. It now inlines every $ROOT include as signoff does, links the logic into
each run folder (ngspice lowercases the co-simulation path), and fails on
"Unable to open", on a co-simulation port mismatch and on "timestep too small".

## Quantizer, second integrator and DAC

- The StrongARM first drove its SR latch straight from the latch nodes. That
  load changes with the stored bit, so a 1 mV input kept the previous decision.
  Inverters now buffer the latch nodes into a NOR SR latch.
- At ss_cold the StrongARM took 1.10 ns at 1 mV, because minimum-length devices
  here have a higher threshold (0.53 V at 0.13 um against 0.42 V at 0.3 um). The
  input pair and the NMOS latch now use L = 0.3 um and a wider pair.
- ota2 had 41 degrees of common-mode margin, for the same reason as ota1. Its
  tail and bias now use L = 2 um, with a separate diode for the output sinks.
- The CMFB of ota2 left 27 to 38 mV of output common-mode offset. The fixed
  first-stage loads were widened, which brings it within 13 mV.
- With NMOS reset switches, integ2 had a stable state in reset with both
  outputs near ground and the input pair cut off. The reset switches are PMOS
  only in both integrators now.
- The DAC's NMOS switch reached 204 ohm at ss_cold and is now 36 um wide.

## ota1 common-mode margin read 424 degrees

After the loop bench took its bias from the bias block, the common-mode margin
of ota1 read 424 degrees and would have passed. The servo's input sources rode
on the bias block's vcm node, so that node moved with the probe and the
unwrapped phase wound a full turn. The bench sources now have their own vcm,
the bias block's vcm feeds only the integrator, and the loop-gain script folds
every margin into -180 to 180 degrees, with a test.

## ota1 crossover fell after the bias mirrors were mended

With the cascoded bias mirrors (below) ota1 no longer got 16% more than its
drawn current, and its ss_hot crossover fell from 618 to 534 MHz with no change
to the OTA. A larger Rz made it worse, because the Rz zero sits below the
crossover and the ff_cold margin at rc code 0 is set by the output pole. The
output sinks went from 136 to 160 um and Cc from 15 to 15.5 um, which gives
575.8 MHz and 61.8 degrees at worst over the corners and both rc extremes
(loop1, schematic).

## Bias mirrors ran 6 to 25% high

Each mirror's drain sat far from its diode's, so the trim reference ran 9.6 to
25.4% high and the OTA biases 5.7 to 25% high over the corners, and the trim
and offset benches hid it by forcing ideal currents. Every mirror is now a
wide-swing cascode biased from a resistor in its reference leg, the trim
reference and its mirrors use L = 30 um, and the trim, offset and loop benches
take their currents from the bias block through the ibias pin. The ratio
errors are now -0.05 to -0.23% for the trim mirror and -0.30 to -0.72% for the
OTA mirrors, with a trim-mirror sigma of 0.27 to 0.37% over 10 samples (bias
bench, schematic).

## Start-up still misses 2 us, now because of the calibration short

The modulator bench overlaps the start-up window with the RC tune and drops
cal_en 440 cycles after raising it. Both common modes settle within 5 mV of
their final values 0.37 to 0.49 us after the ramp, but the logic enters the
calibration short as soon as the tune ends (280 to 383 cycles after cal_en),
and calsh with intrst pulls the x1 common mode down by 23 to 31 mV and x2 by 31
to 47 mV. The abort adds another step of up to 20 mV. The last excursion comes
just after the abort, so the figure reads 3.25 to 3.60 us (modulator bench,
four corners, schematic). No bench timing avoids it while a finished tune
always enters the short. The candidate fixes are a logic change that lets a
fall of cal_en during the tune finish the tune without the short, or switches
that inject less common-mode charge. Neither is made yet.

## Input network HD3 at -68.5 dBc with slow devices and cold

The new input_hd3 bench reads -84 dBc at tt but -68.5 dBc at ss_cold and -67.0
dBc with ss devices, bcs passives, 1.08 V and -30 C, against -70 dBc. With the
pin switches replaced by a short the same run reads -91.6 dBc, and with the
switches twice as wide -69.5 dBc, because their junctions sit on the signal
side of Rin and draw a nonlinear current that never reaches the integrator.
The planned fix moves the switch to the virtual-ground end of Rin, where it sees
no signal swing, with a 10 kohm replica to vcm for the calibration. It is not
made yet.

## First layout of integ1 lost 16% of crossover

The first cut of the layout ran every net to one bank of vertical spines on
the right. vgp carried 927 um of wire (about 340 fF), x1p and x1n coupled 118
fF to each other, the crossover fell to 484 MHz and the common-mode margin to
28 degrees. The long resistors now lie flat and grouped by block, the loop nets
get tracks with empty neighbours, each spine sits near its pins, and Metal3
and Metal4 are 0.2 um wide. The extracted crossover is 524 MHz at ss_hot
against 576 MHz on the schematic.

## No operating point on the extracted integ1 at ss_cold

Magic leaves each rppd body as a net that holds only capacitance, so loop1 on
the extracted netlist found no operating point at ss_cold (outputs at 0 and
1.06 V). Every extracted bench runs with rshunt = 1e12.

## Merged fingers lost their fringe capacitance

Magic extracts every finger as its own device, so the extracted integ1 held 654
PSP transistors against 103 in the schematic and a modulator cycle cost 1.66 s
of CPU against 0.46 s. The first merge summed w and ng, which keeps the current
exact, but the kit writes the outer fringe capacitance as cfrw/ng, so a merged
device kept the fringe of one finger, and loop1 read 582 instead of 524 MHz at
ss_hot. The merge now writes m copies of one finger, which matches Magic's
netlist to about 1e-9 in current and capacitance and costs 0.49 s a cycle. Note
that m copies share one mismatch draw, so mismatch rows on the merged netlist
are pessimistic (offset sigma 1.1 mV at tt against 0.6 mV on the schematic).

## Modulator stopped on its time step with the extracted integ1

With the extracted integ1 the modulator run stopped with "timestep too small"
at tt (0.82 us, during the supply ramp) and at ss_hot (3.4 us) at reltol = 2e-3,
and at ss_hot also with a maximum step of 0.25 ns. At reltol = 1e-3 both runs
complete. The bench now runs at 1e-3, which costs about 25% more CPU, and runs
once more at 5e-4 if it still stops, saying so in its log.

## Transistor SNDR fell by 3 dB with the extracted integ1

sndr_tr read 58.38 dB with the schematic integ1 and 55.24 dB with the extracted
one, beside 58.65 dB for the ideal loop on the same two records (signoff sim of
sndr_tr at tt). The row of 54 dB still holds. We first suspected Rg, whose four
long rppd units carry about 36 fF on each node between them. A scratch AC run
at tt (not committed) compared the path from x2 through Rg with the path from
the input through Rin into the same integrator. Rg lags by 13.7 ns on the
extracted integ1 against 7.5 ns on the schematic, 6.2 degrees against 3.4 at
1.25 MHz. A scratch behavioral run (the loop of design/loop.py with a
first-order lag of 1.75 periods in the resonator path and both integrators'
leak, four 16,384-cycle records, not committed) read within 0.5 dB of the ideal
loop, so Rg does not explain 3 dB. Most of the loss is the simulator's. The
same sndr_tr on the same extracted integ1 with reltol = 2.5e-4 instead of 1e-3
read 57.51 dB (scratch copy of the bench, tt, 7,601 s of CPU for 5,176 cycles,
1.47 s a cycle). The CI bench keeps 1e-3, because the tighter tolerance would
cost about 125 CPU minutes, and its figure is therefore pessimistic by about
2.3 dB on this netlist. The next round's circuit (more ota1 gain, moved pin
switch, common-centroid C1) read 59.0 dB at 1e-3 in the CI run of ad073e8,
beside 58.65 dB for the ideal loop on the same records.

## Pin switch moved off the signal side of Rin

The pin switches sat between the input pins and Rin. At ss devices, -30 C and
1.08 V neither half of the transmission gate had much overdrive at the ends of
the swing, so its resistance moved with the signal and HD3 reached -67 dBc
against -70 dBc. A switch right at the virtual ground did not work either. A
20/40 um gate spread Rtot by several percent over the corners (115 to 645
ohm), and one wide enough for 30 ohm put about 3 pF on the virtual ground and
cost loop1 its margin. We moved each switch to a node 3.5 resistor units (2.9
kohm) from the virtual ground, where the swing is about 36 mV, and joined the
10 kohm calibration replica to the same node. The switch is 2.5 times wider
(10.7 ohm at tt, 26.8 ohm worst). HD3 now reads -76.9 dBc at ss_cold and -78.6
dBc at the slow, cold, bcs crossing (input_hd3 and make crossed, extracted),
and what is left comes from the switch capacitance at that node. Rb still
costs loop1 about 3% of crossover on the extracted integ1 (509.0 MHz at
ss_hot, against 524.1 MHz before).

## Pin switch 1.9 ohm over its budget

Read as drop over current at the full-scale node, the 400/800 um pin switch
was 31.9 ohm at ss_cold and at the slow, cold, bcs crossing, against 30 ohm.
The earlier reading of 26.8 ohm was wrong, because the bench's test current
moved the node and the gate's nonlinearity entered an incremental figure. We
widened the pin switch and its replica twin to 450/900 um (45 and 90 fingers).
switch_ron now reads 28.3 ohm at ss_cold and at the crossing, 11.1 ohm at tt
(extracted integ1). The extra switch capacitance left loop1 where it was
(532.3 MHz at ss_hot and 56.25 deg at ss_cold, `signoff sim
signoff/integ1.toml loop1`, extracted), and input HD3 moved from -76.9 to
-75.9 dBc at ss_cold (make input-hd3), inside -70 dBc.

## Quantizer register 166 to 168 ps after the falling edge

The register missed its 150 ps budget at ss_cold, ss_hot and at ss with bcs
passives (quant bench, schematic). The slave's PMOS pass gates waited for
clki, two inverters after the clock, and the rising output had to overcome the
keeper through a 3 um driver into the DAC buffers. The PMOS pass gates now take
clk itself, the NMOS pass gates and the master's output inverters are twice as
wide, the keeper is half its size and the drivers have 6 um PMOS. The register
settles 106 ps after the edge at the slow corners and 71 ps at tt. The clock
load grew from 27 to 39 fF, and the comparator's offset and kickback did not
change (scratch register bench, ten mismatch seeds at tt).

## ota1 DC gain of 42.6 to 48.3 dB

The input pair sets about 88% of the first-stage output conductance, the
sg13_lv NMOS gives an intrinsic gain of only 17 to 30 even at L = 2 um, and a
cascode does not fit at 1.08 V. We added a cross-coupled PMOS pair (3/0.3 um)
that cancels 62 to 76% of that conductance, took its 13 uA off the fixed loads
and raised Cc from 15.5 to 16.3 um square. The gain is now 50.9 to 60.6 dB
(scratch bench with the R21 and C1 loads, schematic) and the extracted loop1
moved by less than 1.4 MHz and 1.1 degrees. The common-mode margin rose by 6
degrees and the untrimmed offset sigma by about 0.5 mV. 60 dB at ss_hot would
need a cascoded sink, which costs 3.6 degrees of margin that the loop does not
have, so the budget stays missed at four corners. design/budgets.py puts the
SNDR cost of even the old 42.6 dB at about 0.3 dB, and the modulator bench
measures the DC error that the gain leaves.

## Unit C1 array cost 10% of loop1 crossover

The common-centroid C1 drawn from 63 fF units put p and n units in every row,
so each row's wiring channel ran vgp, vgn, x1fp and x1fn side by side across
200 um. Extracted vgp rose from 92 to 220 fF and x1fp from 53 to 177 fF, with
63 fF between vgp and vgn, and loop1 fell to 454.7 MHz at ss_hot. We now draw
four one-side rows (p n n p), with the fixed units split 13/12 and 14/11 so
that every group keeps its centroid, and the resistors that end on a virtual
ground sit next to C1. This also removed a 226 um track that only vgn had.
Wiring fell to 173 fF on vgp and 124 fF on x1fp, and loop1 reached 495.0 MHz
(extracted, ss_hot). The rest came from ota1 (next note).

## No fixed Rz met both ss_hot and ff_cold with wcs passives

With the unit C1 array the extracted loop needed about 4% more crossover at
ss_hot. Any rppd Rz and Cc that gave 525 MHz left the ff_cold_wcs crossing at
rc code 0 with 53 to 54 degrees of margin (Rz 4.5 um and Cc 16.3 um gave 524.9
MHz and 53.1 degrees). We placed a short NMOS (1/0.13 um, gate at vdd) across
each Rz. It is nearly off at 1.08 V and brings Rz down by about 20% at ff_cold
and 1.32 V. Rz became 4.7 um and Cc 17 um square. loop1 then read 532.2 MHz at
ss_hot, at least 56.3 degrees at every locked corner, at least 59.9 degrees at
the crossings and at least 58.1 degrees in common mode (extracted). ss_cold at
rc code 0 now limits the margin.

## Start-up: the calibration short moved vcm (third attempt)

The replicas tied the input network to the on-chip vcm (10 kohm and 10 pF
from the bias block), which is also the CMFB reference of both integrators.
The replica switches' charge moved vcm by -26 mV at calsh rise and -17 mV at
the abort, and during the short the virtual grounds' common mode pulled it,
so both CMFBs passed every step to x1 and x2 (scratch modulator deck, tt and
ss_hot). The replicas now meet at their own node csh, so the short ties the
two sides to each other, and calshd and calshbb are driven side by side so the
n and p charges cancel (162 fC on the virtual grounds became under 20 fC). On
the earlier input network this read 0.54 us at tt and 0.52 us at ff_cold
(modulator bench, extracted integ1). For the moved pin switch we added a small
gate that holds csh at vcm between calibrations. That gate undid the fix. At
the abort the replica switches leave about 150 fC on csh, the gate passes it
to vcm (+15 mV at tt, +5 mV at ff_cold), both common modes follow, and
start-up reads 3.60 us at tt and 3.50 us at ff_cold (review run of the
modulator deck, extracted integ1), and 3.62, 3.66, 3.67 and 2.20 us at tt,
ss_cold, ss_hot and ff_cold in the CI run of ad073e8. A normal calibration end drops calsh the
same way, so cal_done rises about 20 cycles before the common modes are
within 5 mV. The next step is to leave csh floating, so that the charge the
switches leave at opening is taken back at the next close. This was the third
recorded attempt, and the row stays on the pending list.

## Start-up: the short's edges (fourth attempt)

Left floating, csh takes back at the next close the charge that the replica
switches leave on it, and the tt and ff_cold modulator runs started up in
0.54 and 0.47 us (signoff sim of the modulator bench, extracted integ1).
ss_cold and ss_hot still read 3.48 us. At the abort the 5 pF of switch gates
on calshd and calshbb moved within a few ns at ss, so x1's common mode dipped
by 6.1 to 6.5 mV one cycle later, just as the next decision sampled it, and
recovered a cycle after that. With both edges driven hard the release was
clean, but the engaging edge, which comes with the integrator reset, then
overshot by 6 to 8 mV one cycle later. The release edge is now driven hard
(16 and 32 um) and the engaging edge stays as it was. Scratch runs of the
modulator deck over the first 720 cycles read 0.54, 0.34, 0.48 and 0.47 us at
tt, ss_cold, ss_hot and ff_cold, with x1's common mode within -2.9 to +4.5 mV
of its final value around the tune and the abort.

## Second integrator reset stepped x2 by 5 mV

When the PMOS reset switches of integ2 open they leave charge on its virtual
grounds, which raised their common mode by 25 mV, and ota2 passed about a
fifth of any input common-mode step to its outputs (+5.1 mV on x2 at ss_hot,
scratch modulator deck). Half-size dummies now turn on just after the
switches open and take the charge back, and ota2's CMFB-controlled load
carries about 40% of the first-stage current, with larger sense capacitors.
ota2 now passes 0.09 to 0.16 of an input common-mode step, and loop2 keeps
74.6 to 76.6 degrees and a common-mode margin of 56.4 to 59.6 degrees.

## Logic flow: clock root over the fanout limit

With CTS_BUF_DISTANCE at 100 um on this small block, the clock tree's root
buffer drove all 16 leaf buffers, a fanout of 16 against the kit's limit of 8.
No slack figure showed it, only the fanout check in the timing log of each
corner. The tree builder counts that distance in whole wire segments of 18.9
um. At 40 um the tree has four buffer levels and no fanout violation (flow
bench, 0.723 ns setup and 0.131 ns hold slack).

## Logic flow: two revisions of the cell Liberty

The flow's platform folder carries an older revision of the standard-cell
Liberty than the kit, with other footprints and pin capacitances. The flow now
reads the slow, fast and typical Liberty from the kit, so the flow's repair and
the timing sessions of each corner see the same cells.

## Logic flow: an empty router report when clean

The router writes an empty violation report when there is nothing to report,
so an empty file alone cannot tell a clean route from a missing one. meas/flow.py
cross-checks the count against the router's own metric and fails when they
disagree.

## Calibration search biased by the resonator's dead zone

The first cal runs on the model landed up to 0.69 mV from zero at a tt
mismatch sample, against a window of -0.28 to +0.37 mV that the search
threshold should give. Rg makes the loop's DC gain finite, so the mean of x2
can take up a small DC input through Rg and the density locks at 0.5. On the
nominal parameters the model read 0.6 mV as 0.46 mV and inputs up to about
0.2 mV as zero, and a sweep of the untrimmed offset moved the search's
switching point from 0.366 mV to about 0.55 mV. With Rg removed in the same
sweep it switched at the threshold. Rg's far end first opened during the
short. The review of that change (RG1 to RG4 in the design review) found
that the search then missed the OTA offset's current through Rg, so Rg's far
end now moves from x2 to csh during the short, and that an integer count of
at most 4096 + 3 switches near 3.5 counts, so the margin is now 2 ones. The
cal bench then read 0.003 to 0.509 mV over the four corners and ten samples
each (model on block parameters from the extracted integ1, signoff sim of the
cal bench). The largest is a 0.73 mV step at ss_hot landing at its bottom
edge with 0.07 mV of comparator offset through Rg, which the search cannot
see. The drawn integ1 passed DRC, LVS and loop1 again (532.3 MHz at ss_hot).

## Logic bench stopped on a failed check

When the logic bench moved onto the model, its testbench ended with $fatal
whenever a check failed, so the planted logic fault (a count of exactly the
limit rejecting the trial bit) made the bench exit with an error and print no
usable figure, and signoff could not count the fault as caught (CI run of
8447317, every specification row met). The testbench now stops with an error
only when a suite ran no check at all, and a failed check is printed as the
row's figure (failures = 1 on a patched copy of the logic, with the bench's
own commands).

## First loop at 491 MHz at ff, 1.32 V, 85 C

The NMOS across each Rz (the fix of the note on fixed Rz above) has its gate
on vdd, so it conducts at 1.32 V whatever the temperature. At ff, 1.32 V and
85 C with bcs passives and rc code 7, where the OTA's gm is lowest and C1
largest, the first loop crossed at 491.2 MHz (`signoff sim
signoff/integ1.toml loop1 --corner ff_hot`, extracted). The locked corners
meet 85 C only at 1.08 V, and `make crossed` ran ff at 85 C only at 1.08 V,
so no bench had run that case. A scratch scan of loop1 at every crossing of
1.08/1.32 V with -30/85 C (tt typical, ss wcs, ff bcs passives) and rc codes
0, 1, 3, 6 and 7 found 491.2 MHz there and at least 56.3 deg of margin
(ss_cold, rc code 0) at the codes that the tune picks, extracted.

Attempts, each on the extracted integ1 unless it says otherwise:

1. Removing the NMOS, with the rppd Rz kept, gave 524.0 MHz at that case but
   52.4 deg at ff, 1.32 V, -30 C with wcs passives and rc code 0 (drawn and
   extracted again, scratch scan).
2. A fixed gate voltage on the NMOS, from an ideal source in scratch runs of
   the old netlist, removed the supply dependence but not the fault. The NMOS
   lowered the crossover by 8.6% cold and 7.6% hot alike, so 1.0 to 1.08 V
   cost the cold margin (53.9 deg at ss, 1.32 V, -30 C, rc code 0) and 1.2 V
   cost the hot crossover (501 MHz at ff, 1.08 V, 85 C, rc code 7).
3. A fixed rppd Rz of 3.5 um left 455 to 483 MHz hot at rc code 7, and one of
   6 um left 39.8 to 52.1 deg cold at rc code 0 (scratch runs, NMOS removed).

Rz needs a positive temperature coefficient, not a supply dependence. It is
now a silicided poly strip (rsil, 0.5/45 um, +3100 ppm/K) with no NMOS. In
scratch runs on the old netlist, 40 um left 516 MHz at worst and 46.5 um
left 57.1 deg at ss, 1.32 V, 85 C. Drawn and extracted, 43 um read 524.2 MHz and
62.2 deg at worst and 45 um read 535.6 MHz and 61.5 deg, over the same scan
with ff, 1.32 V, -30 C, wcs passives added. `make loop1-crossings` now runs
loop1 at the four locked corners and the nine crossings that they miss.
signoff/integ1.toml holds ota1_ugf at ff, 1.32 V and 85 C as well.

## CI budget count over 180 minutes on a slower day

The CI run of 0adc0bf passed every row and fault, but its CPU summary
counted 189.8 minutes against the budget of 180 and .ci/run ended with
status 1. The count takes every bench but the transistor modulator at its
measured CPU, and that day the machine ran those benches about 40% slower
than in the run of c2cf36c (179.8 counted). Side by side, 400 modulator
cycles on the circuit before and after the Rz change cost 899.6 and 912.8 s,
so the circuit did not cause it. The budget is the figure of the pending row
ci_time, so the summary now prints a count over the budget as a listed miss
when that row is there, and still fails CI when it is not. The datasheet's
calibration plot also expected a seventh code event, which a search whose
last trial bit is kept never writes. It now expects six.


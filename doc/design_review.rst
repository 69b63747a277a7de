Design review
=============

The architecture was reviewed before design work by working concrete cases through it.
Each row gives the failing case, its severity, the fix now in the design, and the
test or run that covers it. Rows marked *not built yet* name the part whose
description carries the rule until it lands. The second table holds the cases of
a later review of the same architecture.

.. list-table:: First review
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The binary search ran on two's-complement bits from 000000. A sample at
       -6 mV kept bit 5 (c = -32) and then every later bit, ending at c = -1
       with -6.3 mV left.
     - serious
     - The search runs on the offset-binary code u = c + 32 from 100000, trim[5:0]
       carries u to the trim DAC, and trim_code is u with bit 5 inverted.
     - Logic bench cases at -15, -6, -0.2, +0.2, +6 and +15 mV (pytest
       test_logic). The trim bench sweeps c from -32 to 31 in signed order.
   * - DR2
     - A bare StrongARM precharges at the falling edge, so a rising-edge flop
       never saw the crossing, the count saturated and the table picked code 0.
     - serious
     - The rcmeter uses the strongarm cell with its SR latch, which holds the
       decision for the whole cycle, and its clock is gated by rcm_run.
     - Every whole-modulator bench runs the RC tune on the transistor rcmeter
       and prints the code. The rcmeter bench records the crossing times.
   * - DR3
     - The CMFB sense resistors sat on the OTA side of the differential break,
       so the common-mode loop stayed closed during the probe and a CMFB with
       20 degrees of margin would pass.
     - serious
     - A second break between the CMFB sense midpoint and the CMFB amplifier
       input (cms1/cmf1, cms2/cmf2), brought out as ports.
     - loop1 and loop2 read the common-mode margin at that break.
   * - DR4
     - No SNDR run raised cal_en, so rc stayed at its reset value, which costs
       3 to 5 dB at ff_cold and ss_hot.
     - serious
     - rc resets to 3, and every SNDR record and whole-modulator bench first
       runs the RC tune.
     - sndr_tr and the modulator bench print the rc code they used.
   * - DR5
     - With one charging direction a 20 mV comparator offset moves the
       crossing by 12%, about two bank codes.
     - serious
     - rcm_dir swaps the charging direction and the start level, and the logic
       adds two counts each way.
     - The logic bench checks the direction sequence. The rcmeter bench records
       the crossing in both directions.
   * - DR6
     - Shorting the pins made the search null Vos(1/Rin + 1/Rdac1) while
       conversion needs Vos(1/Rtot + 1/Rdac1), leaving 0.39 mV at 7.5 mV of
       OTA offset.
     - serious
     - Pin switches open during calibration and calsh ties Rin's outer ends to
       vcm through 500 ohm rppd replicas of the source.
     - integ1 holds the switches and replicas. make trim-modes records the
       trim step in both modes (ratio 99.7 to 100.2% over the corners,
       schematic).
   * - DR7
     - The start-up bench stopped 0.78 us after the ramp and judged only common
       mode, so a loop railed differentially would pass.
     - serious
     - Run 2 us and 100 cycles after the ramp, measure against 0.6 V, and
       require a dout density of 0.5 +/- 0.05 over the last 100 cycles.
     - The modulator bench at every corner (its start-up window is the one of FC4).
   * - DR8
     - One 2048-cycle record scatters by about +/-1.5 dB against a margin of
       1 to 1.5 dB.
     - serious
     - Pool two records at tone phases 0 and 90 degrees, run in parallel.
     - sndr_tr pools the two records.
   * - DR9
     - Full per-sample benches and faults on long rows pushed the check to 360
       CPU minutes.
     - serious
     - Per sample only the benches that mismatch moves, trim by superposition,
       faults on short rows.
     - CI prints each bench's CPU minutes, their sum and its wall time. The
       README table carries them.
   * - DR10
     - Bank switch parasitics drop beta from 0.82 to 0.67 and raise the load.
     - minor
     - ota1 budget raised to 2.3 mA with the parasitics in beta and in the load.
     - loop1 at rc = 0 and rc = 7 at every corner.
   * - DR11
     - A glitch on cal_en after a calibration gave one start cycle and an abort,
       leaving a valid code with cal_done low.
     - minor
     - Start after 4 synchronized high cycles. An abort restores the code and
       cal_done from before.
     - Logic bench cases for glitches of 1 to 3 cycles and for an abort in
       every step.
   * - DR12
     - At ss, 1.08 V and -30 C a minimum-length switch at vcm has almost no
       overdrive, and the locked corners pair ss with wcs passives, hiding it.
     - minor
     - Switches near vcm use L >= 0.5 um.
     - make switch-ron records the on-resistance with ss devices and bcs
       passives. The bank switches miss the 30 ps budget there, which stands
       on the pending list.
   * - DR13
     - The budget used half a nominal step, while the landing step at ss_hot
       can reach 0.80 mV.
     - minor
     - The offset budget uses the landing step (0.57 mV).
     - *Not built yet:* the cal bench with measured per-code trim values of
       each sample (on the pending list).

.. list-table:: Second review
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - cal_en held high after a calibration still reads as "high for 4
       cycles", so logic built to those words restarts at once, and the
       converter is disconnected almost all the time.
     - serious
     - Each rise of cal_en starts one calibration. cal_en must be seen low
       before another can start.
     - Logic bench case that holds cal_en high after completion and checks that
       cal_done and the trim code persist with no restart.

.. list-table:: Review of the revised plan
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FC1
     - A whole-modulator cycle costs 0.72 s of CPU at tt, and the first cut's
       check summed to about 250 CPU minutes before the drawn core, the model
       and the flow, so a 2-core machine could not finish CI in 120 minutes.
     - serious
     - One modulator run a corner, with the start-up window overlapping the RC
       tune, a sinc² read of a short staircase, the trim codes only at tt, and
       a budget of 180 CPU minutes measured bench by bench.
     - CI prints each bench's CPU minutes and their sum.
   * - FC2
     - The plain (1 - z^-1)^2 loop reads 54.9 to 55.0 dB on long records with
       the estimated noise, 1 dB above the row, and two short records scatter
       from 50.6 to 57.4 dB with the phases.
     - serious
     - NTF zeros at +/-1.155 MHz through Rg from x2 into the first virtual
       grounds, coefficients from the optimized NTF (OSR 32, out-of-band gain
       2.5).
     - design/loop.py, and sndr_tr, which prints the ideal NTF's figure for
       the same two records beside the transistor figure.
   * - FC3
     - The bias mirrors ran 12 to 26% high because each mirror's drain sat far
       from its diode's, and the trim bench forced an ideal current, so a
       0.81 mV step at ss_hot was hidden.
     - serious
     - Mirrors with matched drain voltages, and the trim, offset and loop
       benches take their currents from the bias block through the ibias pin.
     - The bias bench at every corner, and the trim rows at every corner and
       sample.
   * - FC4
     - A static CMFB error of 20 to 22 mV on x1 at ff_cold read as never
       settled, and comparator kickback on x2 set the last crossing at tt.
     - serious
     - Each common mode, sampled once a cycle just before the decision, must
       stay within 5 mV of its own final value, which must lie within 30 mV of
       0.6 V.
     - The modulator bench at every corner. The row still misses, because the
       calibration short after the RC tune disturbs both common modes; it
       stands on the pending list.
   * - FC5
     - At zero input the trim codes -32 and 31 put about -/+20 mV on the input
       by design, and the first cut judged them against a nominal step that is
       18% off.
     - serious
     - The modulator run at tt measures T(c) of the first integrator with
       operating points and judges the bitstream against it.
     - The modulator bench at tt.
   * - FC6
     - The dc errors of the first cut were multiples of 2.5 mV, the resolution
       of a 400-cycle count.
     - minor
     - A sinc² read of 127 to 191 cycles.
     - meas/sinc2.py and its tests. The modulator bench.
   * - FC7
     - ota1 had 57.2 degrees at ff_cold and 578 MHz at ss_hot on the
       schematic, and the drawn core adds wiring capacitance at every node.
     - minor
     - A schematic target of 560 MHz and 60 degrees at every corner and both
       rc extremes before drawing.
     - loop1 at every corner and both rc extremes on the schematic, then on
       the extracted integ1 in both configurations.
   * - FC8
     - The RC tune picked codes 0 and 7 at the locked corners and printed only
       the code, so a saturated tune at a crossed corner would pass unseen.
     - minor
     - The modulator bench prints the four crossing counts and the RC error
       left at the chosen code beside the code.
     - The modulator bench at every corner, and the crossed-corner record.
   * - FC9
     - With ss devices, bcs passives, 1.08 V and -30 C the pin switch is 68
       ohm and nearly off at one end of the swing, and no bench measured its
       distortion.
     - minor
     - A bench of the input network with a -6 dBFS 250 kHz tone, HD3 at most
       -70 dBc at that crossing.
     - make input-hd3 and make crossed. HD3 missed with the switch at the pin
       (-67.0 dBc) and holds with the switch moved (table below).
   * - FC10
     - Two 400-cycle counts from different integrator states differ by up to
       5 mV, and rerunning the rcmeter transient per cal sample would cost 30
       CPU minutes.
     - minor
     - The model's agreement density comes from a long record, and the cal
       bench takes the replica's time constant and comparator offset from
       operating points and short AC runs.
     - *Not built yet:* the model and the cal bench (on the pending list).

The pin switch was later moved off the signal side of Rin, which changes the
input network of the plan. Each switch now sits between Ra (8 units of one
825 ohm rppd strip) and Rb (3.5 units, 2.9 kohm), where the swing is about
36 mV at -6 dBFS, and the 10 kohm calibration replica joins the same node
through an equal switch. The change was reviewed in the same way, by working
cases through the changed network on the extracted integ1.

.. list-table:: Review of the moved pin switch
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PS0
     - With the switch at the pin, at ss devices, bcs passives, 1.08 V and
       -30 C its resistance followed the input (68 ohm), and the input network
       gave -67.0 dBc of HD3 against -70 dBc.
     - serious
     - The switch moved to the Ra/Rb node, the replica to the same node. A
       switch right at the virtual ground would load the loop1 feedback
       factor or spread Rtot by several percent over the corners.
     - make input-hd3 and make crossed (-76.9 dBc at ss_cold, -78.6 dBc at
       the slow and cold crossing), trim_modes for DR6.
   * - PS1
     - The switch_ron bench read the pin switch incrementally while the test
       current moved its node by 77 mV, so the gate's nonlinearity entered the
       figure (2.9 ohm at one end at ss_cold). Read as drop over current at
       the full-scale node, the switch is 31.9 ohm at ss_cold against the 30
       ohm budget.
     - minor
     - The bench holds both virtual grounds at vcm and reads drop over current
       at full scale. The pin switch and its replica twin were widened to
       450/900 um, which reads 28.3 ohm at ss_cold and left the extracted
       loop1 figures unchanged.
     - make switch-ron, and loop1 on the extracted integ1.
   * - PS2
     - Rb does not keep the switch node's 7.75 pF off the virtual ground at
       the loop1 crossover. The virtual ground sees 2.9 kohm to an AC ground
       instead of 9.5 kohm, which costs about 10 MHz at ss_hot. The extracted
       crossover reads 506.7 MHz against the 500 MHz row.
     - minor
     - None in the network. The margin was won back in the layout (one-side
       C1 rows, virtual-ground resistors next to C1) and in ota1's
       compensation, which gives 600.2 MHz at ss_hot with the common-centroid
       C1.
     - signoff run of the drawn integ1 (ota1_ugf on the extracted netlist).
   * - PS3
     - The 2 um unit strip has about 4.2% end resistance with its own
       temperature coefficient, so the rcmeter's long 1 um strip no longer
       replicates it. The RC tracking drifts by -0.63% at ss_hot and +0.76% at
       ff_cold.
     - minor
     - None. With the bank step the residual RC error is -3.1% to +3.5%. The
       behavioral loop of design/loop.py with every time constant 4% off
       either way reads 58.19 and 58.31 dB against 58.38 dB (eight 65,536-cycle
       records, scratch run).
     - The modulator bench prints the RC error left at the chosen code.

The calibration short was changed next. The two 10 kohm replicas meet at
their own node csh instead of vcm, with a small gate that holds csh at vcm
between calibrations, and the calsh buffers drive both halves of every short
switch side by side. The change was reviewed on the extracted integ1 with the
modulator deck.

.. list-table:: Review of the calibration short
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CS1
     - At the abort the replica switches leave about 150 fC on csh, and the
       gate that holds csh passes it to vcm, which peaks 15.3 mV high at tt
       and 5.3 mV at ff_cold. Both common modes follow, and start-up reads
       3.60 us at tt and 3.50 us at ff_cold.
     - serious
     - The hold gate is gone and csh floats between calibrations, so the
       charge comes back at the next close. The release edge of the short is
       driven hard, because at ss its slow edge put a 6 mV dip on x1's
       common mode at the next decision.
     - The modulator bench at every corner.
   * - CS2
     - A normal calibration ends by dropping calsh in the same way, so
       cal_done rises 16 cycles later while the common modes are still 12 to
       16 mV off at tt.
     - minor
     - Goes with CS1.
     - Not covered yet. The cal bench of the model will read the common
       modes at cal_done.

The model showed that the resonator's dead zone biased the offset search
(see the design failure notes). Rg's far end was first opened during the
calibration short and then, after this review, moved from x2 to csh there.
The review read the change on the extracted integ1, ran the cal bench at
every corner with ten samples, ran the model with the logic on the block
parameters of single samples, and ran short transistor transients of the
switch and the calsh edges.

.. list-table:: Review of the calibration loop change
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RG1
     - With Rg open the search no longer sees the OTA offset or the
       comparator offset through Rg, which conversion adds at about 1/55 of
       each. On the block parameters of ff_cold sample 5 (comparator offset
       -7.7 mV) with the untrimmed offset moved by +0.29 mV the search landed
       at +0.573 mV, and with a comparator offset of -25 mV (2.5 sigma of the
       plan's 10 mV budget) at ss_hot +0.865 mV.
     - serious
     - During the short Rg's far end moves to csh, so the OTA offset's
       current through Rg is the same in both modes. The comparator offset
       term remains, 0.14 mV at the largest sample offset seen.
     - The cal bench at every corner and sample, with the comparator term
       in the printed residual.
   * - RG2
     - The search kept a trial bit up to +0.415 mV on the nominal
       parameters, because an integer count of at most 4096 + 3 switches
       near 3.5 counts. The window was -0.235 to +0.415 mV, not centred.
     - minor
     - The margin is now 2 ones (switching near 2.5 counts, 0.31 mV), which
       centres the window at the nominal step.
     - The logic bench's offset suite and the cal bench.
   * - RG3
     - The 1/2 um gate reached 16.1 kohm at ss, 1.08 V and -30 C, 3.3% of Rg
       with bcs passives, which moves the NTF zeros to 1.136 MHz. A
       behavioral loop with that resistance read 58.85 dB against 58.38 dB.
     - minor
     - The gate at x2 is 4/8 um.
     - The block benches measure Rg with the switch at vcm.
   * - RG4
     - With Rg open during the short, make trim-modes read a 0.9 to 1.1%
       mode ratio error that the closed loop does not have, because its
       calibration pass saw a different noise gain.
     - minor
     - Goes with RG1.
     - make trim-modes.

.. list-table:: Review of the first loop at the supply crossings
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LG1
     - ff, 1.32 V, 85 C, rc code 7: the first loop crossed at 491.2 MHz,
       because the NMOS across Rz conducted.
     - minor
     - Rz is rsil (0.5/45 um), without the NMOS.
     - make loop1-crossings, and ota1_ugf at ff_hot in signoff/integ1.toml.

# taufbsd datasheet

taufbsd is a second-order, single-bit, continuous-time delta-sigma modulator
for the feedback path of a Cartesian-feedback transmitter, in IHP SG13G2 with
sg13_lv devices only. It converts the I channel of the down-converted feedback
baseband into a 128 MS/s bitstream over a 2 MHz band (oversampling ratio 32).
A start-up calibration, run by its own logic, tunes the integrator time
constants to the clock and trims the input-referred offset to well under 1 mV,
because any offset left in the feedback path reaches the antenna as carrier
leakage.

## Features

- Active-RC loop filter with a resonator (NTF zeros at +/-1.155 MHz) and a
  capacitive DAC that compensates half a clock of loop delay
- 6-bit offset trim by a successive-approximation search on the modulator's
  own output, 0.5 to 0.8 mV a step
- RC tune against the clock over a 3-bit capacitor bank
- Calibration in 393 us, started and aborted by one pin
- Single supply from 1.08 to 1.32 V, -30 to 85 C

## Block diagram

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

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | analog input | Differential baseband, 500 ohm source per side, common mode 0.6 V, full scale +/-0.5 V differential |
| vrefp, vrefn | analog input | DAC references, 0.85 V and 0.35 V. vcm is made on chip as their midpoint |
| ibias | analog input | 10 uA into a diode-connected NMOS |
| clk | input | 128 MHz, 50 ps edges |
| reset | input | Asynchronous, active high. Sets trim code 0 and RC code 3 and holds both integrators in reset |
| cal_en | input | Asynchronous. Each rise starts one calibration once cal_en has been high for 4 synchronized cycles. A fall during calibration aborts it |
| dout | output | Bitstream at 128 MS/s, 1 for a positive input. It changes after the falling clock edge |
| trim_code[5:0] | output | Signed trim code c, two's complement, -32 to 31 |
| cal_done | output | High once a calibration has completed. Low after reset and during calibration |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.08 | 1.2 | 1.32 | V |
| Temperature | -30 | 27 | 85 | C |
| Clock frequency | | 128 | | MHz |
| Clock and input edges | | 50 | | ps |
| Source resistance, each input side | | 500 | | ohm |
| Input common mode | | 0.6 | | V |
| vrefp, vrefn | | 0.85, 0.35 | | V |
| Bias current into ibias | | 10 | | uA |

The process corners of the characterization are tt (1.2 V, 27 C), ss_cold
(1.08 V, -30 C, worst-case passives), ss_hot (1.08 V, 85 C, worst-case
passives) and ff_cold (1.32 V, -30 C, best-case passives).

## Calibration

A calibration starts when cal_en has been high for four clock cycles after a
two-flop synchronizer, so a glitch never starts one, and each rise of cal_en
starts exactly one. It runs these steps:

| Step | What happens | Cycles |
|---|---|---|
| RC tune | The rcmeter charges its replica R C twice from vrefn towards vrefp and twice the other way. The logic sums the four crossing counts, so the comparator offset cancels, and picks the bank code rc[2:0] from a table of seven thresholds | about 350 |
| Short | The pin switches open, the 10 kohm replicas tie the input network to their common node, Rg's far end moves from x2 to the same node, and both integrators are reset | 16 |
| Offset search | Successive approximation on the offset-binary code u = c + 32 from 100000. Each bit: set the trial bit, reset the integrators for 16 cycles, settle 112, count the ones over 8192 cycles, keep the bit if the count is at most 4096 + 2 | 6 x 8320 |
| Release | The short opens, Rg returns to x2, 16 cycles later cal_done rises | 16 |

The whole sequence takes 50,282 cycles, 392.8 us at 128 MHz. The code holds
the offset after trim at the temperature of its calibration. A code kept while
the die moves across the temperature range can leave more than 0.8 mV, so run
a calibration again after a large change of temperature. A fall of cal_en
during the sequence aborts it and restores the trim code and cal_done from
before the calibration. reset wins over everything and leaves trim code 0 and
RC code 3. During the short the modulator still clocks, and dout carries the
search's counts, so the output should be ignored until cal_done rises.

The input-referred trim value of code c is T(c) = (c + 1/2) s with a step s of
0.58 to 0.72 mV over the corners, so the range is about +/-20 mV and no code
gives zero. The search lands within about -0.35 to +0.31 mV of zero at the
nominal step, and the comparator offset adds about 1/55 of itself in
conversion through Rg, which the search cannot see.

## Electrical characteristics

Each figure is the minimum, the typical value (tt, the median over its
mismatch samples where the row has them) and the maximum over the four
corners tt (1.2 V, 27 C), ss_cold (1.08 V, -30 C), ss_hot (1.08 V, 85 C) and
ff_cold (1.32 V, -30 C), with ten fixed-seed mismatch samples a corner where
the row has them. The source says whether a figure comes from the real-number
model (on parameters that the block benches measure on the transistors with
the extracted first integrator), from the transistor circuit with the
extracted first integrator and the other blocks as schematics, or from the
extracted first integrator alone. The table was printed by
`python3 doc/plots.py --table` from the run folders of the CI run of commit
0adc0bf.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Offset after trim, magnitude | calibrated at that corner, 10 samples a corner | 0.005511 | 0.1831 | 0.4162 | mV | model |
| Offset before trim, magnitude | 10 samples a corner | 0.02724 | 1.009 | 2.772 | mV | extracted integ1 |
| Trim step, smallest of 63 |  | 0.5884 | 0.6482 | 0.7094 | mV | extracted integ1 |
| Trim step, largest of 63 |  | 0.5904 | 0.6509 | 0.7146 | mV | extracted integ1 |
| SNDR, -6 dBFS 250 kHz, worst of 8 records | after the RC tune | 57.53 | 57.53 | 57.9 | dB | model |
| SNDR, -6 dBFS 250 kHz, two 2048-cycle records | after the RC tune | 58.1 | 58.1 | 58.1 | dB | transistors |
| DC error, worst of -0.75, 0, +0.75 FS | sinc2 reads | 3.662 | 5.371 | 7.324 | mV | transistors |
| Density at +0.25 FS, transistors against model | input-referred | 0.4272 | 1.236 | 1.236 | mV | transistors and model |
| Calibration time, cal_en to cal_done |  | 392.4 | 392.8 | 393.3 | us | model with the logic |
| Start-up after a 1 us supply ramp |  | 0.3281 | 0.5391 | 0.5391 | us | transistors |
| Power, every pin | 1.2 V, 27 C | 3.726 | 3.726 | 3.726 | mW | transistors |
| First loop unity-gain frequency | rc codes 0 and 7 | 589.5 | 589.5 | 635.8 | MHz | extracted integ1 |
| First loop phase margin | rc codes 0 and 7 | 62.6 | 67.33 | 67.33 | deg | extracted integ1 |
| Second loop phase margin | rc codes 0 and 7 | 74.59 | 75.2 | 76.64 | deg | schematic |

The first-loop rows take the worse of rc codes 0 and 7 at each of the four
corners. At ff, 1.32 V and 85 C with best-case passives the first loop reads
545.2 MHz and 70.8 deg (signoff/integ1.toml in the same run). Over the nine
other crossings of 1.08 and 1.32 V with -30 and 85 C (tt with typical, ss
with worst-case and ff with best-case passives), `make loop1-crossings` reads
at least 535.6 MHz (ff, 1.08 V, 85 C) and 61.9 deg (ss, 1.32 V, 85 C) on the
extracted integ1 at the same rc codes.

## Typical performance curves

The curves were drawn by `python3 doc/plots.py` from the run folders of the
CI run of commit 0adc0bf. The SNDR against input level and the model's DC
transfer are model runs that the script makes itself on the block parameters
of that run's sndr bench at tt. Each plot names its source.

![Output spectrum](spectrum.png)

![SNDR against input level](sndr_level.png)

![DC transfer error](dc_transfer.png)

![Trim transfer](trim_transfer.png)

![Loop gain](loop_gain.png)

![Calibration trajectory](cal_trajectory.png)

## Layout

![Layout of the first integrator](integ1_layout.png)

The first integrator is drawn by layout/integ1.py with the kit's PCells:
ota1 with its common-centroid input quad, the trim array of 95 PMOS units,
the input and DAC resistors from one 825 ohm unit strip, the four Rg units a
side and the common-centroid C1 bank (363,703 um2, signoff run of integ1 in
the CI run of 0adc0bf). It is clean under the kit's DRC deck, matches its
schematic in LVS and is extracted with its wiring capacitance into every
transistor bench (make layout-png draws the picture).

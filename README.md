# padriver-biascal

padriver-biascal is a 2.44 GHz linear class-AB power amplifier on SKY130 for the transmitter of an industrial
sensor node. It delivers its output into 50 ohm from a 3.0 to 3.6 V PA rail, and its quiescent current trims itself at
power-up. A successive-approximation search in SystemVerilog sets a 6-bit PMOS current-steering DAC until a 1:8
replica of the output stage draws its target current, judged by a StrongARM comparator. The output device shares the
replica's gate voltage, so it then draws eight times that current. A sleep input turns the bias off, with every bias
node clamped, and a low-power input halves the output stage's quiescent current to 8 mA for low output powers.

The output stage is a thin-oxide nfet_01v8 under a thick-oxide nfet_g5v0d10v5 cascode. The cascode gate is held low
enough that the thin device stays within its rating while the cascode drain swings well beyond the 1.8 V rating.

```
                    vdd                                              vpa
                     |                                                |
                   coil                                             coil (drain feed)
                     |                                                |
rf_in --+--Cin--+--[ pa_driver ]--Cs--Rs--+-- g_out --[ pa_output: thin + cascode ]-- d_out --[ pa_match ]-- rf_out
        |       |                         |                     | vcas
      coil   Rb to bias                  coil                   |
        |                                 |   g_rep --[ replica 1:8, same cascode ]-- sense --Rsense-- vpa
       vss          [ bias_dac ]--vbias---+----------^                       |
                        ^ code[5:0]                         [ comparator on vpa ]-- ref --Rref-- vpa
                        |                                     | cmp, valid   ^
                   [ pa_cal logic ] <-------------------------+      [ bias_ref ] <-- iref
                     clk  rst_n  en  pd  lp  -> done                       ^ pd  lp
```

## Results

Every block is drawn, one klayout.db script a cell in `layout/`, and the amplifier's testbenches simulate each drawn
cell from its extracted layout. The coils are bench-level models of parts outside the drawn cells
(`circuit/coil.spice`, included by `pa_rf.spice`), and the nets between the drawn cells carry estimated wire
capacitance in `pa_rf.spice` and `pa_top.spice`, with the distance assumed beside each, because the assembly is not
drawn yet.

With `bias_ref` drawn, every row of `signoff/pa.toml` that simulates an analog block reads "met" on extracted layouts
in the report, and no testbench takes a schematic of a listed cell. The logic and flow rows simulate no analog block.
The `comparator_offset` rows instantiate the comparator alone and take its extraction too, and each drawn cell's own
configuration judges its row on its layout.

Every figure below was made by `signoff run signoff/pa.toml`, started by `bash .ci/run` (which runs `make check`) on
2026-12-21 in a fresh clone of the project at commit fa4ef53 (the `rugged` run of the datasheet). The later
commits change documents, the plot script and its tests, and draw the figures from this run.
Rows marked with samples ran 8 fixed-seed mismatch samples at each of the five corners (40 runs). Stretch rows gate
nothing.

| Row | Limit | tt | Worst (corner) | Status | Bench |
|---|---|---|---|---|---|
| Output P1dB | at least 13 dBm | 15.90 dBm | 13.70 dBm (ff_cold), 14.03 dBm at ff_hot | met | power |
| Small-signal gain at 2.44 GHz | at least 14 dB | 19.13 dB | 16.74 dB (ss_hot) | met | ac |
| PAE at P1dB, both rails | at least 20% | 35.5% | 25.2% (ff_hot) | met | power |
| PAE at P1dB, typical (stretch) | at least 30% | 35.5% | | met | power |
| Stability factor K, 0.1 to 10 GHz | above 1 | 23.2 | 8.32 (ff_cold) | met | ac |
| Stability determinant, 0.1 to 10 GHz | below 1 | 0.828 | 0.834 (ss_cold) | met | ac |
| Iq after calibration, with samples | within 10% | -4.0 to +0.9% | -4.0% (tt, sample 8) | met | cal |
| Iq at the reset code 32 (stretch, no limit) | printed | | -1.3 to +18.7% over the 40 runs | printed | cal |
| Calibration time from `en` | at most 64 cycles | 38.8 cycles | 38.8 cycles (every corner) | met | cal |
| Quiescent power, all rails | at most 100 mW | 63.4 mW | tt only | met | system |
| Whole circuit gain after its own calibration, typical | at least 14 dB | 19.45 dB | tt only | met | system |
| Whole circuit gain after its own calibration | at least 14 dB | 19.45 dB | 16.99 dB (ss_hot) | met | system |
| Envelope model P1dB less the transistors' P1dB | within 1 dB | -0.06 dB | -0.12 dB (ff_hot) | met | model |
| Two-tone IM3 at 6 dB back-off, model (stretch) | at most -25 dBc | -38.9 dBc | -32.7 dBc (ss_hot) | met | model |
| Logic testbench failures | 0 | 0 | once | met | logic |
| Logic testbench cases, every target code | at least 64 | 171 | once | met | logic |
| Unknown output bits after reset, Icarus | 0 | 0 | once | met | logic |
| Worst setup slack of the routed logic, 5% derate | at least 0 ns | 58.36 ns | ss, -40 C | met | flow |
| Worst hold slack of the routed logic, 5% derate | at least 0 ns | 0.190 ns | ff, -40 C | met | flow |
| Routed design-rule and antenna violations | 0 | 0 | once | met | flow |

The project adds its own rows, all met in the same run but one, which is on the pending list. The stress rows take
the worst value over every drive level of the power sweep, up to 3 dB beyond P1dB.

| Row | Limit | tt | Worst (corner) | Bench |
|---|---|---|---|---|
| Thin-oxide \|Vgs\| | at most 1.98 V | 1.48 V | 1.73 V (ss_cold) | power |
| Thin-oxide \|Vgd\| | at most 1.98 V | 1.60 V | 1.73 V (ff_hot) | power |
| Output input device Vds | at most 1.98 V | 1.17 V | 1.22 V (ff_cold) | power |
| Cascode Vds | at most 10.5 V | 5.05 V | 5.22 V (ff_cold) | power |
| Cascode \|Vgd\| | at most 5.5 V | 4.10 V | 4.34 V (ff_hot) | power |
| Iq after calibration with 100 ns supply ramps and `en` as the supplies reach range | within 10% | -0.04% | -1.20% (ss_hot) | cal_fast |
| `done` before vpa is in range, with `en` raised before the vpa ramp | 0 | 0 | tt only | cal_early |
| Calibration time from `en`, within the modes' budget | at most 40 cycles | 38.8 cycles | 38.8 cycles (every corner) | cal |
| Logic's code less the code of a static search on the same devices, with samples | within one step | 0 to +1 | -1 and +1 | cal |
| Iq after the static trim search, mean and 3 sigma of 30 samples | within 7.5% | | -5.75 to +4.75% (ss_cold), -4.30 to +3.64% (ff_hot) | trim |
| Comparator offset, mean and 3 sigma of 30 samples, share of the 0.4 V sense drop | within 1.125% | -0.79 to +0.64% | -0.68 to +0.60% at ss_cold | comparator_offset |
| Sense node settled within 0.5 mV after a 16-code step | at most 250 ns | 91.6 ns | 119.9 ns (ss_hot) | dac_settle |
| Leakage of the routed logic at the tt library | at most 0.2 uA | 0.0006 uA | once | flow |
| Envelope model output P1dB | at least 13 dBm | 15.90 dBm | 13.62 dBm (ff_cold) | model |
| Envelope model gain less the transistors' gain, largest at the fine levels | within 0.3 dB | -0.082 dB | -0.082 dB (tt) | model |
| Envelope model AM-PM less the transistors' AM-PM, largest at the fine levels | within 3 degrees | +0.33 deg | +0.64 deg (ss_cold) | model |
| Input reflection \|S11\| at 2.44 GHz (stretch) | at most -10 dB | -17.6 dB | -14.8 dB (ss_hot) | ac |
| Frequency of the gain's peak (stretch) | 2.2 to 2.7 GHz | 2.575 GHz | 2.485 (ss_cold, ss_hot) to 2.665 GHz (ff_hot) | ac |
| Stress into a 3:1 load at the 50 ohm input P1dB, worst of eight phases | as the stress rows above | | every figure met, cascode \|Vgd\| 5.29 V (ff_hot) | vswr |
| Two-tone IM3 improvement of the predistortion table, tones 10 MHz apart at 3 dB below the input P1dB | at least 10 dB | 23.5 dB | 17.9 dB (ss_cold) | predistortion |

The rows of the sleep and low-power modes follow under Modes, and those of the 3:1 load and the predistortion under
Ruggedness and Predistortion.

The driver's drain amplitude and peak Vds are printed by `power` without a row, because its drain is fed from vdd
through a coil and no Vds limit can hold on it at ff (review item D1). Over the sweep up to 3 dB beyond P1dB, the
amplitude is 0.12 V (ff_cold) to 0.28 V (ss_cold), and the peak Vds is 1.79 V (ss_hot) to 2.15 V (ff_hot). The trimmed
code of the RF testbenches is 23 at tt, 29 at ss_cold, 23 at ss_hot, 27 at ff_cold and 18 at ff_hot. \|S22\| at 2.44
GHz is -2.9 to -5.3 dB, which no row holds.

`signoff run` ends SIGNOFF OPEN on `signoff/pa.toml`, because the low-power static trim (`lp_iq_trim`) misses its
budget and stands on the pending list, and SIGNOFF PASS on the seven cell configurations. The pending list also
holds the datasheet, whose electrical tables and curves have not been repeated on the drawn circuit, and the 3:1 load
at the crossings of vdd low and vpa high at ff, outside the five corners, where the cascode \|Vgd\| passes its limit
(under Ruggedness).

### Modes

`pd` and `lp` join `pa_top` on the vdd domain. The bias switches in `bias_ref` follow them directly, and the logic
takes both through synchronisers.

In sleep (`pd` high) the reference mirror, the DAC units, the driver's bias with its feeds and the cascode-gate
divider are off. Clamps pull `vbias`, `ibd` and `vcas` (through a thick-oxide device) to vss and `vbp` to vdd (review
item E2), and `iref` is grounded, so the pin's current flows to vss. The divider is opened from vpa by a thick pfet
behind a level shifter, and the feeds' drains are cut by switches in series. The `sleep` testbench calibrates,
raises `pd` and holds `clk` low for 10.5 us (review item E1), then lowers `pd` and lets the clock run again.

| Row | Limit | tt | Worst (corner) |
|---|---|---|---|
| Supply current of vdd and vpa, 10 us after `pd` rises | at most 0.8 uA at tt, 20 uA at every corner | 0.008 uA | 1.37 uA (ff_hot) |
| Time until `vbias`, `ibd`, `vcas` and `vbp` are within 20 mV of their rails | at most 1 us | 0.25 us | 0.39 us (ss_hot), 0.33 us at ss_cold |
| Thin-oxide \|Vgd\| of the output and replica devices, Vds of the reference copy, in sleep | at most 1.98 V | 0.55 V | 0.59 V (ss_cold) |
| Cascode \|Vgd\| in sleep, vpa present | at most 5.5 V | 3.3 V | 3.6 V (ff) |
| Cascode Vds in sleep | at most 10.5 V | 3.36 V | 3.79 V (ff_cold) |
| Output-stage Iq 5 us after `pd` falls, against its value before sleep | within 2% | 0.000% | -0.0001% (ff_hot) |

The Iq is back within 2% of its value 0.64 (ff_hot) to 1.51 us (ss_cold) after `pd` falls. The logic's leakage at
the tt library is 0.0006 uA (`flow`), so the sum at tt is 0.009 uA against the 1 uA budget.

In the low-power mode (`lp` high) `bias_ref` halves the reference copy into Rref and takes the DAC unit current to
0.4 of its full value, so the output stage trims to 8 mA at codes of 17 (ff_hot) to 36 (ss_cold). Halving the unit
current put the codes at the bottom of the DAC, as the design notes show. Seventeen more driver-bias cells raise the
driver's share of the mirror to about 40 uA in this mode, which holds the gain with the output stage at half its
current.

| Row | Limit | tt | Worst (corner) | Bench |
|---|---|---|---|---|
| Output P1dB | at least 11 dBm | 16.15 dBm | 14.09 dBm (ff_hot) | power_lp |
| Small-signal gain at 2.44 GHz | at least 14 dB | 17.59 dB | 15.63 dB (ss_hot) | ac_lp |
| Stability factor K, 0.1 to 10 GHz | above 1 | 30.6 | 12.5 (ff_cold) | ac_lp |
| Stability determinant, 0.1 to 10 GHz | below 1 | 0.836 | 0.842 (ss_cold) | ac_lp |
| Thin-oxide \|Vgs\| and \|Vgd\| over the sweep | at most 1.98 V | 1.65 and 1.71 V | 1.81 V (ss_cold) and 1.81 V (ff_hot) | power_lp |
| Output input device Vds, cascode Vds and \|Vgd\| | 1.98, 10.5 and 5.5 V | 1.17, 5.10 and 4.15 V | 1.26 V (ff_cold), 5.75 V (ff_cold), 4.79 V (ff_cold) | power_lp |
| Iq after calibration, 8 samples at ss_cold and ff_hot | within 10% of 8 mA | | -5.10% (ss_cold, sample 8) to +1.27% | cal_lp |
| Calibration time from `en` | at most 40 cycles | 38.8 cycles | tt only | cal_lp |
| Quiescent power, all rails | at most 36 mW | 34.2 mW | tt only | cal_lp |
| Comparator offset at vpa - 0.2 V, mean and 3 sigma of 30 samples | within 4.5 mV | -4.48 to +3.43 mV | -3.78 to +3.09 mV at ss_cold | comparator_offset_lp |
| Static trim, mean and 3 sigma of 30 samples | within 7.5% | | **-7.68 to +6.62% (ss_cold), missed**; -5.53 to +4.50% (ff_hot) | trim_lp |
| Sense node settled within 0.25 mV after a 16-code step | at most 250 ns | 148.3 ns | 196.5 ns (ss_hot) | dac_settle_lp |

`power` and `power_lp` print the PAE at 10 dBm output, where the low-power mode saves 3.2 to 4.6 points: 13.6%
against 17.5% at tt, and 12.3% against 15.6% at ff_hot, the least of each mode.

The static trim in the low-power mode misses its 7.5% budget at ss_cold by 0.18 points. Each sample's low-power error
is 1.33 times its full-bias error (correlation 0.97), so the replica pair at half its current density sets the
spread, and only a larger replica in `pa_output` would reduce it. The design notes record three attempts, and the row
stays printed as unmet on the pending list, its best figure -7.52%. The
comparator offset at the low-power common mode meets its 4.5 mV with 0.02 mV to spare at tt, which leaves no margin
for a change of the comparator.

No strobe comes while the bias moves (review item E5). After `pd` falls or `lp` changes the logic waits 40 cycles
(5 us) before its first strobe. Two `cal` testbenches at ss_cold cover the cases of the review.

| Case | Iq after calibration | Code less that of a static search | Cycles from `en` |
|---|---|---|---|
| power-up with `pd` high and the clock stopped, then `pd` low, the clock and `en` together (`cal_wake`) | +0.28% | 0 | 73.0 |
| full bias, then `lp` and `en` 10 ns apart (`cal_lp_change`) | -1.84% of 8 mA | 0 | 73.7 |

The calibration keeps its sequence with 6 cycles of Settle and 5 a bit, 39 cycles from `en` in both modes. The
strobe comes 500 ns after each trial code, at least twice the settling of the sense node after a 16-code step,
the largest of a bit decision, which `dac_settle` and `dac_settle_lp` hold to 250 ns at every corner. The first
shortened sequence, 4 cycles a bit, left the low-power mode 196.5 ns of its 187.5 ns at ss_hot.

### Ruggedness

The `vswr` testbench drives the amplifier at full bias at its own 50 ohm input P1dB, found by a compression search of
its own, and then presents a 3:1 mismatch (\|Gamma\| = 0.5) at eight phases, 45 degrees apart. The load is a lossless
50 ohm line into 150 ohm, whose delay sets the phase, so the mismatch holds at the harmonics too, as it does for an
antenna behind its feed. Each stress figure is the worst over the eight phases, and the rows hold it to the limits of
the 50 ohm stress rows.

| Corner | Input P1dB | Thin \|Vgs\| | Thin \|Vgd\| | Output device Vds | Cascode Vds | Cascode \|Vgd\| | Phase nearest a limit | Pout there | Peak drain current there |
|---|---|---|---|---|---|---|---|---|---|
| tt | -2.27 dBm | 1.30 V | 1.47 V | 1.22 V | 6.09 V | 5.12 V | 0 deg | 15.4 dBm | 108 mA |
| ss_cold | -1.67 dBm | 1.46 V | 1.38 V | 1.25 V | 5.99 V | 4.88 V | 0 deg | 15.7 dBm | 112 mA |
| ss_hot | -1.46 dBm | 1.32 V | 1.34 V | 1.10 V | 5.13 V | 4.21 V | 315 deg | 12.9 dBm | 77 mA |
| ff_cold | -8.90 dBm | 1.02 V | 1.43 V | 1.27 V | 6.27 V | 5.29 V | 315 deg | 13.8 dBm | 89 mA |
| ff_hot | -3.40 dBm | 1.15 V | 1.62 V | 1.19 V | 6.09 V | 5.29 V | 315 deg | 13.3 dBm | 84 mA |
| limit | | 1.98 V | 1.98 V | 1.98 V | 10.5 V | 5.5 V | | | |

The phase is that of Gamma at `rf_out` against 50 ohm, 0 degrees being the 150 ohm load. With the cascode gate
bypassed by 20 pF the cascode \|Vgd\| reached 5.59 V at ff_cold and 5.61 V at ff_hot, the drain peaking at 7.5 V
over a `vcas` of 1.7 V. The bypass is now 10 pF, so the gate follows part of the drain swing, as in a
self-biased cascode (Sowlati and Leenaerts, "A 2.4-GHz 0.18-um CMOS self-biased cascode power amplifier"). The price is
0.7 dB of P1dB at ff_cold (13.70 dBm against 14.42 dBm), 3 points of PAE at ff_hot (25.2% against 28.2%) and K at
ff_cold, 8.3 against 12.6, and 5.9 against 6.9 with the gate resistances in series (`make gate-resistance`, run on
the circuit of this step and on the one before). A higher `vcas` at the fast corners moved the trim code to the bottom
of the DAC, and a smaller bypass cost more P1dB, as the design notes record.

The rows hold at the five corners only. At the crossings of ff with vdd at 1.62 V and vpa at 3.6 V, where the input P1dB
lies 6.8 dB higher than at ff_cold, `vswr` gives a cascode \|Vgd\| of 6.47 V at -40 C with passives high, 6.08 V
with passives low and 5.41 V at 105 C (`signoff sim` at those crossings, recorded in the design notes). That stands on
the pending list. `make crossings` does not run `vswr`.

### Predistortion

`model/predistortion.py` inverts the envelope model's AM-AM and AM-PM at one corner into a table of 64 entries over the
input amplitude, from zero to the amplitude of the sweep's last level. For an input amplitude u it finds the drive d
whose modelled output \|F(d)\| equals g0 u, g0 being the small-signal gain, and holds the last level beyond the
model's highest output. The phase is minus the model's AM-PM at d.

| Field | Format |
|---|---|
| entry k | input amplitude k times the step, peak volts of the available wave into 50 ohm, 0 to 63 |
| drive word | unsigned Q1.15 of the input full scale, hexadecimal |
| phase word | signed Q0.15 of pi radians, two's complement, hexadecimal |
| header | generator and sweep, corner, entries, input step and full scale in volts and dBm, both formats |

A baseband interpolates both words linearly between entries and holds entry 63 beyond full scale. `make
predistortion` writes the tables of tt and ss_cold into `build/predistortion/`. The script stops with a message and
writes no table for a sweep that never compresses, one whose output power is not monotonic, and a missing or garbled
file.

The `predistortion` testbench makes its own sweep and table, then drives the transistors with two tones 10 MHz apart, at
2.435 and 2.445 GHz, whose total average input is 3 dB below the input P1dB, once plain and once through the table
(an RF waveform written to a file and read by XSPICE's file source). The spacing is twice the 5 MHz channel spacing of
the 2 MHz wide IEEE 802.15.4 signals that a 2.4 GHz sensor node sends.

| Corner | Input P1dB | Total input | IM3 plain | IM3 predistorted | Improvement |
|---|---|---|---|---|---|
| tt | -2.27 dBm | -5.27 dBm | -26.96 dBc | -50.42 dBc | 23.5 dB |
| ss_cold | -1.68 dBm | -4.68 dBm | -22.70 dBc | -40.58 dBc | 17.9 dB |

With tones 40 MHz apart, as in the model's own two-tone, the same tables gain only 9.09 dB at tt and 4.16 dB at
ss_cold (a `signoff sim` run of the testbench as it was then). The small-signal gain rises 1.2 dB from 2.38 to 2.50
GHz, nearly all of it in the interstage, and the table's own products cross that slope before the output stage
compresses, which a table over the amplitude cannot follow. A driver drain coil of 0.545 nH in place of 0.72 nH
flattens the slope and reaches 10.3 dB at ss_cold at 40 MHz, but only inside a 0.01 nH window that also takes the
cascode \|Vgd\| into the 3:1 load within 0.011 V of its limit, so it was not kept. The design notes give these runs.

![Two-tone output spectra, plain and predistorted](doc/pa_predistortion.png)

The figure is drawn by `scripts/plots.py predistortion` from the runs of the Results section. The table also lowers
the fifth-order products, by 8.8 and 17.9 dB at tt and by 5.9 and 8.1 dB at ss_cold, and the tones gain 0.3 to 0.5 dB.

### Response centred and input matched

The response was tuned high before the driver was drawn: the gain peaked at 2.85 to 3.07 GHz, 2.7 to 3.9 dB above
its value at 2.44 GHz, where K had its minimum, and \|S11\| at 2.44 GHz was -4.7 to -5.0 dB with the drawn driver.
Drawing the driver added capacitance at its drain and gate, and with the printed gate resistances in series K fell to
1.25 at ff_cold. The interstage now resonates near 2.5 GHz with a 6.8 pF drain bypass on a 0.72 nH drain coil, and a
3.4 nH shunt coil at `rf_in` with a 9.9 pF series capacitor matches the input. The gain peaks at 2.485 to 2.665 GHz,
\|S11\| is -14.8 to -20.8 dB, and K stays at least 8.3, down from 12.5 before the cascode's gate bypass was halved
for the 3:1 load (under Ruggedness). The design notes list the fourteen attempts behind this choice.

The driver's bias then left only 0.07 dB of P1dB over its limit at the crossing of a fast, cold part with vdd high and
vpa low, because its always-on feed followed vdd and not temperature. The feed now comes from a thick pfet on vpa and
a near-threshold thick pfet on vdd that conducts only when hot, with one more mirror cell, and the bias at tt stays
about 36 uA. The lowest P1dB at the crossings rose to 14.02 dBm (the crossings run under Crossings), and the thin-oxide \|Vgd\| at ff_hot fell from 1.82
to 1.76 V. The gain at ss_hot is 16.9 dB, against 17.2 dB before the fourth step.

### Envelope model

`model/envelope.py` is a complex-envelope model, y = G(\|x\|) exp(j Phi(\|x\|)) x/\|x\|, with G and Phi interpolated
linearly in dB and degrees from a table. The `model` testbench builds the table at its own corner from a single-tone
transistor sweep of the RF path in 2 dB steps (the same trim and the same fundamental measurement as `power`), and
finds the model's P1dB. It then simulates the transistors at six levels 0.5 dB apart around that input, on a grid 0.25
dB off the table's, and finds their own P1dB from these levels. The model's gain and AM-PM are compared with the
transistors' at the same levels, because a single tone alone would pass a wrong or zero AM-PM (review item D5).

The two-tone figure takes two equal tones 40 MHz apart whose total average input power is 6 dB below the model's input
P1dB. `make two-tone` simulates the same two tones on the transistors at tt and records both IM3 figures in
`doc/two_tone.csv`. Its run on 2026-12-21, before the retune, gave -40.7 dBc on the transistors and -40.3 dBc from
the model at a total input of -8.86 dBm, and it has not been repeated on the drawn circuit.

| Corner | Transistors' P1dB | Model P1dB | Difference | Gain error | AM-PM error | IM3, model |
|---|---|---|---|---|---|---|
| tt | 15.97 dBm | 15.90 dBm | -0.06 dB | -0.082 dB | +0.33 deg | -38.9 dBc |
| ss_cold | 16.62 dBm | 16.60 dBm | -0.02 dB | -0.071 dB | +0.64 deg | -41.7 dBc |
| ss_hot | 14.30 dBm | 14.23 dBm | -0.07 dB | -0.063 dB | +0.08 deg | -32.7 dBc |
| ff_cold | 13.70 dBm | 13.62 dBm | -0.08 dB | -0.015 dB | -0.10 deg | -35.7 dBc |
| ff_hot | 14.03 dBm | 13.91 dBm | -0.12 dB | -0.056 dB | +0.08 deg | -37.7 dBc |

### Calibration logic

`rtl/pa_cal_tb.sv` is a self-checking testbench around a behavioural model of the loop. The replica current follows
the code through a DAC with gain and offset errors and a 100 ns settling time, the comparator has an offset and
answers 10 ns after its clock, and `valid` follows a rail flag. Its 171 cases cover every target code (swept
alternately from the bottom and the top of the range, so every other search starts above its result), offsets of both
signs, `en` raised before the rail, re-enables after `done` with a lower target (review item R7), `en` falling and
reset asserted during a search, and an invalid strobe at each bit (review item R6). The modes add `pd` raised in
every state of the search with the clock stopped at the same instant and with it left running, `en` while `pd` is
high, `lp` changed before, during and after a search and within a sleep, `pd` and `rst_n` together, power-up with `pd`
high, and `en` raised within the wake wait. Each case checks the final code within one step of the ideal, `done`, the
cycle count and the comparator clock pulses against a cycle model of the sequence, and a monitor fails any strobe
within 5 us of `pd` falling or `lp` changing. `rtl/pa_cal_reset_tb.sv` starts with every input unknown and samples
the outputs 493 times through reset at each of the four combinations of `pd` and `lp`, idle, a search and a second
reset.

`pd` resets the sequence asynchronously through a two-flop synchroniser, since the clock may stop with it, and its
release is synchronised. The code and `done` are reset by `rst_n` alone, so they are kept through a sleep. The level
of `en` from before a sleep is kept, so only an `en` that rose during the sleep starts a search on wake.

The stock OpenROAD flow (`flow/`) places and routes the logic on sky130_fd_sc_hd in a 70 by 70 um die with the slow
and fast libraries as its corners. `flow/run.py` then times the routed database with each of the ss and ff libraries
at -40 and 100 C loaded alone and a 5% derate. The logic has 234 cells in 2352 um2 and draws 18.6 uW at 8 MHz in the
flow's power report at the tt library, with OpenSTA's default input activity, of which 0.0011 uW (0.0006 uA) is
leakage. It draws no supply current in ngspice, so this is added to the quiescent power of the `system` run, and the
total stays 63.4 mW.

### Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project, and each must turn a passing row into a
failing one. All six were caught in the run above.

| Fault | Slip | Caught by |
|---|---|---|
| `input_dc_path` | the driver gate wired ahead of the input capacitor in the schematic | LVS of `pa_driver` |
| `output_match_cap` | the series match capacitor typed 14.9 um long in place of 24.9 um (0.76 pF), in the schematic and the layout script alike | `model_p1db_dbm`, at ff_cold |
| `start_keeps_code` | a new calibration does not load the reset code | `logic_failures` |
| `replica_finger_drain` | one replica finger pair's drain strapped to the output drain in the layout script | LVS of `pa_output` |
| `feed_switch_on` | the gate of the vpa feed's series switch tied to vdd instead of `pd_b`, in the schematic and the layout script alike, so the feed drives `ibd` against its clamp in sleep | `sleep_current_tt` (17.6 uA against 0.8 uA at tt) |
| `predistortion_phase_sign` | the table's phase word takes the model's AM-PM with its own sign, so the table doubles the phase shift instead of cancelling it | `predistortion_im3_improvement` (-4.96 dB at tt and -8.50 dB at ss_cold against 10 dB) |

Since the driver is simulated from its extraction, a slip in its schematic alone no longer reaches the amplifier's
testbenches, so `input_dc_path` now runs in the driver's own configuration, where LVS refuses it.

### Drawn cells

Each drawn cell has a configuration of its own, `signoff/CELL.toml`, whose row is judged on that cell alone at tt,
ss_cold and ff_hot, with zero DRC errors in KLayout's deck and Magic's full rules and an LVS match. The figures come
from `signoff run` of those configurations in the same `make check`.

| Cell | Area | Wiring | Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| pa_driver | 35,068 um2 | 475 fF | idle drain current with 36 uA into `ibd` | 1.37 to 1.70 mA | 1.494 mA | 1.409 mA | 1.566 mA |
| pa_output | 43,052 um2 | 2,770 fF | output-to-replica current ratio against 8, drains at their quiescent voltages | within 3% | +0.44% | +0.33% | +0.66% |
| pa_match | 1,619 um2 | 39 fF | series capacitance at 2.44 GHz against a kit MIM of the schematic's size | within 3% | +0.99% | +0.88% | +1.12% |
| bias_dac | 11,078 um2 | 1,189 fF | code steps of the master current over codes 0 to 63, smallest to largest | above 0, at most 2% | 0.87 to 1.91% | 0.87 to 1.91% | 0.88 to 1.92% |
| sense_pair | 17,614 um2 | 1,242 fF | Rref/Rsense against 100, mean and 3 sigma of 30 samples | within 1% | -0.86 to +0.72% | -0.87 to +0.73% | -0.85 to +0.72% |
| comparator | 7,489 um2 | 612 fF | offset without mismatch, from the layout's asymmetry | within 1 mV | -0.06 mV | -0.06 mV | -0.19 mV |
| bias_ref | 29,644 um2 | 2,417 fF | reference copy into Rref against `iref`, the worse of the full copy and the low-power half copy | within 1% | -0.17% | -0.09% | -0.26% |

The wiring column is Magic's capacitance of the cell's nets, which includes the plate-to-plate overlap that it reports
over the MIMs of `sense_pair` and `bias_ref`. The comparator's offset is now found by eight strobes over 32 mV, a
bracket of 125 uV, where ten strobes over 64 mV gave -0.03, -0.03 and -0.16 mV. The `pa_output` and `bias_dac` rows are the same, to every printed digit, as before the
layout script was split by cell, and their drawings are identical shape for shape.

![The seven drawn cells](doc/drawn_cells.png)

The figure is drawn by `scripts/plots.py cells` from the GDS of the same run.

- `pa_driver`: the 160 driver fingers of 3 um at L 0.3 and the 9 diode fingers share one diffusion, with a dummy
  at each end and one between them, so the 160:9 copy keeps its ratio. The triode device sits beside the diode.
  Gates are contacted on bars at both ends. The input MIM, Rb (three res_high_po units) and the 20 pF `ibd` MIM are
  below the row, and the drain bypass, the series MIM and Rs above it. Rs is the kit's fourth-metal resistor (1 by 29
  um, 1.36 ohm at tt), because legal poly units would have put some 290 fF on the interstage.
- `pa_output`: the 80 output and 10 replica fingers of 6 um share one continuous thin diffusion with two dummy
  fingers at each end. The replica is five finger pairs, each sharing its `mid_rep` drain, between output groups of
  4, 24, 12, 12, 24 and 4 fingers, so every boundary is a shared vss source. The mean stress term
  1/(SA + 0.5 L) + 1/(SB + 0.5 L) is 0.10374 per um for the replica and 0.10267 per um for the output fingers
  (+1.05%), which a test holds within 5%. Each cascode finger of 24 um sits above a thin finger, one diffusion
  island per group, and its drains rise through sparse contact stacks to fourth metal, which holds the
  drain-to-source wiring capacitance to 54 fF.
- `pa_match`: the 1.25 pF MIM, its top plate on `d_out` reached by three fourth-metal strips and its bottom plate on
  `rf_out`, the 50 ohm side. A solid fourth-metal plate over the MIM was extracted as extra plate-to-plate
  capacitance and read 4 to 5% high.
- `bias_dac`: the 115 current units form a 5 by 23 array in one n-well inside a ring of 60 dummy units, every bit
  placed point-symmetric about the centre, with the switches, inverters, master, 5 kohm feed and 5 pF MIM beside it.
- `sense_pair`: the 20 units of 2 by 11.1 um in one row with a shorted dummy at each end, `sense` and `ref` units in
  the order s r r s s r r s, so the two sets share their centroid. The two 11.4 pF MIMs sit left and right, mirrored
  about the array's centre, with equal straps to vpa.
- `comparator`: the left half of the core is drawn once and mirrored, with the nets exchanged. The input pair is one
  diffusion in the order ABBA BAAB with a dummy at each end. The tail and the hold capacitors sit below it, the latch
  nfets above, and the pfets in their own ringed well. The thick-oxide logic is an nfet row and a pfet row, and the
  thin clock buffer, output drivers and rail-check divider sit outside the thick-oxide marker in a ring of their own.
  Every gate is contacted at both ends. Where two nets must cross the mirror axis, one crosses on first metal and
  the other on third.
- `bias_ref`: the 140 by 140 um MIM from vpa to the divider roofs every device, which wire in li, met1 and met2
  under it. From the bottom up lie the nfet mirror row of nine 4/8 cells in the order copy_unit, master, copy_ref,
  copy_unit, copy_unit, copy_unit, copy_ref, master, copy_unit with a dummy at each end, so the three groups share
  the row's centre; the thin inverters and clamps, an nfet row and a pfet row in a vdd-ringed well; the 54 pfet 5/2
  units in a 3 by 18 array inside a ring of dummies in one n-well, the 12 unit diodes and 18 low-power diodes
  sharing the array's centre and the odd 7 and 17 driver-bias cells 214 and 88 nm off it; and the thick-oxide area
  in hvi with its own vss ring, holding both level shifters, the reference cascode and its two switches, the divider
  diodes and switch, the vpa feed and its switch, the vcas clamp and the warm feed. The tracks run right, out from
  under the MIM, to one met3 spine per shared net, and the divider's res_high_po units and the 50 by 50 um MIM to vss
  sit beyond them. In the low-power mode only one reference cell conducts, three pitches (27 um) off the row's centre,
  which the simulation, with no gradient, cannot judge.

The comparator's input pair grew to five times its area (80 by 2 um in eight fingers a side) and its latch pair to 2 um
length for the 4.5 mV offset budget. The larger gate charge kicked the 20 kohm `ref` node by 38 mV at each strobe, so its gates are now sampled
onto 1 pF hold capacitors by thick pfet switches that open before the tail turns on and close after the core has
reset. The design notes give the attempts.

The amplifier's testbenches simulate Magic's extraction of each cell. For `pa_driver`, `pa_output`, `bias_dac`,
`comparator` and `bias_ref` the parallel fingers of every transistor are merged into one multi-finger device and the shorted dummies
dropped (`scripts/merge_fingers.py`). The capacitors and resistors stay as extracted, and signoff checks that the
merged netlist matches the schematic and keeps Magic's capacitance.

The driver's drain, interstage and gate were drawn short, because the thin-oxide \|Vgd\| row, which the driver sets,
lost its margin with 150 to 300 fF more on these nets. The extracted capacitance of each interstage net, from the
driver's own extraction, against the estimate it replaces:

| Net | Extracted | Of which | Old estimate |
|---|---|---|---|
| `d` (driver drain) | 175 fF | 127 fF to vss, 37 fF to the gate, 11 fF to `link` | 30 fF |
| `gate` (driver gate) | 171 fF | 98 fF to vss, 37 fF to `d`, 32 fF to `in` | 20 fF |
| `link` (series MIM to Rs) | 15.5 fF | | none |
| `out` (`g_out`) | 0.5 fF, and 2.4 fF on Rs's body | | 30 fF |

Most of the 37 fF between drain and gate lies between the contact and metal columns beside the 160 gate fingers.
With these, the thin-oxide \|Vgd\| at ff_hot is 1.82 V, as it was before the drawing.

### Gate resistance

Capacitance-only extraction leaves the poly gate resistance out. Each layout script writes its devices' gate
resistance to `build/gds/CELL_gate_resistance.txt`, and `make gate-resistance` runs `ac` at ff_cold on the
extracted cells with the resistances of `pa_output` and the driver (0.251 ohm) in series at their gates.

On 2026-12-21, on the circuit of this release with every cell drawn and the 10 pF cascode gate bypass, it gave K min
5.91 and a gain of 23.51 dB at ff_cold, against 8.32 and 23.50 dB without the resistances, so the amplifier stays
stable with the gate resistance included. The same steps on the extraction with the 20 pF bypass gave 6.91 against
12.58. Before the retune, with the driver drawn, the run gave K min 1.25.

### Crossings

`make crossings` runs `ac`, `power`, `trim`, `cal_fast` and `comparator_offset` once at each of the 28 crossings of the
specification's ranges that the five corners leave out, with every drawn cell extracted, and writes
`doc/crossings.csv`. The crossings take ss and ff, -40 and 105 C, passives low or high, and vdd and vpa each at its own
end, since the two supplies are independent. In its run on 2026-12-21, on the circuit before the modes were added,
with `bias_ref` still a schematic, all 140 runs met their rows. The closest figures were a P1dB of 14.02 dBm (ff, 105 C, vdd high, vpa low, passives low), so every
crossing keeps at least 1 dB over the 13 dBm limit, a thin-oxide \|Vgd\| of 1.86 V (ss, 105 C, vdd high, vpa low,
passives high), a gain of 15.72 dB (ff, 105 C, both supplies low, passives low), a PAE of 27.4% and K of 12.6. \|S11\|
stayed at -14.7 dB or better and the gain peak within 2.485 to 2.665 GHz.

The first run with independent supplies, before the driver's bias was fed from vpa, met every row too, but its lowest
P1dB was 13.07 dBm at ff, -40 C, vdd high, vpa low and passives low, which the design notes follow. The crossings have not been run on the
circuit with the modes, and they cover neither mode's own testbenches.

Anything not met or not built is listed with its reason in `signoff/pending`, which `make check` prints.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| rf_in | input | RF | 50 ohm input, AC-coupled inside, matched by a 3.4 nH shunt coil to vss outside the drawn cells |
| rf_out | output | RF | 50 ohm output, AC-coupled inside |
| clk | input | vdd | calibration clock, 8 MHz |
| rst_n | input | vdd | asynchronous reset, active low; code 32, `done` low |
| en | input | vdd | a rising edge starts a calibration |
| pd | input | vdd | sleep while high: bias off and clamped, code and `done` kept; `clk` must be stopped |
| lp | input | vdd | low-power bias while high: the output stage trims to 8 mA; a change lowers `done` |
| iref | input | analog | reference current, 20 uA into the pin |
| done | output | vdd | high once the calibration has finished, code held |
| vdd | supply | | driver, bias and logic rail, 1.62 to 1.98 V |
| vpa | supply | | PA rail, 3.0 to 3.6 V |
| vss | supply | | ground |

## Supplies and calibration timing

The driver, the bias DAC and the logic run from vdd, and the output stage, the replica, the comparator core and the
sense resistors run from vpa. The reference current must come from a source whose leakage across the pin is at most
0.1% of 20 uA, for example 100 Mohm in parallel with 1 pF.

`en` must rise after vdd and vpa are both within their ranges, and no sooner than 5 us after `pd` falls or `lp`
changes. The calibration then takes 39 clock cycles in either mode.

| Step | Cycles | Action |
|---|---|---|
| Reset | | code 32, `done` low, comparator not clocked |
| Synchronise | 2 | `en` passes two flip-flops |
| Start | 1 | code 32, `done` low |
| Settle | 6 | the bias network starts up with the comparator idle; Settle lasts to the end of any wake wait |
| Bit k, k = 5 down to 0 | 5 each | trial bit set, the comparator strobed 4 cycles (500 ns) later, the decision on the fifth cycle; the bit is kept when the comparator reports the replica below target, and `done` rises with the decision on bit 0 |
| Wake wait | 40 | after `pd` falls or `lp` changes, from the synchronised edge; no strobe before it ends |

`clk` must be stopped while `pd` is high, and may stop in the same instant as `pd` rises, since `pd` stops a search
at once. `rst_n` should be held low for at least three `clk` cycles with `lp` driven, so that the logic knows the mode
without counting it as a change.

A strobe whose comparator outputs do not differ (`valid` low) restarts the search from Start with `done` low. With
`en` raised before the vpa ramp, `done` stayed low until vpa was in range in the `cal_early` run at tt, and the search
then ended at the same code as in `cal`. An early `en` is still outside the requirement above, because the comparator
becomes valid part-way up the vpa ramp, before the replica has its full headroom. A falling `en` during a search returns the logic to idle with the
code held and `done` low. The design has no feedback amplifier and no self-biased block, so the SAR search is its only
loop.

## Tools

The project needs these tools on the machine: `signoff` (the sign-off command, which runs the testbenches at every
corner, checks the drawn cells' DRC and LVS, extracts them and judges each figure against the specification), ngspice
45 with its XSPICE code models and the Icarus Verilog bridge `ivlng`, Icarus Verilog, Magic, Netgen, KLayout, Yosys,
OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME`, GNU Make and Python 3 with NumPy, Matplotlib and KLayout's
`klayout` module (`$PYTHON_EXE` runs the layout and plot scripts and the unit tests), with the SKY130 PDK under
`$PDK_ROOT`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item is on the pending list, `signoff/pending`, and the design is not signed off.

## Use

| Command | What it does |
|---|---|
| `make system` | builds the logic and the drawn cells, and runs the whole circuit at the typical corner: power-up, calibration by its own logic, then amplification at -10 dBm, printing its figures |
| `make check` | builds the logic, the DAC netlist, the layout and its merged extraction, runs the unit tests, prints the pending list, then runs `signoff run` on `signoff/pa.toml` and on each drawn cell's configuration |
| `make layout` | draws every drawn cell into `build/gds/` and writes the gate resistances of `pa_output` and `pa_driver` |
| `make extracted` | extracts every drawn cell with Magic and merges the fingers of those that have them into `build/merged/` |
| `make redraw-CELL` | draws, extracts and merges one cell again, as the planted fault `feed_switch_on` does for `bias_ref` |
| `make test` | runs the unit tests of the layout scripts and the Python tools |
| `make crossings` | runs the block testbenches at the crossings of the specification's ranges and writes `doc/crossings.csv` (outside the sign-off run) |
| `make gate-resistance` | runs `ac` at ff_cold on the extracted cells with the gate resistances of `pa_output` and `pa_driver` added (outside the sign-off run) |
| `make logic` | runs the logic's self-checking testbench and reset test in Icarus |
| `make flow` | runs the OpenROAD flow on the logic and prints its slack, violations and power |
| `make two-tone` | runs a transistor two-tone at tt beside the model's and writes `doc/two_tone.csv` (outside the sign-off run) |
| `make predistortion` | runs the `predistortion` testbench at tt and ss_cold and writes each corner's table into `build/predistortion/` (outside the sign-off run) |
| `make datasheet` | runs `ac`, `cal`, `power` and `power_lp` (both swept 8 dB past their sign-off range) at every corner, `model` at tt and `predistortion` at tt and ss_cold, and draws the datasheet's figures and the drawn cells into `doc/` (outside the sign-off run) |

`bash .ci/run` installs the packages that these use and runs `make check`.

## CPU time

The whole `bash .ci/run` named under Results, with `make check`, took 14.0 minutes on 8 cores and 79.6 CPU-minutes
(4,659 s user and 115 s system), apt and pip included. `signoff run signoff/pa.toml` takes about 12 minutes of it, 9.7
for the rows and 1.7 for the four planted faults, and the seven cell configurations about 1.5 minutes. The run of the
previous release took 25.8 to 29.7 minutes and 91 to 106 CPU-minutes. Two changes brought the time down while the two
new testbenches were added:

- Magic took 167 s to extract `pa_output`, nearly all of it over the 25,000 via3 cuts of its two MIM top plates at a
  1 um pitch. At a 2 um pitch the extracted netlist is the same, line for line, and takes 9 s. The extraction runs in
  `make extracted`, in each `signoff run` that lists the cell and in the copy of each planted fault.
- The decks of the RF path and of the whole circuit solve with KLU, which took a tenth to a fifth off their time at
  tt in runs side by side (`power` 33.8 against 27.1 s, `sleep` 39.6 against 33.3 s, and the analysis of `cal` 24.6
  against 22.2 s).

Each figure below is the user CPU time of one simulation with every drawn cell extracted. The figures of `vswr` and
`predistortion` were measured on 2026-12-21 at tt with KLU, rerunning the deck or the command of a `signoff sim` run.
The others come from the previous release, before KLU, measured the same way on the decks of its sign-off run: at tt,
but `cal_wake` and `cal_lp_change` only at ss_cold, `trim` and `trim_lp` on one ss_cold sample, and
`comparator_offset` and `comparator_offset_lp` on one tt sample. The `model`, `logic` and `flow` figures were measured
before the remaining cells were drawn, and the cells' own rows were timed in runs of their own configurations while
they were designed.

| Bench | Runs in a whole run | CPU per run | Target per run |
|---|---|---|---|
| ac, ac_lp | 5 each | 1.6 s, 1.0 s | 15 s |
| power, power_lp | 5 each | 30.7 s, 28.5 s | 60 s |
| cal | 45 (5 nominal, 40 with samples) | 26.4 s | 45 s |
| cal_lp | 17 (tt, 16 with samples at ss_cold and ff_hot) | 22.0 s | 45 s |
| cal_fast | 5 | 18.1 s | |
| cal_early, cal_wake, cal_lp_change | 1 each | 27.1 s, 32.6 s, 29.8 s | |
| system | 5 | 32.5 s | 120 s |
| sleep | 5, and 1 more for the fault `feed_switch_on` | 34.6 s | |
| dac_settle, dac_settle_lp | 5 each | 3.3 s, 2.4 s | |
| trim, trim_lp | 60 each with samples | 1.7 s, 1.3 s | 10 s |
| comparator_offset, comparator_offset_lp | 60 each with samples | 8.5 s, 8.3 s | 30 s |
| model | 5, and 5 more for the fault `output_match_cap` | 31 s (before the drawing) | 90 s |
| logic | 1, and 1 more for the fault `start_keeps_code` | 2.7 s (before the drawing) | 30 s |
| flow | 1 | 223 s (before the drawing) | 300 s |
| driver_idle, match_cap, sense_ratio | 3 each on their own cells (sense_ratio 90 with samples) | 2.6 s, 0.5 s, 0.4 s | 30 s |
| comparator's own offset, ref_copy | 3 each on their own cells | 10.8 s, under 1 s | 30 s |
| mirror, dac_step | 3 each on their own cells | under 5 s | |
| vswr | 5 | 32.7 s | 180 s |
| predistortion | 2, and 2 more for the fault `predistortion_phase_sign` | 71.6 s (17 s for the sweep) | 120 s |

## Layout of the project

| Folder | Contents |
|---|---|
| `circuit/` | one SPICE subcircuit for each block, and the hierarchy files `pa_rf.spice` and `pa_top.spice` |
| `layout/` | one klayout.db script for each drawn cell, on the shared shapes of `primitives.py` |
| `rtl/` | the calibration logic, its wrapper for ngspice's `d_cosim`, its testbench and its reset test |
| `model/` | the envelope model, the predistortion tables, their testbenches and the two-tone configuration |
| `flow/` | the OpenROAD flow's configuration of the logic, its constraints and the script that runs and times it |
| `bench/` | the ngspice decks and their shared fixtures |
| `scripts/` | the generator of the DAC's unit array, the finger merge, the gate resistance insertion, the crossings runner, the logic testbench's runner and the datasheet's plot script |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/` | the configuration of the crossing corners, outside the sign-off run |
| `tests/` | unit tests, and under `faults/` the planted faults, each a patch applied to a copy of the project |
| `doc/` | the datasheet with its figures, the design review, the design notes, the crossings table and the two-tone record |

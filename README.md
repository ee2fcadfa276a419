# padriver-biascal

padriver-biascal is a 2.44 GHz linear class-AB power amplifier on SKY130 for the transmitter of an industrial
sensor node. It delivers its output into 50 ohm from a 3.0 to 3.6 V PA rail, and its quiescent current trims itself at
power-up. A successive-approximation search in SystemVerilog sets a 6-bit PMOS current-steering DAC until a 1:8
replica of the output stage draws its target current, judged by a StrongARM comparator. The output device shares the
replica's gate voltage, so it then draws eight times that current.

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
                     clk  rst_n  en  -> done
```

## Results

Every block but the bias references (`bias_ref`) is drawn, one klayout.db script a cell in `layout/`, and the
amplifier's testbenches simulate each drawn cell from its extracted layout. `bias_ref` is drawn with its mode switches
in the next step, and until then it is simulated from its schematic with junction areas and estimated wiring. The
coils are bench-level models of parts outside the drawn cells (`circuit/coil.spice`, included by `pa_rf.spice`), and
the nets between the drawn cells carry estimated wire capacitance in `pa_rf.spice` and `pa_top.spice`, with the
distance assumed beside each, because the assembly is not drawn yet.

signoff labels a row "met on the schematic" whenever any block of its testbench is still a schematic. `bias_ref` sits
in every testbench of the RF path and the calibration loop (`ac`, `power`, `cal`, `cal_fast`, `cal_early`, `system`,
`trim` and `model`), so those rows still read "met on the schematic" although every other block in them is extracted.
The rows that signoff reports on extracted layouts alone are the `comparator_offset` row of `signoff/pa.toml` (the
comparator alone, "configured" in its report) and the row of each drawn cell's own configuration ("layout"). The
logic and flow rows simulate no analog block.

Every figure below was made by `signoff run signoff/pa.toml`, started by `bash .ci/run` (which runs `make check`) on
2026-12-21 in a fresh clone of the project at commit 30c24c2. The later commits change documents and
move two shapes into the shared primitives, and every cell draws identically after them. Rows marked
with samples ran 8 fixed-seed mismatch samples at each of the five corners (40 runs). Stretch rows gate nothing.

| Row | Limit | tt | Worst (corner) | Status | Bench |
|---|---|---|---|---|---|
| Output P1dB | at least 13 dBm | 16.24 dBm | 14.38 dBm (ff_cold), 14.69 dBm at ss_hot | met | power |
| Small-signal gain at 2.44 GHz | at least 14 dB | 19.12 dB | 16.93 dB (ss_hot) | met | ac |
| PAE at P1dB, both rails | at least 20% | 36.7% | 28.3% (ff_hot) | met | power |
| PAE at P1dB, typical (stretch) | at least 30% | 36.7% | | met | power |
| Stability factor K, 0.1 to 10 GHz | above 1 | 30.8 | 12.5 (ff_cold) | met | ac |
| Stability determinant, 0.1 to 10 GHz | below 1 | 0.836 | 0.843 (ss_cold) | met | ac |
| Iq after calibration, with samples | within 10% | -3.4 to +0.3% | -4.5% (ff_cold, sample 8) | met | cal |
| Iq at the reset code 32 (stretch, no limit) | printed | | -1.8 to +17.8% over the 40 runs | printed | cal |
| Calibration time from `en` | at most 64 cycles | 58.8 cycles | 58.8 cycles (every corner) | met | cal |
| Quiescent power, all rails | at most 100 mW | 62.9 mW | tt only | met | system |
| Whole circuit gain after its own calibration, typical | at least 14 dB | 19.48 dB | tt only | met | system |
| Whole circuit gain after its own calibration | at least 14 dB | 19.48 dB | 17.23 dB (ss_hot) | met | system |
| Envelope model P1dB less the transistors' P1dB | within 1 dB | -0.007 dB | -0.20 dB (ff_hot) | met | model |
| Two-tone IM3 at 6 dB back-off, model (stretch) | at most -25 dBc | -43.1 dBc | -34.6 dBc (ss_hot) | met | model |
| Logic testbench failures | 0 | 0 | once | met | logic |
| Logic testbench cases, every target code | at least 64 | 98 | once | met | logic |
| Unknown output bits after reset, Icarus | 0 | 0 | once | met | logic |
| Worst setup slack of the routed logic, 5% derate | at least 0 ns | 59.49 ns | ss, -40 C | met | flow |
| Worst hold slack of the routed logic, 5% derate | at least 0 ns | 0.191 ns | ff, -40 C | met | flow |
| Routed design-rule and antenna violations | 0 | 0 | once | met | flow |

The project adds its own rows, all met in the same run. The stress rows take the worst value over every drive level
of the power sweep, up to 3 dB beyond P1dB.

| Row | Limit | tt | Worst (corner) | Bench |
|---|---|---|---|---|
| Thin-oxide \|Vgs\| | at most 1.98 V | 1.51 V | 1.55 V (ss_cold) | power |
| Thin-oxide \|Vgd\| | at most 1.98 V | 1.62 V | 1.76 V (ff_hot) | power |
| Output input device Vds | at most 1.98 V | 1.12 V | 1.16 V (ff_cold) | power |
| Cascode Vds | at most 10.5 V | 5.21 V | 5.46 V (ff_cold) | power |
| Cascode \|Vgd\| | at most 5.5 V | 4.28 V | 4.63 V (ff_hot) | power |
| Iq after calibration with 100 ns supply ramps and `en` as the supplies reach range | within 10% | -0.86% | -0.86% (tt) | cal_fast |
| `done` before vpa is in range, with `en` raised before the vpa ramp | 0 | 0 | tt only | cal_early |
| Logic's code less the code of a static search on the same devices, with samples | within one step | -1 to +1 | -1 and +1 | cal |
| Iq after the static trim search, mean and 3 sigma of 30 samples | within 7.5% | | -5.13 to +4.72% (ss_cold), -4.66 to +3.78% (ff_hot) | trim |
| Comparator offset, mean and 3 sigma of 30 samples, share of the 0.4 V sense drop | within 1.125% | -0.79 to +0.65% | -0.68 to +0.60% at ss_cold | comparator_offset |
| Envelope model output P1dB | at least 13 dBm | 16.23 dBm | 14.33 dBm (ff_cold) | model |
| Envelope model gain less the transistors' gain, largest at the fine levels | within 0.3 dB | -0.079 dB | -0.079 dB (tt) | model |
| Envelope model AM-PM less the transistors' AM-PM, largest at the fine levels | within 3 degrees | +0.39 deg | +0.67 deg (ss_cold) | model |
| Input reflection \|S11\| at 2.44 GHz (stretch) | at most -10 dB | -17.6 dB | -14.7 dB (ss_hot) | ac |
| Frequency of the gain's peak (stretch) | 2.2 to 2.7 GHz | 2.575 GHz | 2.53 (ss_cold) to 2.665 GHz (ff_hot) | ac |

The comparator offset row tightened from 2.25% to 1.125% of the sense drop (4.5 mV), the budget of a low-power mode
that halves the drop (review item E4).

The driver's drain amplitude and peak Vds are printed by `power` without a row, because its drain is fed from vdd
through a coil and no Vds limit can hold on it at ff (review item D1). Over the sweep up to 3 dB beyond P1dB, the
amplitude is 0.13 V (ff_cold) to 0.25 V (ff_hot), and the peak Vds is 1.79 V (ss_cold) to 2.16 V (ff_hot). The trimmed
code of the RF testbenches is 22 at tt, 29 at ss_cold, 23 at ss_hot, 27 at ff_cold and 17 at ff_hot. \|S22\| at 2.44
GHz is -3.1 to -5.1 dB, which no row holds.

The run ends SIGNOFF PASS on all seven configurations. The pending list holds one item, the datasheet, whose runs have
not been repeated on the drawn circuit.

### Response centred and input matched

The response was tuned high before the driver was drawn: the gain peaked at 2.85 to 3.07 GHz, 2.7 to 3.9 dB above
its value at 2.44 GHz, where K had its minimum, and \|S11\| at 2.44 GHz was -4.7 to -5.0 dB with the drawn driver.
Drawing the driver added capacitance at its drain and gate, and with the printed gate resistances in series K fell to
1.25 at ff_cold. The interstage now resonates near 2.5 GHz with a 6.8 pF drain bypass on a 0.72 nH drain coil, and a
3.4 nH shunt coil at `rf_in` with a 9.9 pF series capacitor matches the input. The gain peaks at 2.53 to 2.665 GHz,
\|S11\| is -14.7 to -21.1 dB, and K stays at least 12.5. The design notes list the fourteen attempts behind this
choice.

The driver's bias then left only 0.07 dB of P1dB over its limit at the crossing of a fast, cold part with vdd high and
vpa low, because its always-on feed followed vdd and not temperature. The feed now comes from a thick pfet on vpa and
a near-threshold thick pfet on vdd that conducts only when hot, with one more mirror cell, and the bias at tt stays
about 36 uA. The lowest P1dB at the crossings rose to 14.02 dBm, and the thin-oxide \|Vgd\| at ff_hot fell from 1.82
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
| tt | 16.23 dBm | 16.23 dBm | -0.007 dB | -0.079 dB | +0.39 deg | -43.1 dBc |
| ss_cold | 16.17 dBm | 16.09 dBm | -0.08 dB | -0.064 dB | +0.67 deg | -40.1 dBc |
| ss_hot | 14.70 dBm | 14.61 dBm | -0.09 dB | -0.066 dB | +0.15 deg | -34.6 dBc |
| ff_cold | 14.38 dBm | 14.33 dBm | -0.05 dB | -0.039 dB | -0.18 deg | -35.9 dBc |
| ff_hot | 14.78 dBm | 14.58 dBm | -0.20 dB | -0.061 dB | +0.05 deg | -37.9 dBc |

### Calibration logic

`rtl/pa_cal_tb.sv` is a self-checking testbench around a behavioural model of the loop. The replica current follows
the code through a DAC with gain and offset errors and a 100 ns settling time, the comparator has an offset and
answers 10 ns after its clock, and `valid` follows a rail flag. Its 98 cases cover every target code (swept
alternately from the bottom and the top of the range, so every other search starts above its result), offsets of both
signs, `en` raised before the rail, re-enables after `done` with a lower target (review item R7), `en` falling and
reset asserted during a search, and an invalid strobe at each bit (review item R6). Each case checks the final code
within one step of the ideal, `done`, the cycle count and the comparator clock pulses against a cycle model of the
sequence. `rtl/pa_cal_reset_tb.sv` starts with every input unknown and samples the outputs 97 times through reset,
idle, a search and a second reset.

The stock OpenROAD flow (`flow/`) places and routes the logic on sky130_fd_sc_hd in a 70 by 70 um die with the slow
and fast libraries as its corners. `flow/run.py` then times the routed database with each of the ss and ff libraries
at -40 and 100 C loaded alone and a 5% derate. The logic has 162 cells in 1547 um2 (110 cells before the hold repair)
and draws 13.1 uW at 8 MHz in the flow's power report at the tt library, with OpenSTA's default input activity. It
draws no supply current in ngspice, so this is added to the quiescent power of the `system` run, and the total stays
62.9 mW.

### Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project, and each must turn a passing row into a
failing one. All four were caught in the run above.

| Fault | Slip | Caught by |
|---|---|---|
| `input_dc_path` | the driver gate wired ahead of the input capacitor in the schematic | LVS of `pa_driver` |
| `output_match_cap` | the series match capacitor typed 14.9 um long in place of 24.9 um (0.76 pF), in the schematic and the layout script alike | `model_p1db_dbm`, at ff_cold |
| `start_keeps_code` | a new calibration does not load the reset code | `logic_failures` |
| `replica_finger_drain` | one replica finger pair's drain strapped to the output drain in the layout script | LVS of `pa_output` |

Since the driver is simulated from its extraction, a slip in its schematic alone no longer reaches the amplifier's
testbenches, so `input_dc_path` now runs in the driver's own configuration, where LVS refuses it.

### Drawn cells

Each drawn cell has a configuration of its own, `signoff/CELL.toml`, whose row is judged on that cell alone at tt,
ss_cold and ff_hot, with zero DRC errors in KLayout's deck and Magic's full rules and an LVS match. The figures come
from `signoff run` of those configurations in the same `make check`.

| Cell | Area | Wiring | Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| pa_driver | 35,068 um2 | 475 fF | idle drain current with 36 uA into `ibd` | 1.37 to 1.70 mA | 1.494 mA | 1.409 mA | 1.566 mA |
| pa_output | 47,000 um2 | 3,198 fF | output-to-replica current ratio against 8, drains at their quiescent voltages | within 3% | +0.44% | +0.33% | +0.66% |
| pa_match | 1,619 um2 | 39 fF | series capacitance at 2.44 GHz against a kit MIM of the schematic's size | within 3% | +0.99% | +0.88% | +1.12% |
| bias_dac | 11,078 um2 | 1,189 fF | code steps of the master current over codes 0 to 63, smallest to largest | above 0, at most 2% | 0.87 to 1.91% | 0.87 to 1.91% | 0.88 to 1.92% |
| sense_pair | 17,614 um2 | 1,242 fF | Rref/Rsense against 100, mean and 3 sigma of 30 samples | within 1% | -0.86 to +0.72% | -0.87 to +0.73% | -0.85 to +0.72% |
| comparator | 7,489 um2 | 612 fF | offset without mismatch, from the layout's asymmetry | within 1 mV | -0.03 mV | -0.03 mV | -0.16 mV |

The wiring column is Magic's capacitance of the cell's nets, which includes the plate-to-plate overlap that it reports
over the MIMs of `sense_pair`. The `pa_output` and `bias_dac` rows are the same, to every printed digit, as before the
layout script was split by cell, and their drawings are identical shape for shape.

![The six drawn cells](doc/drawn_cells.png)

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

The comparator's input pair grew to five times its area (80 by 2 um in eight fingers a side) and its latch pair to 2 um
length for the 4.5 mV offset budget. The larger gate charge kicked the 20 kohm `ref` node by 38 mV at each strobe, so its gates are now sampled
onto 1 pF hold capacitors by thick pfet switches that open before the tail turns on and close after the core has
reset. The design notes give the attempts.

The amplifier's testbenches simulate Magic's extraction of each cell. For `pa_driver`, `pa_output`, `bias_dac` and
`comparator` the parallel fingers of every transistor are merged into one multi-finger device and the shorted dummies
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

On 2026-12-21, on the circuit of this release, it gave K min 6.85 and a gain of 23.63 dB at ff_cold, against 12.50
and 23.54 dB without the resistances, so the amplifier stays stable with the gate resistance included. Before the
retune, with the driver drawn, the same run gave K min 1.25.

### Crossings

`make crossings` runs `ac`, `power`, `trim`, `cal_fast` and `comparator_offset` once at each of the 28 crossings of the
specification's ranges that the five corners leave out, with every drawn cell extracted, and writes
`doc/crossings.csv`. The crossings take ss and ff, -40 and 105 C, passives low or high, and vdd and vpa each at its own
end, since the two supplies are independent. In its run on 2026-12-21, on the circuit of this release, all 140 runs
met their rows. The closest figures were a P1dB of 14.02 dBm (ff, 105 C, vdd high, vpa low, passives low), so every
crossing keeps at least 1 dB over the 13 dBm limit, a thin-oxide \|Vgd\| of 1.86 V (ss, 105 C, vdd high, vpa low,
passives high), a gain of 15.72 dB (ff, 105 C, both supplies low, passives low), a PAE of 27.4% and K of 12.6. \|S11\|
stayed at -14.7 dB or better and the gain peak within 2.485 to 2.665 GHz.

The first run with independent supplies, before the driver's bias was fed from vpa, met every row too, but its lowest
P1dB was 13.07 dBm at ff, -40 C, vdd high, vpa low and passives low, which the design notes follow.

Anything not met or not built is listed with its reason in `signoff/pending`, which `make check` prints.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| rf_in | input | RF | 50 ohm input, AC-coupled inside, matched by a 3.4 nH shunt coil to vss outside the drawn cells |
| rf_out | output | RF | 50 ohm output, AC-coupled inside |
| clk | input | vdd | calibration clock, 8 MHz |
| rst_n | input | vdd | asynchronous reset, active low; code 32, `done` low |
| en | input | vdd | a rising edge starts a calibration |
| iref | input | analog | reference current, 20 uA into the pin |
| done | output | vdd | high once the calibration has finished, code held |
| vdd | supply | | driver, bias and logic rail, 1.62 to 1.98 V |
| vpa | supply | | PA rail, 3.0 to 3.6 V |
| vss | supply | | ground |

## Supplies and calibration timing

The driver, the bias DAC and the logic run from vdd, and the output stage, the replica, the comparator core and the
sense resistors run from vpa. The reference current must come from a source whose leakage across the pin is at most
0.1% of 20 uA, for example 100 Mohm in parallel with 1 pF.

`en` must rise after vdd and vpa are both within their ranges. The calibration then takes 59 clock cycles.

| Step | Cycles | Action |
|---|---|---|
| Reset | | code 32, `done` low, comparator not clocked |
| Synchronise | 2 | `en` passes two flip-flops |
| Start | 1 | code 32, `done` low |
| Settle | 8 | the bias network starts up with the comparator idle |
| Bit k, k = 5 down to 0 | 8 each | trial bit set, 6 cycles to settle, one strobe cycle; the bit is kept when the comparator reports the replica below target |
| Done | 1 | `done` high, code held, comparator clock stopped until the next rising `en` or reset |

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
| `make test` | runs the unit tests of the layout scripts and the Python tools |
| `make crossings` | runs the block testbenches at the crossings of the specification's ranges and writes `doc/crossings.csv` (outside the sign-off run) |
| `make gate-resistance` | runs `ac` at ff_cold on the extracted cells with the gate resistances of `pa_output` and `pa_driver` added (outside the sign-off run) |
| `make logic` | runs the logic's self-checking testbench and reset test in Icarus |
| `make flow` | runs the OpenROAD flow on the logic and prints its slack, violations and power |
| `make two-tone` | runs a transistor two-tone at tt beside the model's and writes `doc/two_tone.csv` (outside the sign-off run) |
| `make datasheet` | runs `ac`, `cal` and `power` (swept 8 dB past its sign-off range) at every corner and `model` at tt, and draws the datasheet's figures and the drawn cells into `doc/` (outside the sign-off run) |

`bash .ci/run` installs the packages that these use and runs `make check`.

## CPU time

Each figure is the user CPU time of one simulation at tt with every drawn cell extracted, measured on 2026-12-21 by
running the deck that `signoff run` wrote for it in `make check` at commit ecf7cc0 once more with ngspice. That commit
has every cell drawn and the retune, but not the last changes of the driver's bias feed and the comparator's input
pair. `trim` has no run at tt, so its figure is one ss_cold sample, and `comparator_offset` is one tt sample. The rows
of the new drawn cells were timed in runs of their own configurations while they were designed. The `model`, `logic`
and `flow` figures were measured on 2026-12-21 before the remaining cells were drawn and have not been measured again.

The whole `bash .ci/run` named under Results, with `make check`, took 20.2 minutes on 8 cores and 58 CPU-minutes,
apt and pip included. The earlier `make check` at commit ecf7cc0 took 25.5 minutes and 72 CPU-minutes while other runs
shared the machine. `signoff run signoff/pa.toml` takes about 16 minutes of it (the rows about 12 and the two planted
faults about 4), and the six cell configurations about 6 minutes, most of it the extraction and LVS of `pa_output`.

| Bench | Runs in a whole run | CPU per run | Target per run |
|---|---|---|---|
| ac | 5 | 1.7 s | 15 s |
| power | 5 | 19.9 s | 60 s |
| cal | 45 (5 nominal, 40 with samples) | 16.8 s | 45 s |
| cal_fast | 5 | 14.6 s | |
| cal_early | 1 | 17.2 s | |
| system | 5 | 25.6 s | 120 s |
| trim | 60 with samples | 1.8 s | 10 s |
| comparator_offset | 60 with samples | 9.6 s | 30 s |
| model | 5, and 5 more for the fault `output_match_cap` | 31 s (before the drawing) | 90 s |
| logic | 1, and 1 more for the fault `start_keeps_code` | 2.7 s (before the drawing) | 30 s |
| flow | 1 | 223 s (before the drawing) | 300 s |
| driver_idle, match_cap, sense_ratio | 3 each on their own cells (sense_ratio 90 with samples) | 2.6 s, 0.5 s, 0.4 s | 30 s |
| comparator's own offset | 3 on its own cell | 10.8 s | 30 s |
| mirror, dac_step | 3 each on their own cells | under 5 s | |

## Layout of the project

| Folder | Contents |
|---|---|
| `circuit/` | one SPICE subcircuit for each block, and the hierarchy files `pa_rf.spice` and `pa_top.spice` |
| `layout/` | one klayout.db script for each drawn cell, on the shared shapes of `primitives.py` |
| `rtl/` | the calibration logic, its wrapper for ngspice's `d_cosim`, its testbench and its reset test |
| `model/` | the envelope model, its testbench and the two-tone configuration |
| `flow/` | the OpenROAD flow's configuration of the logic, its constraints and the script that runs and times it |
| `bench/` | the ngspice decks and their shared fixtures |
| `scripts/` | the generator of the DAC's unit array, the finger merge, the gate resistance insertion, the crossings runner, the logic testbench's runner and the datasheet's plot script |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/` | the configuration of the crossing corners, outside the sign-off run |
| `tests/` | unit tests, and under `faults/` the planted faults, each a patch applied to a copy of the project |
| `doc/` | the datasheet with its figures, the design review, the design notes, the crossings table and the two-tone record |

# padriver-biascal

padriver-biascal is a 2.44 GHz linear class-AB power amplifier on SKY130 for the transmitter of an industrial
sensor node. It delivers its output into 50 ohm from a 3.0 to 3.6 V PA rail, and its quiescent current trims itself at
power-up. A successive-approximation search in SystemVerilog sets a 6-bit PMOS current-steering DAC until a 1:8
replica of the output stage draws its target current, judged by a StrongARM comparator. The output device shares the
replica's gate voltage, so it then draws eight times that current.

The output stage is a thin-oxide nfet_01v8 under a thick-oxide nfet_g5v0d10v5 cascode. The cascode gate is held low
enough that the thin device stays within its rating while the cascode drain swings well beyond the 1.8 V rating.

```
                 vdd                                         vpa
                  |                                           |
                coil                                        coil (drain feed)
                  |                                           |
rf_in --Cin--+--[ pa_driver ]--Cs--Rs--+-- g_out --[ pa_output: thin + cascode ]-- d_out --[ pa_match ]-- rf_out
             |                         |                     | vcas
        Rb to bias                    coil                   |
                                       |   g_rep --[ replica 1:8, same cascode ]-- sense --Rsense-- vpa
                 [ bias_dac ]--vbias---+----------^                       |
                     ^ code[5:0]                         [ comparator on vpa ]-- ref --Rref-- vpa
                     |                                     | cmp, valid   ^
                [ pa_cal logic ] <-------------------------+      [ bias_ref ] <-- iref
                  clk  rst_n  en  -> done
```

## Results

The output stage with its replica (`pa_output`) and the bias DAC (`bias_dac`) are drawn and simulated from their
extracted layouts. The other blocks (driver, match, bias references, sense resistors, comparator and coils) are
simulated from their schematics with junction areas and estimated wire capacitance. signoff marks a row "met on the
schematic" whenever any block of its bench is still a schematic, so its report says so for every row below.

Every figure below was made by `signoff run signoff/pa.toml`, started by `make check` in the project on 2026-12-21,
in the bench that the last column names. Rows marked with samples ran 8 fixed-seed mismatch samples at each of the
five corners (40 runs). Stretch rows gate nothing.

| Row | Limit | tt | Worst (corner) | Status | Bench |
|---|---|---|---|---|---|
| Output P1dB | at least 13 dBm | 16.07 dBm | 14.58 dBm (ff_cold), 14.84 dBm at ss_hot | met | power |
| Small-signal gain at 2.44 GHz | at least 14 dB | 19.88 dB | 17.20 dB (ss_hot) | met | ac |
| PAE at P1dB, both rails | at least 20% | 37.3% | 29.5% (ff_cold) | met | power |
| PAE at P1dB, typical (stretch) | at least 30% | 37.3% | | met | power |
| Stability factor K, 0.1 to 10 GHz | above 1 | 7.29 | 3.47 (ff_cold) | met | ac |
| Stability determinant, 0.1 to 10 GHz | below 1 | 0.964 | 0.975 (ff_cold) | met | ac |
| Iq after calibration, with samples | within 10% | -2.7 to +2.1% | -4.0% (ff_cold, sample 1) | met | cal |
| Iq at the reset code 32 (stretch, no limit) | printed | +4.5 to +14.5% | +18.9% (ff_hot, sample 6) | printed | cal |
| Calibration time from `en` | at most 64 cycles | 58.8 cycles | 58.8 cycles (every corner) | met | cal |
| Quiescent power, all rails | at most 100 mW | 63.6 mW | tt only | met | system |
| Whole circuit gain after its own calibration, typical | at least 14 dB | 20.09 dB | tt only | met | system |
| Whole circuit gain after its own calibration | at least 14 dB | 20.09 dB | 17.51 dB (ss_hot) | met | system |
| Envelope model P1dB less the transistors' P1dB | within 1 dB | -0.13 dB | -0.16 dB (ff_cold) | met | model |
| Two-tone IM3 at 6 dB back-off, model (stretch) | at most -25 dBc | -40.3 dBc | -31.0 dBc (ss_cold) | met | model |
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
| Thin-oxide \|Vgs\| | at most 1.98 V | 1.50 V | 1.67 V (ss_cold) | power |
| Thin-oxide \|Vgd\| | at most 1.98 V | 1.65 V | 1.82 V (ff_hot) | power |
| Output input device Vds | at most 1.98 V | 1.12 V | 1.17 V (ff_cold) | power |
| Cascode Vds | at most 10.5 V | 5.27 V | 5.59 V (ff_cold) | power |
| Cascode \|Vgd\| | at most 5.5 V | 4.34 V | 4.78 V (ff_hot) | power |
| Iq after calibration with 100 ns supply ramps and `en` as the supplies reach range | within 10% | +0.24% | -0.83% (ss_hot) | cal_fast |
| `done` before vpa is in range, with `en` raised before the vpa ramp | 0 | 0 | tt only | cal_early |
| Logic's code less the code of a static search on the same devices, with samples | within one step | -1 to +1 | -1 and +1 | cal |
| Iq after the static trim search, mean and 3 sigma of 30 samples | within 7.5% | | -4.35 to +4.77% (ss_cold), -3.70 to +3.36% (ff_hot) | trim |
| Comparator offset, mean and 3 sigma of 30 samples, share of the 0.4 V sense drop | within 2.25% | -1.66 to +1.43% | -1.55 to +1.43% at ss_cold | comparator_offset |
| Envelope model output P1dB | at least 13 dBm | 16.07 dBm | 14.43 dBm (ff_cold) | model |
| Envelope model gain less the transistors' gain, largest at the fine levels | within 0.3 dB | -0.076 dB | -0.076 dB (tt) | model |
| Envelope model AM-PM less the transistors' AM-PM, largest at the fine levels | within 3 degrees | +0.39 deg | +0.39 deg (tt) | model |

The driver's drain amplitude and peak Vds are printed by `power` without a row, because its drain is fed from vdd
through a coil and no Vds limit can hold on it at ff (review item D1). Over the sweep up to 3 dB beyond P1dB, the
amplitude is 0.14 V (ff_cold) to 0.33 V (ss_cold), and the peak Vds is 1.91 V (ss_hot) to 2.22 V (ff_hot). The trimmed
code of the RF testbenches is 22 at tt, 29 at ss_cold, 23 at ss_hot, 27 at ff_cold and 17 at ff_hot.

The run ends SIGNOFF PASS on all three configurations, and the pending list is empty.

### Envelope model

`model/envelope.py` is a complex-envelope model, y = G(\|x\|) exp(j Phi(\|x\|)) x/\|x\|, with G and Phi interpolated
linearly in dB and degrees from a table. The `model` testbench builds the table at its own corner from a single-tone
transistor sweep of the RF path in 2 dB steps (the same trim and the same fundamental measurement as `power`), and
finds the model's P1dB. It then simulates the transistors at six levels 0.5 dB apart around that input, on a grid 0.25
dB off the table's, and finds their own P1dB from these levels. The model's gain and AM-PM are compared with the
transistors' at the same levels, because a single tone alone would pass a wrong or zero AM-PM (review item D5). The
transistors' AM-PM there reaches -4.5 degrees at tt and -7.4 degrees at ss_cold, so a model with no AM-PM fails its
row at those corners.

The two-tone figure takes two equal tones 40 MHz apart whose total average input power is 6 dB below the model's input
P1dB. `make two-tone` simulates the same two tones on the transistors at tt and records both IM3 figures in
`doc/two_tone.csv`. On 2026-12-21, at a total input of -8.86 dBm, the transistors gave -40.7 dBc and the model
-40.3 dBc.

| Corner | Transistors' P1dB | Model P1dB | Difference | Gain error | AM-PM error | IM3, model |
|---|---|---|---|---|---|---|
| tt | 16.20 dBm | 16.07 dBm | -0.13 dB | -0.076 dB | +0.39 deg | -40.3 dBc |
| ss_cold | 16.50 dBm | 16.42 dBm | -0.08 dB | -0.060 dB | +0.39 deg | -31.0 dBc |
| ss_hot | 14.84 dBm | 14.77 dBm | -0.06 dB | -0.072 dB | +0.12 deg | -45.3 dBc |
| ff_cold | 14.59 dBm | 14.43 dBm | -0.16 dB | -0.033 dB | -0.23 deg | -35.8 dBc |
| ff_hot | 15.10 dBm | 14.94 dBm | -0.16 dB | -0.072 dB | +0.08 deg | -37.6 dBc |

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
63.6 mW.

### Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project, and each must turn a passing row into a
failing one. All four were caught in the run above.

| Fault | Slip | Caught by |
|---|---|---|
| `input_dc_path` | the driver gate wired ahead of the input capacitor | `gain` |
| `output_match_cap` | the series match capacitor typed 14.9 um long in place of 24.9 um (0.76 pF) | `model_p1db_dbm`, 12.56 dBm at ff_cold |
| `start_keeps_code` | a new calibration does not load the reset code | `logic_failures` |
| `replica_finger_drain` | one replica finger pair's drain strapped to the output drain in the layout script | LVS of `pa_output` |

### Drawn cells

Each drawn cell has a configuration of its own, whose rows are judged on that cell alone at tt, ss_cold and ff_hot,
with zero DRC errors in KLayout's deck and Magic's full rules and an LVS match. The figures come from
`signoff run signoff/pa_output.toml` and `signoff run signoff/bias_dac.toml` in the same `make check`.

| Row | Limit | tt | ss_cold | ff_hot | Cell |
|---|---|---|---|---|---|
| Output-to-replica current ratio against 8, drains at their quiescent voltages | within 3% | +0.44% | +0.33% | +0.66% | pa_output |
| Code steps of the master current, smallest to largest, over codes 0 to 63 | above 0, at most 2% | 0.87 to 1.91% | 0.87 to 1.91% | 0.88 to 1.92% | bias_dac |

The `dac_step` testbench reads the master current through a copy of the master's two fingers, whose drain a bench
follower holds at `vbias`, because a device inside the extracted cell cannot be probed. The largest step is the
first, one unit over the 52 of the pedestal.

Both cells are drawn by `layout/core.py` from the kit's layers. `pa_output` is 47,000 um2 with 3,198 fF of
extracted wiring, and `bias_dac` is 11,078 um2 with 1,189 fF.

- `pa_output`: the 80 output and 10 replica fingers of 6 um share one continuous thin diffusion with two dummy
  fingers at each end. The replica is five finger pairs, each sharing its `mid_rep` drain, between output groups of
  4, 24, 12, 12, 24 and 4 fingers, so every boundary is a shared vss source. The mean stress term
  1/(SA + 0.5 L) + 1/(SB + 0.5 L) is 0.10374 per um for the replica and 0.10267 per um for the output fingers
  (+1.05%), which a test holds within 5%. Each cascode finger of 24 um sits above a thin finger, one diffusion
  island per group. Its drains rise through sparse contact stacks to fourth metal, so the drain and source strips
  never run side by side, which holds the drain-to-source wiring capacitance to 54 fF. Gates are contacted at both
  ends, and the poly gate resistance is 2.01 ohm (output), 16.1 ohm (replica), 2.41 ohm (output cascode) and
  19.3 ohm (replica cascode). The MIMs on `vcas` and `g_rep` sit beside the rows.
- `bias_dac`: the 115 current units form a 5 by 23 array in one n-well inside a ring of 60 dummy units. Bit 0 is at
  the centre and every other bit is placed in point-symmetric pairs, with the pedestal filling the rest. Each bit's
  switches sit in their own n-well tied to the bit's unit drain, beside the array with the inverters, the master,
  the 5 kohm feed and the 5 pF MIM.

The amplifier's testbenches simulate Magic's extraction of each cell with the parallel fingers of every transistor
merged into one multi-finger device and the shorted dummies dropped (`scripts/merge_fingers.py`). The capacitors and
resistors stay as extracted, and signoff checks that the merged netlist matches the schematic and keeps Magic's
capacitance.

### Gate resistance

Capacitance-only extraction leaves the poly gate resistance out. `make gate-resistance` runs `ac` at ff_cold with
the resistances above in series at the gates of the merged extraction. On 2026-12-20 it gave K min 1.98 and a gain of
24.34 dB, against 3.47 and 24.40 dB without them, so the amplifier stays stable with the gate resistance included.

### Crossings

`make crossings` runs `ac`, `power`, `trim`, `cal_fast` and `comparator_offset` once at each of the twelve crossings
of the specification's ranges that the five corners leave out (ss and ff, -40 and 105 C, both supplies low or both
high, passives low or high), with the drawn core extracted, and writes `doc/crossings.csv`. In its run on 2026-12-20
all 60 runs met their rows. The closest figures were a P1dB of 14.16 dBm (ss, 105 C, supplies low, passives low), a
thin-oxide \|Vgd\| of 1.92 V (ss, 105 C, supplies high, passives high), a gain of 17.09 dB and K of 4.78. An earlier
run on the schematic found the thin-oxide \|Vgd\| at 2.11 V at ff, 105 C, supplies high and passives high, which led
to the change of the driver bias that the design notes describe.

Anything not met or not built would be listed with its reason in `signoff/pending`, which `make check` prints. The
list is empty.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| rf_in | input | RF | 50 ohm input, AC-coupled inside |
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
| `make check` | builds the logic, the DAC netlist, the layout and its merged extraction, runs the unit tests, prints the pending list, then runs `signoff run` on `signoff/pa.toml`, `signoff/pa_output.toml` and `signoff/bias_dac.toml` |
| `make layout` | draws `pa_output` and `bias_dac` into `build/gds/` and writes their gate resistances |
| `make extracted` | extracts both cells with Magic and merges their fingers into `build/merged/` |
| `make test` | runs the unit tests of the layout script and the Python tools |
| `make crossings` | runs the block testbenches at the crossings of the specification's ranges and writes `doc/crossings.csv` (outside the sign-off run) |
| `make gate-resistance` | runs `ac` at ff_cold with the layout's gate resistances added (outside the sign-off run) |
| `make logic` | runs the logic's self-checking testbench and reset test in Icarus |
| `make flow` | runs the OpenROAD flow on the logic and prints its slack, violations and power |
| `make two-tone` | runs a transistor two-tone at tt beside the model's and writes `doc/two_tone.csv` (outside the sign-off run) |
| `make datasheet` | runs `ac`, `cal` and `power` (swept 8 dB past its sign-off range) at every corner and `model` at tt, and draws the datasheet's figures into `doc/` (outside the sign-off run) |

`bash .ci/run` installs the packages that these use and runs `make check`.

## CPU time

Each figure is the user CPU time of one simulation at tt with both drawn cells extracted, measured on 2026-12-20 by
running the deck that `signoff run` wrote for it once more with ngspice. `trim` has no run at tt, so its figure is one
ss_cold sample. The `model` figure was measured on 2026-12-21 by running the bench again in a copy of its run folder
from `make check`, and the `logic` and `flow` figures with `/usr/bin/time` around `signoff sim` of those two benches
(user and system time, signoff included). The whole `make check` on 2026-12-21 took 63 CPU-minutes and 19 minutes on 8
cores, of which `signoff run signoff/pa.toml` with its three planted faults took about 12 minutes.

| Bench | Runs in a whole run | CPU per run | Target per run |
|---|---|---|---|
| ac | 5, and 5 more for the fault `input_dc_path` | 1.2 s | 15 s |
| power | 5 | 19.7 s | 90 s |
| cal | 45 (5 nominal, 40 with samples) | 19.1 s | 45 s |
| cal_fast | 5 | 14.0 s | |
| cal_early | 1 | 22.2 s | |
| system | 5 | 24.1 s | 120 s |
| trim | 60 with samples | 1.8 s | 10 s |
| comparator_offset | 60 with samples | 7.7 s | 30 s |
| mirror, dac_step | 3 each, on their own cells | under 5 s | |
| model | 5, and 5 more for the fault `output_match_cap` | 31 s | 90 s |
| logic | 1, and 1 more for the fault `start_keeps_code` | 2.7 s | 30 s |
| flow | 1 | 223 s | 300 s |

The extraction of both cells and their LVS in `make extracted` take about 2 minutes, and the two drawn-cell
configurations, with DRC, LVS, extraction and the planted layout fault, about 6 minutes.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuit/` | one SPICE subcircuit for each block, and the hierarchy files `pa_rf.spice` and `pa_top.spice` |
| `layout/` | `core.py`, the klayout.db script that draws `pa_output` and `bias_dac` |
| `rtl/` | the calibration logic, its wrapper for ngspice's `d_cosim`, its testbench and its reset test |
| `model/` | the envelope model, its testbench and the two-tone configuration |
| `flow/` | the OpenROAD flow's configuration of the logic, its constraints and the script that runs and times it |
| `bench/` | the ngspice decks and their shared fixtures |
| `scripts/` | the generator of the DAC's unit array, the finger merge, the gate resistance insertion, the crossings runner, the logic testbench's runner and the datasheet's plot script |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/` | the configuration of the crossing corners, outside the sign-off run |
| `tests/` | unit tests, and under `faults/` the planted faults, each a patch applied to a copy of the project |
| `doc/` | the datasheet with its figures, the design review, the design notes, the crossings table and the two-tone record |

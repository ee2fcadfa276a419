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

Every figure below comes from the schematic netlists with junction areas and estimated wire capacitance, since no
block is drawn yet. Each was made by `signoff run signoff/pa.toml` (the run that `make check` starts) on 2026-12-20,
in the bench that the last column names. Rows marked with samples ran 8 fixed-seed mismatch samples at each of the
five corners (40 runs). Stretch rows gate nothing.

| Row | Limit | tt | Worst (corner) | Status | Bench |
|---|---|---|---|---|---|
| Output P1dB | at least 13 dBm | 16.04 dBm | 14.35 dBm (ff_cold), 14.60 dBm at ss_hot | met | power |
| Small-signal gain at 2.44 GHz | at least 14 dB | 20.40 dB | 17.75 dB (ss_hot) | met | ac |
| PAE at P1dB, both rails | at least 20% | 37.2% | 28.4% (ff_cold) | met | power |
| PAE at P1dB, typical (stretch) | at least 30% | 37.2% | | met | power |
| Stability factor K, 0.1 to 10 GHz | above 1 | 7.90 | 3.98 (ff_cold) | met | ac |
| Stability determinant, 0.1 to 10 GHz | below 1 | 0.963 | 0.973 (ff_cold) | met | ac |
| Iq after calibration, with samples | within 10% | -1.2 to +1.6% | +2.45% (ff_cold, sample 7) | met | cal |
| Iq at the reset code 32 (stretch, no limit) | printed | +7.3 to +15.5% | +19.7% (ff_hot, sample 1) | printed | cal |
| Calibration time from `en` | at most 64 cycles | 58.8 cycles | 58.8 cycles (every corner) | met | cal |
| Quiescent power, all rails | at most 100 mW | 63.7 mW | tt only | met | system |
| Whole circuit gain after its own calibration, typical | at least 14 dB | 20.45 dB | tt only | met | system |
| Whole circuit gain after its own calibration | at least 14 dB | 20.45 dB | 17.97 dB (ss_hot) | met | system |
| Envelope model P1dB against the transistors | within 1 dB | | | pending, no model yet | |
| Two-tone IM3 at 6 dB back-off (stretch) | at most -25 dBc | | | pending, no model yet | |
| Logic testbench failures, cases and reset unknowns | 0, 64 or more, 0 | | | pending, no testbench yet | |
| Flow setup and hold slack, violations | 0 ns or more, 0 | | | pending, no flow yet | |

The project adds its own rows, all met in the same run.

| Row | Limit | tt | Worst (corner) | Bench |
|---|---|---|---|---|
| Thin-oxide \|Vgs\| at 3 dB beyond P1dB | at most 1.98 V | 1.45 V | 1.52 V (ff_hot) | power |
| Thin-oxide \|Vgd\| at 3 dB beyond P1dB | at most 1.98 V | 1.58 V | 1.95 V (ff_hot) | power |
| Output input device Vds at 3 dB beyond P1dB | at most 1.98 V | 1.11 V | 1.15 V (ff_cold) | power |
| Cascode Vds at 3 dB beyond P1dB | at most 10.5 V | 5.37 V | 5.83 V (ff_hot) | power |
| Cascode \|Vgd\| at 3 dB beyond P1dB | at most 5.5 V | 4.41 V | 5.04 V (ff_hot) | power |
| Iq after calibration with 100 ns supply ramps and `en` as the supplies reach range | within 10% | +0.12% | -0.38% (ff_hot) | cal_fast |
| `done` before vpa is in range, with `en` raised before the vpa ramp | 0 | 0 | tt only | cal_early |
| Logic's code less the code of a static search on the same devices, with samples | within one step | 0 to 1 | 1 and -1 | cal |

The driver's drain amplitude and peak Vds at 3 dB beyond P1dB are printed by `power` and have no row. The amplitude is
0.15 to 0.24 V at four corners and 0.40 V at ff_hot, where the plan's budget is 0.25 V, so it stays on the pending
list. The peak Vds is 1.81 V (ss_cold) to 2.27 V (ff_hot). The trimmed code of the RF testbenches is 23 at tt, 29 at
ss_cold, 24 at ss_hot, 26 at ff_cold and 17 at ff_hot.

Everything that is not met or not built yet is listed with its reason in `signoff/pending`, which `make check`
prints. The run ends SIGNOFF OPEN, so the design is not signed off.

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

The project needs these tools on the machine: `signoff` (the sign-off command, which runs the benches at every corner
and judges each figure against the specification), ngspice 45 with its XSPICE code models and the Icarus Verilog
bridge `ivlng`, Icarus Verilog, GNU Make and Python 3, with the SKY130 PDK under `$PDK_ROOT`. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
the pending list, `signoff/pending`, and the design is not signed off.

## Use

| Command | What it does |
|---|---|
| `make system` | builds the logic and runs the whole circuit at the typical corner: power-up, calibration by its own logic, then amplification at -10 dBm, printing its figures |
| `make check` | builds the logic and the DAC netlist, prints the pending list, then runs `signoff run signoff/pa.toml` at every corner |

`bash .ci/run` installs the packages that these use and runs `make check`.

## CPU time

Each figure is the user CPU time of one run of the bench at tt, measured with `signoff sim signoff/pa.toml BENCH
--corner tt --samples 0` on 2026-12-20. The whole `signoff run`, with 66 simulations and the 5 of the planted fault, took
35.7 CPU-minutes and 5.0 minutes on 8 cores.

| Bench | Runs in a whole run | CPU per run | Target per run |
|---|---|---|---|
| ac | 5, and 5 more for the planted fault | 2.6 s | 15 s |
| power | 5 | 45.8 s | 90 s |
| cal | 45 (5 nominal, 40 with samples) | 34.9 s | 45 s |
| cal_fast | 5 | 25.7 s | |
| cal_early | 1 | 34.8 s | |
| system | 5 | 40.7 s | 120 s |

## Layout of the project

| Folder | Contents |
|---|---|
| `circuit/` | one SPICE subcircuit for each block, and the hierarchy files `pa_rf.spice` and `pa_top.spice` |
| `rtl/` | the calibration logic and its wrapper for ngspice's `d_cosim` |
| `bench/` | the ngspice decks and their shared fixtures |
| `scripts/` | the generator of the DAC's unit array |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/faults/` | planted faults, each a patch applied to a copy of the project |
| `doc/` | the design review and the design notes |

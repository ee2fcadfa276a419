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

RESULTS_TABLE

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

A strobe whose comparator outputs do not differ (`valid` low) restarts the search from Start with `done` low, so an
`en` that arrives before vpa never produces `done`. A falling `en` during a search returns the logic to idle with the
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

CPU_TABLE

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

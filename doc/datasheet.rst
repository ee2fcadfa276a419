padriver-biascal datasheet
==========================

Description
-----------

padriver-biascal is a 2.44 GHz linear class-AB power amplifier on SKY130 that drives 50 ohm from a 3.0 to 3.6 V PA
rail. A class-AB driver feeds a thin-oxide nfet_01v8 output device under a thick-oxide nfet_g5v0d10v5 cascode, and a
series MIM couples the drain to the output port. The output stage idles at 16 mA, set at power-up by a calibration
loop. A 1:8 replica of the output stage shares its gate voltage, and a 6-bit PMOS current-steering DAC sets that
voltage. A StrongARM comparator on vpa compares the replica's drop across a 200 ohm sense resistor with the drop of
the reference current across 20 kohm, and a successive-approximation search in the calibration logic keeps each DAC
bit while the replica draws less than its 2 mA target. The output device then draws eight times the replica current.

The figures of this datasheet, its curves and its stress tables come from the runs of 2026-12-21 named under
Electrical characteristics, made before ``pa_driver``, ``pa_match``, ``sense_pair`` and ``comparator`` were drawn and
before the interstage and the input were retuned (0.72 nH drain coil, 6.8 pF drain bypass, 3.4 nH input shunt coil).
Those runs have not been repeated on the drawn circuit, so the figures under Electrical characteristics, Curves and
Device stress describe the earlier circuit. The figures of Supplies, Calibration timing, Modes, Ruggedness and
Predistortion come from the ``rugged`` run, the sign-off run of the drawn circuit with its modes, its 10 pF cascode
gate bypass and its predistortion tables, and the README gives every sign-off figure of that run.

Block diagram
-------------

::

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
                      clk  rst_n  en  pd  lp  -> done                       ^ pd  lp

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 10 66

   * - Pin
     - Direction
     - Domain
     - Function
   * - rf_in
     - input
     - RF
     - 50 ohm input, AC-coupled inside
   * - rf_out
     - output
     - RF
     - 50 ohm output, AC-coupled inside
   * - clk
     - input
     - vdd
     - calibration clock, 8 MHz
   * - rst_n
     - input
     - vdd
     - asynchronous reset, active low, which sets code 32 and holds ``done`` low
   * - en
     - input
     - vdd
     - a rising edge starts a calibration
   * - pd
     - input
     - vdd
     - sleep while high: the bias is off and its nodes are clamped, the logic keeps its code and ``done``
   * - lp
     - input
     - vdd
     - low-power bias while high: the output stage trims to 8 mA; a change lowers ``done``
   * - iref
     - input
     - analog
     - reference current, 20 uA into the pin
   * - done
     - output
     - vdd
     - high once a calibration has finished, with the code held
   * - vdd
     - supply
     -
     - driver, bias and logic rail
   * - vpa
     - supply
     -
     - PA rail
   * - vss
     - supply
     -
     - ground

Supplies
--------

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Supply
     - Range
     - Loads
   * - vdd
     - 1.62 to 1.98 V
     - driver, bias references, DAC, calibration logic, logic levels of clk, rst_n, en, pd, lp and done
   * - vpa
     - 3.0 to 3.6 V
     - output stage, replica, comparator core, sense and reference resistors
   * - iref
     - 20 uA
     - reference of the calibration target, from a source whose leakage across the pin is at most 0.1% of 20 uA
       (for example 100 Mohm in parallel with 1 pF)

The quiescent power of all rails at the typical corner after calibration is 63.4 mW at full bias and 34.2 mW in the
low-power mode (``rugged`` run). The calibration logic draws no supply current in ngspice, so its share is taken from
the power report of its OpenROAD flow at the tt library, 18.6 uW at 8 MHz, and the totals stay 63.4 and 34.2 mW.
Asleep with ``clk`` stopped, both rails draw 0.008 uA at tt and the logic leaks 0.0006 uA.

Calibration timing
------------------

``en`` must rise after vdd and vpa are both within their ranges, and no sooner than 5 us after ``pd`` falls or
``lp`` changes. The calibration then takes 39 cycles of the 8 MHz clock (38.8 cycles from the 50% point of ``en``
to that of ``done``, 4.85 us, ``cal`` and ``cal_lp`` in the ``check`` run).

.. list-table::
   :header-rows: 1
   :widths: 24 10 66

   * - Step
     - Cycles
     - Action
   * - Reset
     -
     - code 32, ``done`` low, comparator not clocked
   * - Synchronise
     - 2
     - ``en`` passes two flip-flops
   * - Start
     - 1
     - code 32, ``done`` low
   * - Settle
     - 6
     - the bias network starts up with the comparator idle, and Settle lasts to the end of any wake wait
   * - Bit k, k = 5 down to 0
     - 5 each
     - trial bit set, the comparator strobed 4 cycles (500 ns) later and its decision taken on the fifth cycle;
       the bit is kept when the comparator reports the replica below target, and ``done`` rises with the decision
       on bit 0
   * - Wake wait
     - 40
     - after ``pd`` falls or ``lp`` changes, counted from the synchronised edge; no strobe comes before it ends

The 500 ns from a trial code to its strobe is at least twice the settling of the sense node after the largest
step of a bit decision, a 16-code step, which the ``dac_settle`` and ``dac_settle_lp`` testbenches hold to 250 ns
at every corner.

A strobe whose comparator outputs do not differ (``valid`` low) restarts the search from Start with ``done`` low, so
a decision taken without vpa is never kept. A falling ``en`` during a search returns the logic to idle with the code
held and ``done`` low.

The logic is implemented on sky130_fd_sc_hd by the stock OpenROAD flow (``make flow``) in 234 cells and 2352 um2
of cell area. Timed alone at the ss and ff libraries at -40 and 100 C with a 5% derate, its worst setup slack is
58.36 ns (ss, -40 C) and its worst hold slack 0.190 ns (ff, -40 C) against the 125 ns clock, and it routes with no
design-rule or antenna violation (``flow``, ``rugged`` run). Its self-checking testbench passes 171 cases, and its
reset test in Icarus finds no unknown output (``logic``, ``rugged`` run).

Modes
-----

``pd`` and ``lp`` are vdd-domain inputs. The bias switches in ``bias_ref`` follow them directly, and the calibration
logic takes both through synchronisers. Every figure of this section comes from the ``rugged`` run, ``make check``
of 2026-12-21 on the drawn circuit with every block simulated from its extracted layout (the README gives its
report), and the figures of Electrical characteristics, Curves and Device stress still describe the earlier circuit.

Sleep
~~~~~

With ``pd`` high the reference mirror, the DAC units, the driver's bias and its feeds from vpa and vdd, and the
cascode-gate divider are off. Clamps pull ``vbias``, ``ibd`` and ``vcas`` to vss (``vcas`` through a thick-oxide
device) and ``vbp`` to vdd, and ``iref`` is grounded, so the pin's reference current, if the system leaves it on,
flows to vss and is not counted below. The output stage, the replica and the driver then carry no current, and the
cascode holds the drain with \|Vgd\| at most vpa. The logic keeps its code and ``done``, ignores ``en``, and a search
in progress stops with ``done`` low. When ``pd`` falls, the amplifier wakes at the held code with no new search.

.. list-table::
   :header-rows: 1
   :widths: 46 10 10 10 10 14

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
   * - Supply current of vdd and vpa, 10 us after ``pd`` rises, ``clk`` stopped
     - 0.002 (ss_cold)
     - 0.008
     - 1.37 (ff_hot)
     - uA
     - 0.8 at tt, 20
   * - Leakage of the calibration logic, tt library (flow's power report)
     -
     - 0.0006
     -
     - uA
     - 0.2
   * - Time from ``pd`` rising until every clamped node is within 20 mV of its rail
     - 0.16 (ff_cold)
     - 0.25
     - 0.39 (ss_hot)
     - us
     - 1
   * - Output-stage Iq 5 us after ``pd`` falls, against its value before sleep
     - -0.0001 (ff_hot)
     - 0
     - 0
     - %
     - within 2
   * - Time after ``pd`` falls until the output-stage Iq is last within 2% of its value before sleep
     - 0.64 (ff_hot)
     - 0.95
     - 1.51 (ss_cold)
     - us
     -
   * - Thin-oxide \|Vgd\| of the output and replica devices and Vds of the reference copy in sleep
     - 0.40 (ff_hot)
     - 0.55
     - 0.59 (ss_cold)
     - V
     - 1.98
   * - Cascode \|Vgd\| in sleep
     - 3.0 (ss)
     - 3.3
     - 3.6 (ff)
     - V
     - 5.5

The sum of the transistors' sleep current and the logic's leakage is 0.009 uA at tt, against 1 uA.

Low-power mode
~~~~~~~~~~~~~~

With ``lp`` high, ``bias_ref`` halves the reference current into Rref and takes the DAC unit current to 0.4 of its
full value, so the replica trims to 1 mA and the output stage to 8 mA at codes of 17 (ff_hot) to 36 (ss_cold),
against 18 to 29 at full bias. The driver's share of the mirror rises from 29 uA to about 40 uA in this mode, which
keeps the gain above 14 dB with the output stage at half its current. A change of ``lp`` lowers ``done``, and a new
calibration is needed.

.. list-table::
   :header-rows: 1
   :widths: 40 9 9 9 9 9 9 6

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Unit
     - Limit
   * - Output P1dB at 2.44 GHz into 50 ohm
     - 16.15
     - 16.52
     - 14.33
     - 16.23
     - 14.09
     - dBm
     - 11
   * - Small-signal gain at 2.44 GHz
     - 17.59
     - 18.61
     - 15.63
     - 21.52
     - 16.83
     - dB
     - 14
   * - Least stability factor K, 0.1 to 10 GHz
     - 30.6
     - 36.9
     - 58.4
     - 12.5
     - 26.6
     -
     - 1
   * - Greatest \|delta\|, 0.1 to 10 GHz
     - 0.836
     - 0.842
     - 0.840
     - 0.831
     - 0.830
     -
     - 1
   * - PAE at P1dB, both rails
     - 37.3
     - 40.9
     - 30.7
     - 39.1
     - 27.4
     - %
     -
   * - PAE at 10 dBm output, both rails
     - 17.5
     - 19.6
     - 17.9
     - 17.1
     - 15.6
     - %
     -
   * - PAE at 10 dBm output, full bias, for comparison
     - 13.6
     - 15.0
     - 14.7
     - 12.9
     - 12.3
     - %
     -

The quiescent power of both rails after the calibration in this mode is 34.2 mW at tt, against 36 mW. Over 8
mismatch samples the calibrated Iq lies within -5.10 to +1.27% of 8 mA at ss_cold and ff_hot, and the calibration
takes 38.8 cycles. The oxide stress of the low-power sweep up to 3 dB beyond its P1dB stays within the limits of
the full bias: thin-oxide \|Vgs\| 1.81 V (ss_cold) and \|Vgd\| 1.81 V (ff_hot), cascode \|Vgd\| 4.79 V (ff_cold).

The comparator's 3-sigma offset at this mode's common mode (vpa - 0.2 V) is -4.48 to +3.43 mV at tt over 30
samples, against 4.5 mV, so it has almost no margin. The static trim of 30 samples gives -7.68 to +6.62% at
ss_cold (mean and 3 sigma), which misses its 7.5% budget, and -5.53 to +4.50% at ff_hot. The README lists this
with its reason.

.. figure:: pa_modes_pae.png

   PAE against output power at 2.44 GHz in both modes, tt and the corner of least P1dB of each mode, from the
   ``power`` and ``power_lp`` runs of the ``rugged`` run (``scripts/plots.py modes``).

Sequencing
~~~~~~~~~~

- ``clk`` must be stopped while ``pd`` is high. It may stop in the same instant as ``pd`` rises, since ``pd`` acts on
  the logic at once; a clock left running would add its clock power to the sleep current.
- ``en`` must rise no sooner than 5 us after ``pd`` falls or ``lp`` changes. An earlier ``en`` is accepted, but its
  first strobe waits until 5 us (40 cycles) have passed, and the calibration then takes up to 74 cycles from ``en``
  (73.7 in ``cal_lp_change``), more than the 64 of the specification.
- A change of ``lp`` lowers ``done``, and a change during a search returns the logic to idle with the code held.
- With ``pd`` high from power-up, the supplies may ramp in any order. An ``en`` held high right through a sleep starts
  no new search at wake-up.
- ``rst_n`` should be held low for at least three ``clk`` cycles with ``lp`` driven, so the logic knows the mode.

Electrical characteristics
--------------------------

The conditions are a 2.44 GHz tone from 50 ohm into a 50 ohm load, with the bias calibrated, at the five corners of
the specification.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 16 34

   * - Corner
     - Process
     - vdd
     - vpa
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 3.3 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - 3.0 V
     - -40 C
     - high
   * - ss_hot
     - ss
     - 1.62 V
     - 3.0 V
     - 105 C
     - high
   * - ff_cold
     - ff
     - 1.98 V
     - 3.6 V
     - -40 C
     - low
   * - ff_hot
     - ff
     - 1.98 V
     - 3.6 V
     - 105 C
     - low

Minimum and maximum are taken over the five corners, with the corner in parentheses, and typical is tt. The Source
column says how the circuit was simulated. "extracted" means that the two drawn cells, ``pa_output`` and
``bias_dac``, were simulated from their extracted layouts and every other block from its schematic, "schematic"
means that every block of the testbench was a schematic, and "model" marks a figure of the envelope model. signoff
labels a row "met on the schematic" whenever any block of its testbench is still a schematic, so it labels the
extracted figures below that way too.

The Run column names one of three runs.

- ``check`` is ``make check`` of 2026-12-21, which ran ``signoff run`` on ``signoff/pa.toml``,
  ``signoff/pa_output.toml`` and ``signoff/bias_dac.toml`` (the README gives its report).
- ``datasheet`` is ``make datasheet`` of 2026-12-21, which ran ``ac`` and ``cal`` and then ``power`` with
  ``--at extend_db=8`` through ``signoff sim signoff/pa.toml``. Its figures agree with those of ``check`` to every
  digit that the README records. It also ran ``model`` at tt for the model's curves.
- ``two-tone`` is ``make two-tone`` of 2026-12-21, a transistor two-tone at tt beside the model's.

These figures describe the circuit before the driver, match, sense pair and comparator were drawn. The drawn circuit
gives less: an output P1dB of 13.70 dBm (ff_cold), a PAE of 25.2% (ff_hot) and a gain of 16.74 dB (ss_hot) in the
``rugged`` run, whose figures the README gives.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 7 10 8 8

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
     - Bench
     - Run
   * - Small-signal gain \|S21\| at 2.44 GHz
     - 17.20 (ss_hot)
     - 19.88
     - 24.40 (ff_cold)
     - dB
     - extracted
     - ac
     - datasheet
   * - \|S11\| at 2.44 GHz
     - -5.55 (ff_hot)
     - -5.47
     - -5.24 (ss_hot)
     - dB
     - extracted
     - ac
     - datasheet
   * - \|S22\| at 2.44 GHz
     - -7.75 (ff_cold)
     - -5.46
     - -4.35 (ss_cold)
     - dB
     - extracted
     - ac
     - datasheet
   * - Stability factor K, least value from 0.1 to 10 GHz
     - 3.47 (ff_cold)
     - 7.29
     - 13.3 (ss_hot)
     -
     - extracted
     - ac
     - datasheet
   * - Stability determinant \|delta\|, greatest value from 0.1 to 10 GHz
     - 0.950 (ss_hot)
     - 0.964
     - 0.975 (ff_cold)
     -
     - extracted
     - ac
     - datasheet
   * - Output P1dB
     - 14.58 (ff_cold)
     - 16.07
     - 16.42 (ss_cold)
     - dBm
     - extracted
     - power
     - datasheet
   * - Input P1dB
     - -8.80 (ff_cold)
     - -2.86
     - -1.37 (ss_hot)
     - dBm
     - extracted
     - power
     - datasheet
   * - PAE at P1dB, both rails
     - 29.5 (ff_cold)
     - 37.3
     - 40.4 (ss_cold)
     - %
     - extracted
     - power
     - datasheet
   * - Second harmonic at P1dB
     - -26.7 (ss_cold)
     - -24.0
     - -21.9 (ff_cold)
     - dBc
     - extracted
     - power
     - datasheet
   * - Third harmonic at P1dB
     - -28.0 (ff_cold)
     - -20.9
     - -18.2 (ss_cold)
     - dBc
     - extracted
     - power
     - datasheet
   * - Input power up to which every stress row holds at every corner
     -
     -
     - 0.7 (ff_cold)
     - dBm
     - extracted
     - power
     - datasheet
   * - Whole circuit gain after its own calibration, at -10 dBm
     - 17.51 (ss_hot)
     - 20.09
     -
     - dB
     - extracted
     - system
     - check
   * - Quiescent power, all rails
     -
     - 63.6
     -
     - mW
     - extracted
     - system
     - check
   * - Quiescent power of the calibration logic, 8 MHz, tt library
     -
     - 0.013
     -
     - mW
     - flow
     - flow
     - check
   * - Output-stage Iq error after calibration, nominal and 8 mismatch samples at each corner
     - -4.0 (ff_cold, sample 1)
     - +0.23
     - +2.2 (ff_cold)
     - %
     - extracted
     - cal
     - datasheet
   * - Output-stage Iq error at the reset code 32, same runs
     - -2.7 (ss_cold)
     - +9.95
     - +18.9 (ff_hot, sample 6)
     - %
     - extracted
     - cal
     - datasheet
   * - Output-stage Iq error after the static trim, mean and 3 sigma of 30 samples (ss_cold and ff_hot only)
     - -4.35 (ss_cold)
     -
     - +4.77 (ss_cold)
     - %
     - extracted
     - trim
     - check
   * - Calibration time from ``en`` to ``done``
     - 58.8
     - 58.8
     - 58.8
     - cycles
     - extracted
     - cal
     - datasheet
   * - Trimmed code, with samples
     - 15 (ff_hot)
     - 23
     - 35 (ss_cold)
     -
     - extracted
     - cal
     - datasheet
   * - Comparator offset, mean and 3 sigma of 30 samples as a share of the 0.4 V sense drop (tt and ss_cold only)
     - -1.66 (tt)
     -
     - +1.43 (tt, ss_cold)
     - %
     - schematic
     - comparator_offset
     - check
   * - Envelope model P1dB less the transistors' P1dB
     - -0.16 (ff_cold)
     - -0.13
     - -0.06 (ss_hot)
     - dB
     - model
     - model
     - check
   * - Envelope model output P1dB
     - 14.43 (ff_cold)
     - 16.07
     - 16.42 (ss_cold)
     - dBm
     - model
     - model
     - check
   * - Envelope model gain less the transistors' gain, largest at the fine levels
     - -0.076 (tt)
     -
     - -0.033 (ff_cold)
     - dB
     - model
     - model
     - check
   * - Envelope model AM-PM less the transistors' AM-PM, largest at the fine levels
     - -0.23 (ff_cold)
     - +0.39
     - +0.39 (tt)
     - deg
     - model
     - model
     - check
   * - Two-tone IM3 at 6 dB back-off from P1dB
     - -45.3 (ss_hot)
     - -40.3
     - -31.0 (ss_cold)
     - dBc
     - model
     - model
     - check
   * - Two-tone IM3 at the same drive, transistors
     -
     - -40.7
     -
     - dBc
     - extracted
     - two_tone
     - two-tone

The sign-off report records only the typical and the worst corner of the ``system``, ``trim`` and
``comparator_offset`` rows, so the other columns of those rows are empty. The drawn cells are judged on their own at
tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 8 8 8

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Unit
     - Source
     - Run
   * - Output-to-replica current ratio against 8, drains at their quiescent voltages (``pa_output``)
     - +0.44
     - +0.33
     - +0.66
     - %
     - extracted
     - check
   * - Code steps of the DAC's master current over codes 0 to 63, smallest to largest (``bias_dac``)
     - 0.87 to 1.91
     - 0.87 to 1.91
     - 0.88 to 1.92
     - %
     - extracted
     - check

Curves
------

The curves are drawn by ``scripts/plots.py`` from the ``datasheet`` run. ``make datasheet`` makes the runs and then
the figures.

.. figure:: pa_power_sweep.png

   Output power, gain and PAE against the available input power at tt and at ff_cold, the corner of the lowest P1dB
   (``power``, extracted, ``datasheet`` run). The dots mark P1dB and the dotted line the stress limit.

.. figure:: pa_sparameters.png

   \|S21\|, \|S11\| and \|S22\| at tt, and the stability factor K at every corner, from 0.1 to 10 GHz (``ac``,
   extracted, ``datasheet`` run). The gain peaks between 2.85 and 3.07 GHz (23.5 dB at 2.94 GHz at tt), and K has
   its least value close by, between 2.80 and 3.02 GHz. K is the testbench's own curve, written beside the
   S-parameters, and its least value is the ``k_min`` that the testbench prints.

.. figure:: pa_iq_calibration.png

   Output-stage Iq error at the reset code and after calibration, nominal and 8 mismatch samples at each corner
   (``cal``, extracted, ``datasheet`` run). The dotted lines are the 10% limit.

.. figure:: pa_calibration_waveform.png

   Calibration at tt from power-up (``cal``, extracted, ``datasheet`` run). vdd ramps from 1 us and vpa from 3 us,
   ``en`` rises at 8.03 us and ``done`` at 15.38 us with code 23. The current is that of the output stage's drain
   feed coil.

The envelope model is y = G(\|x\|) exp(j Phi(\|x\|)) x/\|x\|, with G and Phi interpolated from a single-tone
transistor sweep in 2 dB steps. Its two-tone figure takes two equal tones 40 MHz apart whose total average input
power is 6 dB below the model's input P1dB. The ``model`` testbench compares it with the transistors at six levels
0.5 dB apart around P1dB, each off the sweep's grid.

.. figure:: pa_model.png

   AM-AM and AM-PM of the transistor sweep (the model's table), the transistors at the fine levels and the model
   there, and the model's two-tone spectrum at 6 dB back-off, at tt (``model``, extracted, ``datasheet`` run).
   The AM-PM is the phase of the output's fundamental against the small-signal phase.

Device stress
-------------

The stress rows of the specification take the worst value over every drive level of the power sweep up to 3 dB
beyond P1dB. They hold at every corner, as the table shows.

.. list-table::
   :header-rows: 1
   :widths: 40 14 16 10 16

   * - Row
     - Limit
     - Min
     - tt
     - Max
   * - Thin-oxide \|Vgs\|
     - 1.98 V
     - 1.13 (ff_cold)
     - 1.50
     - 1.67 (ss_cold)
   * - Thin-oxide \|Vgd\|
     - 1.98 V
     - 1.53 (ff_cold)
     - 1.65
     - 1.82 (ff_hot)
   * - Vds of the output stage's thin device
     - 1.98 V
     - 1.03 (ss_hot)
     - 1.12
     - 1.17 (ff_cold)
   * - Cascode Vds
     - 10.5 V
     - 4.43 (ss_hot)
     - 5.27
     - 5.59 (ff_cold)
   * - Cascode \|Vgd\|
     - 5.5 V
     - 3.52 (ss_hot)
     - 4.34
     - 4.78 (ff_hot)
   * - Driver drain amplitude
     - none
     - 0.14 (ff_cold)
     - 0.27
     - 0.33 (ss_cold)
   * - Driver peak Vds
     - none
     - 1.91 (ss_hot)
     - 2.05
     - 2.22 (ff_hot)

The driver's drain is fed from vdd through a coil, so its quiescent Vds is vdd, and at 1.98 V any swing takes it past
the thin-oxide rating. No Vds limit is set on the driver, and its gate oxide is held by the \|Vgs\| and \|Vgd\| rows.

The ``datasheet`` run sweeps on in 0.5 dB steps for 8 dB past the sign-off range. Every stress row holds at every
corner up to an available input power of 0.7 dBm. The first row to break is the cascode \|Vgd\| at ff_cold, at
5.54 V with 1.2 dBm in, which is 10 dB above that corner's input P1dB. Each corner holds at least 5 dB beyond its
own input P1dB.

.. list-table::
   :header-rows: 1
   :widths: 12 16 20 20 32

   * - Corner
     - Input P1dB
     - Last input held
     - First input broken
     - Row broken there
   * - tt
     - -2.86 dBm
     - 3.14 dBm
     - 3.64 dBm
     - thin-oxide \|Vgs\|, 1.99 V
   * - ss_cold
     - -2.75 dBm
     - 2.26 dBm
     - 2.76 dBm
     - thin-oxide \|Vgs\|, 2.07 V, and \|Vgd\|, 1.99 V
   * - ss_hot
     - -1.37 dBm
     - 4.13 dBm
     - 4.63 dBm
     - thin-oxide \|Vgs\|, 2.02 V
   * - ff_cold
     - -8.80 dBm
     - 0.70 dBm
     - 1.20 dBm
     - cascode \|Vgd\|, 5.54 V
   * - ff_hot
     - -3.33 dBm
     - 1.68 dBm
     - 2.18 dBm
     - thin-oxide \|Vgd\|, 2.02 V

Ruggedness
----------

The amplifier is driven at full bias at its own 50 ohm input P1dB, and the load is then moved to a 3:1 mismatch
(\|Gamma\| = 0.5) at eight phases, 0 to 315 degrees in 45 degree steps, through a lossless 50 ohm line into 150 ohm,
so the mismatch holds at the harmonics too. Each stress figure below is the worst over the eight phases, and the
output power and the peak drain current of the output stack are those of the phase that comes nearest to any limit
(``vswr``, ``rugged`` run). The phase is that of Gamma at ``rf_out``, 0 degrees being the 150 ohm load.

.. list-table::
   :header-rows: 1
   :widths: 11 10 9 9 9 9 9 10 11 13

   * - Corner
     - Input P1dB (dBm)
     - Thin \|Vgs\| (V)
     - Thin \|Vgd\| (V)
     - Output device Vds (V)
     - Cascode Vds (V)
     - Cascode \|Vgd\| (V)
     - Phase (deg)
     - Pout (dBm)
     - Peak drain current (mA)
   * - tt
     - -2.27
     - 1.30
     - 1.47
     - 1.22
     - 6.09
     - 5.12
     - 0
     - 15.4
     - 108
   * - ss_cold
     - -1.67
     - 1.46
     - 1.38
     - 1.25
     - 5.99
     - 4.88
     - 0
     - 15.7
     - 112
   * - ss_hot
     - -1.46
     - 1.32
     - 1.34
     - 1.10
     - 5.13
     - 4.21
     - 315
     - 12.9
     - 77
   * - ff_cold
     - -8.90
     - 1.02
     - 1.43
     - 1.27
     - 6.27
     - 5.29
     - 315
     - 13.8
     - 89
   * - ff_hot
     - -3.40
     - 1.15
     - 1.62
     - 1.19
     - 6.09
     - 5.29
     - 315
     - 13.3
     - 84
   * - Limit
     - 
     - 1.98
     - 1.98
     - 1.98
     - 10.5
     - 5.5
     - 
     - 
     - 

Every figure holds at the five corners. The cascode's gate is bypassed by 10 pF, so it follows part of the drain
swing, which holds its \|Vgd\| at 5.29 V where a 20 pF bypass gave 5.61 V at ff_hot. Outside the five corners, where
vdd is at 1.62 V and vpa at 3.6 V at ff, the input P1dB lies 6.8 dB higher and the cascode \|Vgd\| into the 3:1 load
reaches 6.47 V at -40 C with high passives, 6.08 V with low passives and 5.41 V at 105 C. No row covers that
combination, and the README lists it as open.

Predistortion
-------------

A predistortion table of a corner holds 64 entries over the input amplitude, from zero to the full scale of the
corner's sweep, +4 dBm available at tt. Entry k stands for k/63 of full scale and holds a drive word, unsigned Q1.15
of full scale, and a phase word, signed Q0.15 of pi radians in two's complement, both in hexadecimal, with a header
that gives the corner, the step and the full scale in volts and dBm. A baseband interpolates both words linearly
between entries and holds entry 63 beyond full scale. The table inverts the envelope model of the corner: the drive
gives the small-signal gain up to the model's highest output, and its phase cancels the model's AM-PM.

.. list-table::
   :header-rows: 1
   :widths: 14 15 15 18 20 18

   * - Corner
     - Input P1dB (dBm)
     - Total input (dBm)
     - IM3 plain (dBc)
     - IM3 predistorted (dBc)
     - Improvement (dB)
   * - tt
     - -2.27
     - -5.27
     - -26.96
     - -50.42
     - 23.5
   * - ss_cold
     - -1.68
     - -4.68
     - -22.70
     - -40.58
     - 17.9

The two tones lie 10 MHz apart at 2.435 and 2.445 GHz, and their total average input is 3 dB below the input P1dB
(``predistortion``, ``rugged`` run). The limit is an improvement of 10 dB at tt and ss_cold. The table serves signals
as wide as the IEEE 802.15.4 channels of a 2.4 GHz sensor node. With tones 40 MHz apart the improvement falls to 9.09
dB at tt and 4.16 dB at ss_cold, because the gain rises 1.2 dB from 2.38 to 2.50 GHz through the interstage and a
table over the amplitude cannot follow that memory.

.. figure:: pa_predistortion.png

   Output spectra of the two tones at tt and ss_cold, plain and through the corner's table, from the ``predistortion``
   runs of the ``rugged`` run (``scripts/plots.py predistortion``).

Layout
------

Every block is drawn, each by its own script in ``layout/`` (``make layout``) on the shared shapes of
``layout/primitives.py``. The coils are lumped models outside the drawn cells. The two figures below show the cells
drawn first, and ``drawn_cells.png`` shows all seven.

.. figure:: drawn_cells.png

   The seven drawn cells, each at its own scale, drawn by ``scripts/plots.py cells`` from the GDS of the ``rugged``
   run.

.. figure:: pa_output_layout.png

   ``pa_output``, 43,052 um2 with the MIMs on ``vcas`` and ``g_rep``, drawn from the GDS of the ``rugged`` run. The upper metals and the MIM plates are outlined.

.. figure:: bias_dac_layout.png

   ``bias_dac``, 11,078 um2, drawn from ``build/gds/bias_dac.gds`` (``datasheet`` run). The current units form a 5
   by 23 array inside a ring of dummies, with the switches, the master, the feed resistor and the 5 pF MIM beside it.

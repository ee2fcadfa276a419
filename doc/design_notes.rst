Design notes
============

Each note records a failure met while designing, with its cause and the fix. Figures name the run that gave them.
Block-level runs were plain ngspice decks outside the sign-off configuration, and the README names the sign-off
runs.

RF path
-------

P1dB short with a class-A driver
    With the driver in class A at 5 mA, P1dB was 10.7 to 12.1 dBm across the corners. The 480 um output device at
    16 mA compresses gradually, and the cascode's headroom adds to it. A higher load resistance, a 2880 um cascode,
    vcas at 2.1 or 2.4 V and Iq at 19 mA each moved P1dB by less than 0.5 dB. The driver now runs in class AB at about
    1.3 mA and a low current density, so its gain rises with drive and offsets the output stage's compression. P1dB is
    14.4 to 16.0 dBm and PAE 28 to 38% over the corners (``power``). The driver can still deliver the power that the
    output gate needs, because the parallel resistance at ``g_out`` is about 230 ohm against the 175 ohm minimum that
    a 5 mA class-A driver would need at P1dB.

Negative drain resistance from the cascode gate
    A cascode gate fed through about 20 ohm gave the output drain a negative resistance near 3 GHz, and K fell to
    -1.5. A 20 pF MIM then bypassed ``vcas`` inside ``pa_output``, cut to 10 pF later for the 3:1 load (see
    Ruggedness). A remaining dip of K to 0.2 at ff_cold went away with a gate stopper of about 3 ohm on the output
    device.

Driver mirror at minimum length
    At L 0.15 the driver ran 2.5 times its intended current at ff_cold (13 mA), because its drain sits near vdd while
    the bias diode sits at 0.9 V. Both devices are at L 0.3.

Driver drain swing from harmonics
    The class-AB driver's current harmonics pushed its drain peak 0.5 V above vdd. A 2.5 pF drain bypass and a higher
    step-up ratio brought it down. At ff_hot it is still 0.40 V at 3 dB beyond P1dB against the plan's budget of
    0.25 V, so this stays on the pending list. The thin device stress rows hold there, with Vgd at 1.95 V.

Driver drain swing at ff_hot, three attempts
    The swing at 3 dB beyond P1dB is set by the driver's gain expansion. The further the output stage compresses, the
    harder the driver drives, and at ff_hot the output gate needs 0.77 V of swing against 0.61 V at tt. Each attempt
    below ran ``ac`` and ``power`` through ``signoff sim`` on a copy of the project.

    1. A higher step-up (2.0 nH shunt coil, 1.35 pF series capacitor) left the swing at 0.40 V, drove the output
       harder and took the thin Vgd to 2.06 V, over its 1.98 V limit. The gain at ss_hot fell to 15.9 dB.
    2. A larger drain bypass (4 or 6 pF, with the drain coil retuned) gave 0.37 to 0.38 V and raised the thin Vgd to
       1.99 to 2.02 V.
    3. More driver current lowers the swing but costs P1dB. Four diode fingers (about 2 mA) gave 0.22 V at ff_hot
       and 12.6 dBm of P1dB at ff_cold and ss_hot, under the 13 dBm limit. A bias that rises with temperature (an
       eight-finger diode above a triode device) gave 0.32 V at ff_hot, with the thin Vgd at 1.83 V, but left only
       0.29 dB of P1dB margin at ss_hot.

    The circuit was kept as it was, with 0.40 V at ff_hot and every row of the specification met. The budget was
    later withdrawn, because no Vds criterion can hold on a coil-fed driver at ff (review item D1).

Driver Vgd margin against the drawn core
    The thin-oxide \|Vgd\| row was met at 1.954 V against 1.98 V at ff_hot, and the driver alone set it: its drain
    peaks near 2.27 V while its gate swings down to about 0.32 V at 3 dB beyond P1dB. Extra capacitance from the
    layout took it past the limit. With 50 fF more at ``g_out`` and at the output gate, 150 fF at ``d_out`` and
    50 fF at ``mid_out``, the figure was 1.976 V, and with 150, 150, 300 and 150 fF it was 2.108 V. Every single
    lever traded this row against P1dB at ff_cold or ss_hot. A higher step-up (1 pF series capacitor cut to
    0.81 pF) gave 1.938 V and 13.56 dBm at ff_cold. A longer driver (L 0.35) gave 1.958 V and 14.31 dBm at ss_hot.
    Less driver current gave more P1dB and more Vgd (2.104 V). Neither lever separates ff_hot from ff_cold, which
    differ only in temperature. At ff_cold the gain compresses softly from small drive with no class-AB
    expansion, while at ff_hot it expands first.

    The driver's idle current now rises with temperature, with vdd and at the ff process. The bias diode (9
    fingers of 3 um) sits on a triode nfet of 5/1 um with its gate at vdd, whose drop roughly doubles from -40 to
    105 C as the mobility falls. Half of the 50 uA bias at tt comes from the mirror and the rest from an always-on
    pfet of 0.42/1 um from vdd.

    A poly resistor of about 56 kohm from vdd took the second half at first. It met every locked corner (thin
    \|Vgd\| 1.850 V at ff_hot with the moderate load, P1dB at least 14.71 dBm), but the crossings run showed 2.115
    V at ff_hot with supplies high and passives high, where the resistor's high corner cut the bias and let the
    driver expand further. The pfet follows supply and process but not the passives. With the moderate load, the
    twelve crossings and the five corners then gave a worst thin \|Vgd\| of 1.943 V (ss_hot, supplies high,
    passives high) and 1.915 V (ff_hot, supplies high, passives high), and a lowest P1dB of 14.19 dBm (ss_hot,
    supplies low, passives low). Without any feed from vdd, P1dB fell to 12.71 dBm at ss_hot. On the schematic
    with its wire estimates, ``power`` gave 1.788 V at ff_hot and a lowest P1dB of 14.29 dBm (ff_cold). These
    trials ran ``power`` and ``ac`` through ``signoff sim`` on a copy of the project, with the extra capacitors
    and the sizes as parameters, and the crossings through the configuration of ``make crossings``. With both
    cells drawn and extracted, the whole run of ``make check`` gave 1.818 V at ff_hot and a lowest P1dB of 14.58
    dBm (ff_cold), and ``make crossings`` gave 1.924 V and 14.16 dBm at its worst crossings.

Gate resistance and coupling of the drawn driver
    With the driver drawn at the first cut's values, its drain ``d`` extracted 175 fF (against an estimate of 30 fF)
    and its gate 171 fF (against 20 fF), with 37 fF between the two, mostly the contact and metal columns beside its
    160 fingers. ``ac`` at ff_cold with the printed gate resistances in series (the driver's 0.25 ohm and those of
    ``pa_output``) gave K min 1.25, against 1.98 before the driver was drawn, because the response peaked near 3
    GHz where K has its minimum. The fourth-metal Rs also falls to about 0.9 ohm at -40 C, which damps the
    interstage less. Raising Rs to 2.1 ohm left K at 1.25. The retune below brought it to 6.83.

Interstage and input retuned, fourteen attempts
    The gain peaked at 2.85 to 3.07 GHz, 2.7 to 3.9 dB above its value at 2.44 GHz, and \|S11\| was -4.7 to
    -5.0 dB on the drawn driver. Each attempt ran ``ac`` and ``power`` on the extracted cells in a copy of the
    project, with sizes and coils changed in the netlist. P1dB is given as ss_hot / ff_cold / ff_hot.

    1. Rs of 2.1 ohm did not move K with the gate resistance (1.25).
    2. A 2.6 nH shunt coil put the peak at 2.85 to 2.98 GHz, K with gate resistance 1.78, P1dB 14.68 / 14.85 /
       15.23 dBm and a thin \|Vgd\| of 1.835 V.
    3. A 1.4 nH drain coil gave K with gate resistance 1.21.
    4. A 1.25 pF series capacitor cost 1.1 dB of gain and did not move the peak.
    5. A 3.2 pF drain bypass put the peak at 2.76 GHz with K 1.83, but P1dB fell to 13.94 dBm at ff_cold.
    6. A 3.2 nH output coil gave K with gate resistance 0.96.
    7. A 4.1 pF bypass with a 2.6 nH shunt coil gave 2.7 dB more gain and a 2.53 GHz peak, but 12.61 dBm at ff_cold.
    8. A 4.1 pF bypass with a 0.9 nH drain coil gave 14.62 / 14.12 / 14.96 dBm, with the peak at 2.85 GHz at ff.
    9. A 3.2 pF bypass with a 2.4 nH shunt coil gave 13.79 dBm at ff_cold.
    10. A shunt coil at ``rf_in`` alone matched the input: 3.7 nH gave \|S11\| of -11 to -13 dB, and 3.4 nH with
        the series input capacitor at 10 pF gave -14 to -20 dB and 0.9 dB more gain.
    11. Attempt 8 with that input match met every binding row, but left the peak at 2.845 GHz at ff.
    12. A 5 pF bypass, a 0.8 nH drain coil and a 2.45 nH shunt coil gave 13.93 dBm at ff_cold.
    13. A 6 pF bypass with a 0.75 nH drain coil put the peak at 2.71 GHz at ff_hot, and gave 14.79 / 14.19 /
        15.11 dBm.
    14. A 6.8 pF bypass (58 um square), a 0.72 nH drain coil, the 3.4 nH input shunt coil and a 9.9 pF input
        capacitor were kept. The peak sits at 2.53 to 2.665 GHz, \|S11\| at -14.7 to -21.0 dB, K with the gate
        resistances at 6.83 (ff_cold), the gain at ss_hot at 16.5 dB and the thin \|Vgd\| at 1.82 V at ff_hot.

    Shunt coils of 2.4 and 2.55 nH on attempt 14 gave 13.48 and 13.00 dBm at ff_cold, and 2.1 nH gave 15.14 dBm
    with a thin \|Vgd\| of 1.917 V and a gain of 14.83 dB at ss_hot. Across every attempt the gain and the Vgd
    margin traded against P1dB at ff_cold. \|S22\| at 2.44 GHz worsened from -4.1 to -7.0 dB to -3.1 to -5.1 dB,
    which no row holds.

Resistor under the interstage
    Rs was about 1.4 ohm of res_high_po 400 um wide and 0.4 um long, shorter than the 0.51 um body that Magic
    accepts. Legal poly units would need about 73 of 5.73 by 0.51 um, about 1960 um2 of poly and some 290 fF on
    ``link`` and ``out``, past the capacitance that takes the thin \|Vgd\| over its limit. Rs is now the kit's
    fourth-metal resistor, 1 by 29 um (1.36 ohm at tt), which adds 0.5 fF to ``out`` and about 4 fF to ``link``.
    It spreads from about 0.9 ohm at ff_cold to 1.9 ohm at ss_hot.

Dummy between the driver and its diode
    The off finger that joins the driver's and the diode's fingers in one diffusion connects a vss source to the
    diode's source, so LVS counts it as a device. It is in the schematic as ``xgap``, with its gate on vss.

Match capacitor counted twice
    Magic extracted the fourth metal over the third inside the match MIM as plate-to-plate coupling, although the
    MIM's own top plate lies between them, and the series capacitance read 4.0 to 5.0% high (55.7 fF extra,
    ``match_cap``). The top plate is now reached by three fourth-metal strips, and the ratio reads +0.9 to +1.1%.

Input fault after the driver was drawn
    The planted slip that wires the driver's gate ahead of its input capacitor was made in the schematic. Once the
    driver is simulated from its extraction, the slip no longer reaches any testbench, and the amplifier's rows
    read as not measured because the extraction no longer matched the patched schematic. The fault now sits in the
    driver's own configuration, where LVS catches it. The match capacitor's slip is planted in the schematic and
    the layout script alike, so LVS still matches and the model's P1dB row catches it.

P1dB with vdd high and vpa low
    With vdd and vpa taken as independent supplies, the crossing at ff, -40 C, vdd high, vpa low and passives low
    kept only 0.07 dB of P1dB over its limit (13.07 dBm, ``power`` on the extracted cells). The always-on thin pfet
    that fed the driver bias from vdd followed vdd and not temperature: 9.1 uA at 1.62 V and 21.0 uA at 1.98 V at
    ff and -40 C, and 19.8 uA at 1.98 V and 105 C. At ff_cold with vdd high the driver therefore idled as high as at
    ff_hot and barely expanded, while with vpa low the output stage compressed early. The four lowest crossings
    all had vdd high and vpa low, and the highest thin \|Vgd\| (1.874 V) had both supplies high and the part hot.
    Each figure below comes from ``power`` and ``ac`` at the 28 crossings and the five corners, on the extracted
    cells. About 0.1 dB of P1dB and 0.027 V of thin \|Vgd\| at ff_hot move with each microampere into ``ibd``.

    1. Half the thin feed (L 2) gave 14.44 dBm at the worst crossing, but 2.093 V of thin \|Vgd\| at ff_hot.
    2. A thick pfet from vpa (1.3 by 4 um) and a near-threshold thick pfet from vdd (6.5 by 1 um), both with their
       gates on the reference diode, in place of the thin feed, gave at least 14.39 dBm at every crossing and
       1.797 V at ff_hot, but 1.964 V at ss_hot with vdd high, vpa low and passives high.
    3. The same with a seventh mirror cell (29 uA from the mirror) and the vpa feed cut to 1 by 4 um was kept. The
       lowest P1dB at the crossings is 14.02 dBm, the thin \|Vgd\| 1.761 V at ff_hot and 1.863 V at its worst
       crossing, and the trim codes did not move. The feed from vpa gives about 7 uA at tt and twice that with vpa
       high, where the driver swings furthest, and the near-threshold pfet adds some 10 uA only when hot with vdd
       high. The bias into ``ibd`` is still about 36 uA at tt.

Wide thick-oxide device without a model bin
    One nfet_g5v0d10v5 instance above about 1000 um found no model bin in plain ngspice, so the output cascode is two
    equal instances (m=2). The sign-off runs use ngspice's hsa compatibility mode, and trim codes from plain scratch
    decks differed from them by up to 16 steps at ff_hot, so every figure in the README comes from the sign-off
    command.

Ruggedness
~~~~~~~~~~

Load for the 3:1 mismatch
    The ``vswr`` bench drives the amplifier at its own 50 ohm input P1dB and presents \|Gamma\| of 0.5 at eight
    phases through a lossless 50 ohm line into 150 ohm, the line's delay setting the phase. A resistor with a series
    coil or capacitor would give the same load at 2.44 GHz but another \|Gamma\| at each harmonic, 0.73 at the
    second harmonic with the coil of the 90 degree load and 0.34 with the capacitor of the 270 degree one. The line
    keeps 0.5 at every frequency, as a mismatched antenna behind its feed does. Each phase runs 10 cycles before its
    4 measured cycles. At tt with the 20 pF gate bypass, 6, 10 and 30 cycles gave a cascode \|Vgd\| of 5.413, 5.394
    and 5.385 V and a thin \|Vgs\| of 1.313, 1.301 and 1.300 V. With the 10 pF bypass at ff_hot they gave
    5.307, 5.292 and 5.285 V and 1.154, 1.154 and 1.152 V, so 10 cycles are kept.

Cascode Vgd into the 3:1 load, four attempts
    With the 20 pF bypass on ``vcas``, the cascode \|Vgd\| into the 3:1 load reached 5.589 V at ff_cold and 5.610 V
    at ff_hot, both at 315 degrees, against 5.5 V, and 5.394 V at tt at 0 degrees. The drain peaked at 7.48 V at
    ff_hot, where ``vcas`` sits at 1.72 V. The thin device's Vds stayed at 1.19 V or less. Each attempt ran ``vswr``
    (and ``ac`` where noted) through ``signoff sim --schematic`` on a copy of the project whose cells are the merged
    extractions, with the change made in the extracted netlist. P1dB is the bench's own input P1dB plus its gain at
    -30 dBm, less 1 dB.

    1. Divider diodes of 5 um in place of 40 um raised ``vcas`` by 0.35 V at ff_cold and 0.50 V at ff_hot. The
       cascode \|Vgd\| fell to 4.873 and 5.040 V, but with the thin devices at a higher Vds the trim code fell
       from 27 to 8 at ff_cold and from 18 to 0 at ff_hot, the end of the DAC's range. P1dB fell to 13.41 dBm at
       ff_cold.
    2. A 3.2 pF MIM from ``d_out`` to ``vcas`` beside the 20 pF bypass loaded the drain, and the gain at ff_cold
       fell to 11.6 dB.
    3. A 5 pF bypass (K 5.78 at ff_cold) gave 4.900 and 4.854 V at ff_cold and ff_hot, but P1dB fell to 12.72 dBm
       at ff_cold. A 7 pF bypass gave 5.119 V and 13.24 dBm at ff_cold. The gate follows the drain down as well as
       up, so at the current peak it also lowers the thin device's Vds, and each picofarad taken off costs P1dB.
    4. A 10 pF bypass, 70.7 um square, was kept. ``vcas`` follows a larger part of the drain swing, and the cascode
       \|Vgd\| is at most 5.292 V (ff_hot) over the corners, 5.120 V at tt. The price is P1dB, 13.70 dBm at ff_cold
       against 14.42 dBm, and PAE, 25.2% at ff_hot against 28.2%. K at ff_cold fell from 12.58 to 8.32, and with the
       gate resistances from 6.91 to 5.91. These figures come from ``signoff sim`` of ``ac``, ``ac_lp``, ``power``,
       ``power_lp`` and ``vswr`` at the five corners on the redrawn cells, and from ``make gate-resistance``, whose
       steps were repeated on a copy of the project with the former extraction for the figure before.

Crossings with vdd low and vpa high
    No row holds the 3:1 load outside the five corners, but ``vswr`` at three of the crossings that ``make
    crossings`` runs (``signoff sim --schematic`` on the merged extractions) found the cascode \|Vgd\| far over 5.5 V
    where vdd is low and vpa high at ff. With the 10 pF bypass it was 6.465 V at -40 C with passives high and 6.084 V
    with passives low, and 5.413 V at 105 C with passives high, against 6.664, 6.383 and 5.674 V with the 20 pF
    bypass. There the input P1dB lies 6.8 dB higher than at ff_cold, so the stage is driven harder into the mismatch
    (17.25 dBm out at 0 degrees). The same runs of ``power`` gave a lowest P1dB of 13.45 dBm (ff, 105 C, vdd high,
    vpa low, passives low), against 14.01 dBm before.

Comparator
----------

Level shifter polarity with vpa absent
    The first level shifter down to vdd inverted its input, so with vpa at 0 V ``valid`` read 1. The true-polarity
    signal now drives the thick inverter, followed by one thin inverter, and both outputs read 0 without vpa.

Rail check referenced to vdd
    A PMOS rail check with its gate at vdd switched at up to 3.0 V of vpa at ss with -40 C and vdd at 1.98 V, so
    ``valid`` could be lost at the bottom of the vpa range. The check now compares vpa with 0.9 vdd from a divider that
    is switched on only during the strobe.

Offset from a strong tail
    A 10 um tail drove the input pair hard, so the latch pair's mismatch reached the input and sigma was about
    3.8 mV. A 1 um by 2 um tail brought it to about 1.5 mV (12 samples at tt, block testbench).

Second analysis after the co-simulation
    An ``op`` or ``reset`` after the transient restarts the co-simulated logic, which Icarus refuses, so the
    operating-point search of the ``cal`` testbench runs inside the transient, after ``done``, with the run paused.

Comparator offset testbench
    A free-running 8 MHz clock left the kickback on the 20 kohm ``ref`` node unsettled at each strobe and moved the
    offset by 0.19 mV at tt (-0.22 against -0.03 mV). The ``comparator_offset`` testbench strobes once in every
    eight cycles, as the logic does. Its 1 ns time step agrees with steps of 0.2 to 2 ns, while 5 ns moved the
    result and 10 ns gave an invalid strobe. Ten samples each at ss_hot, ff_cold and ff_hot, run once outside the
    sign-off run, gave sigma of 2.18, 2.24 and 2.37 mV. The mean and 3 sigma at ff_hot, -1.64 to +1.92% of the
    sense drop, are a little wider than at the row's two corners and still within the limit.

Kickback of the larger input pair
    The input pair was grown to four times its area (64 by 2 um in eight fingers a side) so that the 3-sigma offset
    meets 4.5 mV. Four times the gate area moves four times the charge at each strobe. The 200 ohm ``sense`` node
    recovers in about 2 ns, but the 20 kohm ``ref`` node with its 11.4 pF holds the kick for about 230 ns, so the
    offset without mismatch moved to -1.8 mV at tt and -3.2 mV at ff_hot, and 30 samples at tt spread from -5.2 to
    +1.3 mV (``comparator_offset`` on the schematic). An RC filter of 50 kohm and 1 pF on each gate left +0.8 to
    +1.3 mV, because the charge returned at reset still reached ``ref``. The gates are now sampled onto 1 pF hold
    capacitors by thick pfet switches that open before the tail turns on and close after the core has reset. The
    kick on ``ref`` fell from 38 mV to 1.3 mV, and 30 samples gave -2.87 to +3.47 mV at tt and -2.67 to +3.16 mV at
    ss_cold on the schematic.

Comparator offset with little margin
    With the sampled inputs and the 64 by 2 um pair, the extracted and merged comparator gave a 3-sigma offset of
    -1.10 to +1.04% of the sense drop at tt (``comparator_offset``, 30 samples, ``make check``), within its 1.125%
    row by 0.02%. Scratch runs with the mismatch of all but one group of devices divided out (``mult=1e12``) showed
    about two thirds of the variance from the input pair (1.12 mV sigma) and one third from the latch nfets of 6 by
    1 um (0.76 mV), and nothing measurable from the latch pfets, the reset devices, the switches or the logic.
    Lengthening the latch pair to 2 um alone gave -0.96 to +1.15% at tt, a miss. With it, input fingers of 10 um
    (80 by 2 um a side) gave -0.79 to +0.65% at tt and -0.68 to +0.60% at ss_cold. The decision at ss_cold slowed
    from about 13 to 18 ns against the 125 ns strobe, and the area grew by 1.6%.

Switches closing during the reset
    The sampling switches first closed 1 ns after the strobe, while the tail was still conducting, so part of the
    reset charge leaked through to the inputs. A long pull-down (0.42 by 8 um) and 100 fF on the switch gate now
    delay the closing by 10 to 20 ns.

Short input fingers against long ones
    An input pair of 32 by 4 um matched worse than 64 by 2 um for the same area (sigma 1.40 against 1.09 mV at tt,
    30 samples), because its higher overdrive let the current-factor mismatch count.

Tail fingers in the wrong model bin
    Tail fingers of 0.5 um drew a negative ``pclm`` from the kit's bin for 0.75 to 1 um fingers in one extracted
    sample at tt, and ngspice stopped with no figure. Mismatch draws follow the instance order, so the schematic's
    60 samples never met it. The tail is now two fingers of 1 by 4 um.

Input dummies counted by LVS
    The input pair's end dummies had their gates on vss and source and drain on ``tail``, which is no shorted
    device, so netgen counted them. Their gates now sit on ``tail`` and LVS drops them.

Comparator drawing slips
    A loop variable left from the previous device placed a first-metal strap that shorted vdd to vpa, found by LVS.
    Via pads of 320 nm on 300 nm tracks left notches, so the tracks are 400 nm wide. Lone third-metal via pads
    were under the minimum area. Contact heads added at the outer ends of the logic-row gates ran into the rails,
    and the gaps between rows and rails grew from 500 to 900 nm.

Bias network
------------

Multi-finger devices outside their model bin
    An nfet_01v8 of 6 um in 4 fingers at L 0.15 and a pfet_01v8 of 4 um in 2 fingers at L 2 stopped ngspice with
    fatal parameter errors (negative u0, vsat and pclm). The kit's bins are chosen by total width, but the parameters
    are evaluated at the finger width. The DAC now uses identical single-finger unit cells, and the bias master keeps
    the 5 um fingers of the replica and output devices, so all three sit in one bin.

DAC unit headroom at ss_cold
    A 1 um by 2 um PMOS unit needed about 1.4 V of source-gate voltage, which leaves no room on a 1.62 V rail. The
    units are 5 um by 2 um and run in weak inversion, which fits the 1.62 V rail at ss_cold.

Cascode gate as a fixed fraction of vpa
    A divider at 0.6 of vpa puts 1.99 V across the thin output device at ff_hot when the cascode is off, and a lower
    fraction costs the headroom at ss_hot. The lower leg of the divider is two diode-connected g5v0d10v5 devices,
    whose threshold tracks that of the cascode. vcas ranges from 1.73 V (ff_hot) to 2.13 V (ss_cold), and the thin
    device sees at most 1.71 V with the cascode off (static stack check at each corner).

Slow cascode gate start-up
    The 21 pF of cascode gates on ``vcas`` slew-limited a high-value divider, which took 1.55 us to settle at tt. The
    divider now draws about 80 uA and its node is split by 39 pF to vpa and 5 pF to ground, so it starts near its
    final value. vcas settles within 0.73 us of the supplies at every corner (fast-ramp start-up run at each corner).

Reset code off target
    With a pedestal of 48 units, code 32 gave an Iq 3% from target at tt. The pedestal is 52 units, which also keeps
    one step at most 1.92% of Iq at code 0.

Reference node settling after power-up
    The ``ref`` node follows vpa through its 10 pF kickback capacitor and then discharges through 20 kohm, a time
    constant of 230 to 290 ns. It needs 0.9 to 1.7 us after the supplies to come within a quarter step. The logic
    took its first decision 18 cycles (2.25 us) after ``en`` in the 59-cycle sequence and takes it 13 cycles (1.6 us)
    after ``en`` in the 39-cycle one, and ``cal_fast``, with ``en`` raised as the supplies reach their range, ends
    within -1.20 to +0.06% of the target at every corner (``modes`` run).

Modes
-----

Low-power codes at the bottom of the DAC
    Halving the unit current with twelve more pfet diodes moved the trimmed code of the low-power mode from 22 to 11
    at tt and from 17 to 2 at ff_hot (``trim_lp`` on the schematic), far below the 8 to 55 range of the full bias.
    The replica's current falls faster than the master's at half the current density, so half the master current
    gives more than half the replica current. Eighteen more diodes take the unit current to 0.4 of its full value,
    and the codes are 26 at tt, 36 at ss_cold and 16 at ff_hot.

Low-power gain under 14 dB
    With the driver's share of the mirror held at its full-bias 29 uA (eleven low-power cells on ``vbp``), the
    low-power gain was 13.94 dB at tt, 3.6 dB under the full bias, because the output stage's gm falls with its
    current, and the low-power sweep put 2.19 V of \|Vgs\| on a thin device at 3 dB beyond P1dB (``ac_lp`` and
    ``power_lp`` at tt, every block a schematic). More low-power driver cells raise the driver's bias. With 1.5 and
    2 times as many cells, ``ac_lp`` gave 15.6 and 17.4 dB at ss_hot with the other blocks extracted and
    ``bias_ref`` a schematic, and an operating-point probe on the schematic gave 34.2 and 35.4 mW of quiescent power
    at tt in the mode, against 36 mW. Seventeen cells (about 40 uA from the mirror) give 15.77 dB at ss_hot, 34.2 mW
    at tt and a thin-oxide \|Vgd\| of 1.86 V at ff_hot in the low-power sweep (``modes`` run).

Copy gates behind a transmission gate
    The first sleep switch of the reference mirror was a transmission gate between ``iref`` and the copies' gates,
    which kept the master alive in sleep. At ss_cold with vdd at 1.62 V both of its devices sat near threshold
    (the nfet's source and the pfet's reversed body both near 0.95 V), and the copies' gates lagged ``iref`` by 0.14
    V 0.4 us after the supplies and by 10 mV after 3 us. ``cal_fast`` then trimmed to code 23 against 28 from a
    static search, 6.5% low. The pass devices are gone and ``pd`` grounds ``iref`` itself, sinking the pin's 20 uA,
    which the sleep current does not count. The feeds' gates sit on ``iref`` too, so their drains are cut by
    switches in series.

Reference copy short at ss_cold
    The low-power static trim of the first sign-off run reached -7.52% at ss_cold (mean less 3 sigma of 30
    samples), against 7.5%, with a sample spread of 2.28% against 1.73% at full bias, most of it from the replica
    pair at half its current. The reference copy into Rref was also 0.49% short of iref at ss_cold (``ref_copy``),
    because its drain switches were thin nfets gated from vdd with their sources near 0.95 V, close to threshold at
    -40 C, and the copy lost drain voltage across them. The switches are thick nfets with vpa-level gates, the
    low-power one through a second level shifter, and the copy is within 0.1% at ss_cold (``ref_copy``, extracted).
    The trim row then read -7.69% at ss_cold (mean -0.54%, spread 2.38%) in the ``modes`` run, whose merged
    ``bias_ref`` netlist draws its mismatch afresh. Each sample's low-power error is 1.33 times its full-bias error
    with a correlation of 0.97 at ss_cold (1.21 and 0.96 at ff_hot), so the replica pair at half its current density
    sets the spread, and the mean is the search's half step. A third attempt centred that half step: two 5.73 by
    1.94 um units in series with Rref raise it by about 0.45%, tried in simulation with the schematic of
    ``sense_pair`` and every other cell extracted (``trim`` and ``trim_lp`` with 30 samples). The mean rose to
    -0.20%, but the spread alone (2.47%) takes 7.4 of the 7.5%, and the row read -7.61 to +7.22% at ss_cold. The
    resistor was not kept. Only a larger replica in ``pa_output`` would narrow the spread, so the row stays printed as
    unmet on the pending list, its best figure -7.52% from the first attempt.

Low-power settling at ss_hot
    The first shortened sequence strobed 375 ns after each trial code (4 cycles a bit and 8 of Settle, 35 cycles
    from ``en``). The sense node of the low-power mode took 196.5 ns at ss_hot to come within 0.25 mV after a
    16-code step, more than half the wait (``dac_settle_lp`` with the other blocks extracted). A bit is now 5
    cycles with the strobe 500 ns after the trial code, and Settle is 6 cycles, which gives 39 cycles from ``en``
    (38.8 from the 50% points).

Wire estimates left on a drawn cell
    The first LVS of the drawn ``bias_ref`` failed on its four wire-estimate capacitors, which signoff refuses as
    ideal elements. They left the schematic when the cell was drawn, as those of the other cells had.

Drawn core
----------

Gate-bar and drain contacts off their layers
    The first ``pa_output`` drawing had gate-bar contacts too close to the edge of their li1 and end-drain contacts
    with no li1 under them. The contacts are now inset by 100 nm, and a bottom li1 strip reaches the island ends.
    A via also sat too close to the end of a link line, which was lengthened.

Gate stopper under Magic's minimum width
    Magic takes 80 nm off each end of a res_high_po body for its heads and wants 0.35 um left, so a 0.5 um body
    read as too narrow. The stopper is forty units of 5.73 by 0.685 um (2.76 ohm, the value of the first cut).

One net for each drain column
    Each thin drain column of ``pa_output`` extracted as a net of its own, while the schematic has one ``mid_out``
    and one ``mid_rep``. Second-metal straps now join each mid net across the row.

DAC switch contacts and finger order
    Contacts sat 0.06 um from the ends of li1 strips that stop at the diffusion edge on the short switch fingers
    (rule li.5), and a 0.08 um margin fixed it. The multi-finger switches of bits 4 and 5 first gave the dump
    fingers drains on ``vbias``, which LVS refused, so the fingers now pair around shared unit drains. A feed via
    of the 5 kohm resistor landed 0.03 um from a ``vbias`` via of bit 1 (rule via2.2), and the script now picks a
    free spot and stops when none is 0.6 um clear.

Code loop of the DAC step testbench
    The first ``dac_step`` deck kept its loop state in vectors, which ngspice loses when each ``op`` starts a new
    plot. The loop now keeps its state in control variables.

Negative drain resistance from the cascode's own wiring
    The first drawing of ``pa_output`` put 208 fF between ``d_out`` and ``mid_out``, the sidewall coupling of the
    cascode's neighbouring drain and source strips in li1 and first metal along all 1920 um. A common-gate device
    with capacitance from drain to source and a capacitive source node has a negative drain conductance at high
    frequency. \|S22\| rose above 1 from about 5 to 10 GHz and K fell to -1048 at tt (``ac`` on the extracted
    netlist). An added capacitor of 60, 100 and 140 fF on the schematic gave K of 2.6, 1.95 and 1.27 at ff_cold,
    and 1 pF more on ``mid_out`` only brought it to 1.13. The cascode drains now rise through sparse contact stacks
    to a fourth-metal strip, and the source li1 stops beside each stack, so the strips never run side by side. The
    coupling is 54 fF, K at ff_cold is 3.47, and the stacks add about 0.25 ohm at typical contact resistance, less
    than the 0.5 ohm saved by moving the ``d_out`` band to fourth metal.

Extracted core too slow to simulate
    With both cells extracted finger by finger, one ``power`` run at tt took 364 s of CPU and one ``cal`` run 277 s,
    against 48 s and 35 s on the schematic (``signoff sim`` at tt, timed before anything else was added). The 45
    ``cal`` runs of a whole run alone would have taken 208 CPU-minutes. Magic writes every finger as a device, 223
    in ``bias_dac`` (60 of them dummies with every pin on vdd) and about 180 in ``pa_output``.
    ``scripts/merge_fingers.py`` now writes each transistor's parallel fingers as one multi-finger device, keeps
    every capacitor and resistor, and drops the shorted dummies. The kit's mismatch term scales with the total
    width of an instance, so a merged bit draws the same spread as its units. The same runs then took 25 s and 21
    s, and the DC figures of ``cal`` matched the per-finger netlist to five digits.

Resistor units merged with m
    The first merge wrote the forty stopper units as one kit resistor with m=40. ngspice's m on the kit's
    fixed-width resistor wrapper does not reach the element inside it, so the stopper read 110 ohm and the gain fell
    from 20.3 to 13.2 dB (``ac`` at tt). Resistors now stay as drawn.

Sense resistor spread on the extracted cell
    The same fixed seeds gave a 3-sigma ratio error of -0.86 to +0.72% on the extracted ``sense_pair`` against
    -0.66 to +0.58% on its schematic (``sense_ratio``, 30 samples at tt). The extraction numbers the units in
    another order, so each sample draws other values. The kit's resistor mismatch predicts 0.24% sigma for the
    ratio (a 3-sigma near 0.72%), so the extracted figure is within the scatter of 30 samples. Wider units at the
    same 2 kohm would shrink the head term, which scales with the inverse square root of the width, if more
    margin to the 1% row is needed.

Calibration testbench
---------------------

Static search that never left the logic's code
    After ``done``, the ``cal`` testbench forces each code bridge through its model to run a static search on the
    same devices. The first version set both levels of a bridge to the trial value. A ``dac_bridge`` ramps at
    (``out_high`` - ``out_low``)/``t_fall``, so a bridge with equal levels stopped moving, and the search returned the
    logic's own code whatever the circuit did. The first 8-sample ``cal`` run at ss_cold showed it, with static codes
    of 0 in three samples. The two levels now stay one vdd apart around the bit that the logic holds, and the same
    run gives a static code within one step of the logic's code in every sample.

Envelope model
--------------

A time-grid check that never failed
    The two-tone reader checks that the transistor run was sampled on a uniform grid. With ``numpy.allclose`` and its
    default absolute tolerance of 1e-8, steps of 6e-12 s always passed, so a wrong grid would have gone through. The
    check now uses a relative tolerance alone.

Two-tone record of whole periods
    Tones at 2.42 and 2.46 GHz hold 60.5 and 61.5 cycles in 25 ns, so a 25 ns record leaks every tone into its
    neighbouring bins. The transistor two-tone records 50 ns, which holds whole cycles of both, with 20 MHz bins. A
    75 ns settling time in place of 25 ns moved its IM3 by 0.07 dB (``make two-tone``).

Size of the planted match fault
    The series match capacitor typed with a length of 14.9 um in place of 24.9 um (0.76 pF against 1.25 pF) lowers
    the model's P1dB by 1.5 to 2.5 dB. It breaks the 13 dBm row at ff_cold only (12.56 dBm), with ss_hot next at
    13.11 dBm.

Predistortion
~~~~~~~~~~~~~

A table of each corner holds 64 entries over the input amplitude, from zero to the amplitude of the last level of the
corner's sweep. Each entry holds a drive word, unsigned Q1.15 of that full scale, and a phase word, signed Q0.15 of pi
radians in two's complement, both in hexadecimal. The file's header names the generator, the corner, the input step and
full scale in volts and dBm, and both formats. A baseband interpolates both words linearly between entries and holds
entry 63 beyond full scale. ``make predistortion`` copies the tables that the ``predistortion`` bench makes at tt
and ss_cold, each from its own sweep, to ``build/predistortion/tt.txt`` and ``build/predistortion/ss_cold.txt``.

Saturating drive at the two-tone's peak
    The peak envelope of the bench's two-tone reaches the input P1dB, whose linear target lies 1 dB above the output
    P1dB. The model bench's sweep ends at its first level 2 dB beyond its 1 dB compression, and the recorded tt table of
    its tests reaches 17.03 dBm against a target of 17.07 dBm at that peak, so the drive would be held at the last level
    there. The predistortion bench's sweep ends at its first level 4 dB beyond, 4 dBm at tt, where it reaches 17.59 dBm
    against a target of 17.22 dBm.

Drive that started at its peak
    The first bench started the two-tone with its envelope at the peak, so the drive's first value, 0.51 V, stood on the
    source as a DC level at the operating point. Its effect outlasted the 25 ns settling time: the plain IM3 at tt read
    -29.56 dBc against -26.29 dBc with the model bench's sine sources at the same drive, and the table seemed to worsen
    the IM3, to -26.41 dBc. The same samples written inline as a PWL source gave -29.26 dBc, so the file source was not
    the cause. The tones now start in opposite phase, so that the envelope and the drive start from zero, and the plain
    IM3 at tt reads -26.34 dBc.

Reruns without the sign-off start-up file
    The bench's decks rerun by hand with plain ngspice trimmed to code 27 in place of 23 at tt, as the note under
    Datasheet runs records for the ``power`` deck. Reruns set ``SPICE_USERINIT_DIR`` to the run's ``spice`` folder, and
    the figures of these notes come from such runs or from ``signoff sim``.

Settling of the two-tone
    With the drive starting from zero, settling times of 10, 25 and 75 ns give a plain IM3 of -26.33, -26.34 and -26.32
    dBc at tt and a predistorted one of -35.83, -35.89 and -35.77 dBc, so the bench settles for 10 ns. One run of the
    bench's command at tt takes 74 s of user CPU, 33 s for the sweep and 21 and 19 s for the two-tones. An inline PWL of
    the 12,290 samples of a 75 ns two-tone took 90 s of CPU, against about 22 s read from a file by XSPICE's filesource.

Improvement short of 10 dB
    The table improves the IM3 by 9.50 dB at tt, from -26.33 to -35.83 dBc, and by 4.60 dB at ss_cold, from -22.95 to
    -27.54 dBc, where the envelope model driven through the same tables gives -69.1 and -64.7 dBc. Sweeps in 1 dB steps
    in place of 2 dB give 9.52 and 4.70 dB, so the tables' grid does not limit them. Scaling the phase words by 0.5 or
    1.5 gives -32.84 and -32.33 dBc at tt and -25.85 and -23.60 dBc at ss_cold, and moves the two products in opposite
    directions, so the phase words as made are the best of the three. A tt table adjusted twice more, entry by entry, on
    the transistors' own predistorted output stays at -35.70 and -35.66 dBc, so a table over the input amplitude alone
    gains little more; the remaining products are taken to come from the amplifier's memory at the envelope frequencies,
    which such a table cannot cancel. These runs had the 20 pF cascode bypass and tones 40 MHz apart.

Merged circuit with the 10 pF cascode bypass
    ``signoff sim`` of ``predistortion`` at tt and ss_cold on the merged circuit (run folder ``build/pd_base``) gives
    9.09 dB at tt, from -26.92 to -36.01 dBc, and 4.16 dB at ss_cold, from -22.34 to -26.50 dBc. The call took 333 s
    of user CPU with the extraction of the drawn cells; the bench's command took 68 s at tt, 30 s for the sweep and 19 s
    for each two-tone. The attempts below ran ``predistortion`` through ``signoff sim --schematic`` on copies of the
    project whose cells are the merged extractions, as ``make gate-resistance`` makes them, one copy for each attempt
    with its run in the copy's ``build/run``, named after the copy. The unchanged copy (``s0_base``) gives the same
    9.09 dB at tt. Its plain two-tone carries 8.11 mV at 40 MHz on ``vcas``, 0.26 mV on ``vbias``, 0.17 mV on ``ibd``
    and 0.01 mV on ``vbp``; the benches' supplies are ideal sources.

Memory on the bias nodes, nine attempts
    Each figure is the improvement at tt unless noted.

    1. Sweep levels settled 40 cycles in place of 10 (``s1_settle40``): 8.92 dB.
    2. An ideal 10 nF on ``vbias`` (``s2_vbias``): 8.25 dB. On ``ibd`` (``s4_ibd``): 8.97 dB. On ``vbp``
       (``s5_vbp``): 9.09 dB.
    3. An ideal 10 nF on ``vcas`` (``s3_vcas``): 12.37 dB at tt, from -24.81 to -37.18 dBc, and 6.36 dB at ss_cold,
       from -22.69 to -29.05 dBc (``s3_vcas_ss``). It also holds the cascode gate at rf, 0.14 mV at 2.42 GHz against
       103 mV, so the plain IM3 is 2.1 dB worse and the predistorted one only 1.2 dB better.
    4. 10 nF behind an ideal 20 nH on ``vcas`` (``s8_lc``), which keeps the gate's rf swing (105 mV) and takes its
       40 MHz component to 0.13 mV: 8.40 dB.
    5. 100 pF behind 50 ohm on ``vcas`` (``s7_rc``), 1.37 mV at 40 MHz: 8.92 dB. The divider feed at about 100 ohm
       in place of 1k (``s6_feed100``), 3.16 mV: 8.97 dB.
    6. All four nodes at once, 10 nF on ``vbias``, ``ibd`` and ``vbp`` and 10 nF behind 20 nH on ``vcas``
       (``s9_allbias``): 7.75 dB.

    No bias node limits the improvement. The gain of attempt 3 comes from the cascode gate held at rf, which the
    ruggedness rows need free, and not from the envelope frequencies.

Memory in the rf path
    With the same circuit and tables, tones 10 MHz apart (2.435 and 2.445 GHz over a 200 ns period, ``s10_sp10``) give
    23.74 dB at tt, from -26.95 to -50.69 dBc, and 17.71 dB at ss_cold, from -22.70 to -40.40 dBc (``s10_sp10_ss``).
    Tones 20 MHz apart (``s11_sp20``) give 16.48 dB at tt. The residual thus grows about 7 dB for each doubling of the
    spacing, as first-order memory does. The small-signal gain at tt rises from 18.48 dB at 2.38 GHz to 19.70 dB at
    2.50 GHz, the frequencies of the lower and upper IM3 products, and peaks at 19.97 dB near 2.56 GHz. Nearly all of
    this slope lies between the driver and the output gate. From 2.40 to 2.50 GHz the driver's drain voltage rises by
    1.85 dB above a minimum near 2.35 GHz, the step-up takes 0.71 dB off it, and the output gate's voltage rises by
    1.14 dB, while the input is flat within 0.03 dB and the output stage with its match within 0.15 dB. In the
    plain two-tone the output gate already carries IM3 of -26.3 and -24.5 dBc, and in the predistorted one -14.3 and
    -13.2 dBc, so the table's products cross the interstage before the compressing stage. The envelope model of the
    tt sweep behind a linear filter of the whole small-signal response, less its mean delay of about 0.86 ns, gives a
    predistorted IM3 of -40.8 dBc with the filter ahead of the model and -73.5 dBc with it behind.

Interstage coil, three attempts
    The interstage's shunt coil at 2.4, 2.55 and 2.7 nH in place of 2.25 nH (``i_lg2.4``, ``i_lg2.55``, ``i_lg2.7``)
    moves the gain peak towards 2.44 GHz, 2.41 GHz at 2.7 nH, and raises the gain at 2.44 GHz by up to 2.8 dB, but
    gives 6.98, 7.26 and 9.47 dB at tt, the predistorted IM3 staying between -34.9 and -36.8 dBc. Centring the
    response's peak does not reach 10 dB, and the coil stays at 2.25 nH.

Driver drain coil, seven attempts
    The driver's drain feed sets a minimum of the drain's response, near 2.35 GHz at 0.72 nH. At 0.85 and 1.0 nH
    (``i_ld0.85``, ``i_ld1.0``) the improvement at tt falls to 6.41 and 4.97 dB. Lower values move the minimum towards
    the carrier: at 0.5 nH it lies near 2.41 GHz and the small-signal gain stays within 0.2 dB from 2.375 to 2.50 GHz.
    The table gives the improvement at tt and ss_cold (``i_ldL`` and ``i_ldL_ss``) and the rows of ``ac``, ``power``
    and ``vswr`` at the five corners (``t_base`` for 0.72 nH, ``t_ldL`` otherwise): the highest cascode \|Vgd\| into
    the 3:1 load, the lowest P1dB, the lowest K (at ff_cold in each run), the lowest gain (at ss_hot) and the span of
    the gain peak. At 0.53 nH only ``vswr`` at ff_cold ran.

    ======== ===== ======= ============= ============= ==== ===== ===========
    coil     tt    ss_cold \|Vgd\|       P1dB          K    gain  peak
    ======== ===== ======= ============= ============= ==== ===== ===========
    0.72 nH  9.09  4.16    5.292 ff_hot  13.70 ff_cold 8.32 16.74 2.485-2.665
    0.6 nH   15.31 7.23    5.364 ff_cold 14.10 ff_hot  7.05 17.27 2.53-2.71
    0.55 nH  19.71 9.94    5.470 ff_cold 14.26 ss_hot  7.03 17.16 2.575-2.80
    0.545 nH 19.53 10.24   5.489 ff_cold 14.28 ss_hot  6.99 17.13 2.62-2.80
    0.53 nH        11.45   5.525 ff_cold
    0.5 nH   14.79 14.42   5.634 ff_cold 14.50 ss_hot  7.05 16.68 2.665-2.89
    ======== ===== ======= ============= ============= ==== ===== ===========

    The improvement is in dB, \|Vgd\| in V, P1dB in dBm, the gain in dB and the peak in GHz. At 0.545 nH the
    predistorted IM3 is -45.64 dBc at tt (from -26.12) and -32.80 dBc at ss_cold (from -22.56); \|delta\| stays at
    0.834, the lowest PAE is 26.66% (ff_hot) and \|S11\| is at most -14.20 dB (ss_hot). In the 0.55 nH run
    ngspice aborted in ``vswr`` at ss_hot on a heap error, and its \|Vgd\| there is missing. The cascode \|Vgd\|
    into the 3:1 load rises as the coil falls and passes 5.5 V between 0.545 and 0.53 nH, while
    the improvement at ss_cold passes 10 dB between 0.55 and 0.545 nH. At 0.545 nH the window is about
    0.01 nH wide, with 0.011 V of \|Vgd\| and 0.24 dB of improvement to spare, and the gain peak leaves the 2.2 to
    2.7 GHz of its row, which gates nothing, at tt, ff_cold and ff_hot. ``signoff sim`` of ``predistortion`` on the
    extracted cells (run folder ``build/pd_final``) gives 19.52 dB at tt, from -26.12 to -45.64 dBc, and 10.26 dB at
    ss_cold, from -22.56 to -32.82 dBc.
    ``ac_lp``, ``power_lp``, ``system`` and ``model`` at the five corners with the 0.545 nH coil (``t_ld0.545``, run
    folder ``build/trade2``) meet every row: the low-power P1dB is at least 14.31 dBm and its cascode \|Vgd\| at most
    4.96 V, the calibrated gain at least 17.45 dB, and the model's P1dB error within 0.15 dB. The coil was not kept.
    A part whose tolerance is ten times that window would break one row or the other, and the response's peak would
    move away from the carrier, so the coil stays at 0.72 nH and the spacing of the tones is set by the signal instead.

Sweep from -16 dBm
    The predistortion bench's sweep takes its small-signal level at -30 dBm and goes on from -16 dBm on the same 2 dB
    grid, as the ``vswr`` bench does. The improvement moves from 9.093 to 9.088 dB at tt (``c1_jump``) and from 4.158
    to 4.167 dB at ss_cold (``c1_jump_ss``), and the sweep takes 18 s of CPU in place of 29 s. The two-tones keep 8192
    points over 50 ns, 67 points a carrier cycle: 96 points give 9.097 dB at tt (``c5_pts96``), while 32 give 7.20 dB
    (``c2_pts``), from -26.74 to -33.94 dBc, and 48 with the jump give 9.03 dB at tt and 4.29 dB at ss_cold
    (``c3_both``, ``c3_both_ss``). With the 0.72 nH coil one run of the bench's command at tt took 55 s of user CPU
    against 69 s. With the 0.545 nH coil it took 51 s, 17 s for the sweep and 17 and 16 s for the two-tones, and
    gave 19.52 dB (``f_final``), and the planted phase-sign fault gave 0.18 dB there (``f_phase``).

Tones 10 MHz apart
    The 40 MHz of the first bench came from the model's two-tone, whose memoryless model gives the same IM3 at any
    spacing. The signals that a 2.4 GHz sensor node sends are the 2 MHz wide channels of IEEE 802.15.4, 5 MHz apart,
    so the bench now places its tones 10 MHz apart, at 2.435 and 2.445 GHz, and the table serves that bandwidth. At
    40 MHz the improvement on the circuit as built stays at 9.09 dB at tt and 4.16 dB at ss_cold (``build/pd_base``
    above). Both drives and every product near the carrier change sign over half of the 200 ns period, so the bench
    simulates 100 ns after its 10 ns of settling and shifts the spectrum by 5 MHz before the transform, which puts
    those products on its bins. On the 200 ns records of ``s10_sp10`` at tt, each half read this way gives the plain
    IM3 within 0.01 dB of the whole period's transform and the predistorted one within 0.23 dB (-50.46 and -50.92
    against -50.69 dBc). The second harmonic, which falls between the bins, leaks that much into the small products.

Logic and flow
--------------

Unknown outputs reported on known values
    Icarus 13's ``$isunknown`` returned 1 on a concatenation of array words that held known values, so the first
    ``pa_cal_tb.sv`` run flagged 70 of 96 cases as unknown while every output bit was 0 or 1. A six-line test
    reproduced it. The testbench now checks each output with an XOR reduction compared against ``1'bx``.

Hold slack at the fast corner
    With a hold margin of 0.1 ns in the flow, the routed logic timed alone at ff, -40 C and 1.95 V with the 5% derate
    had 0.048 ns of hold slack, because the 0.25 ns clock uncertainty applies to hold as well. A margin of 0.3 ns gives
    0.191 ns, at the cost of 32 more delay cells (130 to 162) and 0.9 uW (``flow`` through ``signoff sim``).

Setup at the cold slow library
    At 1.60 V the ss library at -40 C is slower than the one at 100 C for the worst setup path (59.49 ns against
    59.83 ns of slack), so the flow script times both temperatures of the slow and the fast library and reports the
    worst of the four.

Datasheet runs
--------------

Harmonics from a window that repeats a point
    The linearized window of the ``power`` testbench has 257 points over four periods, and the last repeats the phase
    of the first. Taken over all 257 points, a second harmonic near -24 dBc read about 1 dB off. The harmonics are
    taken over the first 256 points, and a known-answer deck (-20 and -40 dBc) reads -20.02 and -40.07 dBc.

A rerun deck without the sign-off start-up file
    Run again with plain ngspice and without signoff's start-up file (which sets ``ngbehavior=hsa``), the ``power``
    deck trimmed to code 33 instead of 22 at tt. Decks written by ``signoff`` are rerun with ``SPICE_USERINIT_DIR``
    pointing at the run's ``spice`` folder.

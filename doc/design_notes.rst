Design notes
============

Each note records a failure met while designing, with its cause and the fix. Figures name the run that gave them.
Block-level runs were plain ngspice decks outside the sign-off configuration, and the README names the sign-off
runs.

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
    takes its first decision 18 cycles (2.25 us) after ``en``, so ``en`` raised as the supplies reach their range is
    still safe. The ``cal_fast`` run covers this case.

Calibration testbench
---------------------

Static search that never left the logic's code
    After ``done``, the ``cal`` testbench forces each code bridge through its model to run a static search on the
    same devices. The first version set both levels of a bridge to the trial value. A ``dac_bridge`` ramps at
    (``out_high`` - ``out_low``)/``t_fall``, so a bridge with equal levels stopped moving, and the search returned the
    logic's own code whatever the circuit did. The first 8-sample ``cal`` run at ss_cold showed it, with static codes
    of 0 in three samples. The two levels now stay one vdd apart around the bit that the logic holds, and the same
    run gives a static code within one step of the logic's code in every sample.

Design review
=============

The plan was reviewed before design work began, again after the first cut, and again before the core was drawn,
each time from the plan and the specification alone. Each
finding below was a concrete failing case. The plan was changed for each one, and no limit of the specification was
eased. The last column names the run or the test that shows the fix, and the results section of the README gives the
figures.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The driver gate was DC-coupled to the 50 ohm port, which pulls the resistive-bias node to a few millivolts.
       The driver is then off and the gain collapses at every corner.
     - high
     - Series input MIM of about 5 pF ahead of the bias resistor in ``pa_driver``.
     - ``ac`` gain at every corner; the K sweep starts at 0.1 GHz, where the MIM matters; the planted fault
       ``input_dc_path``, caught by the LVS of the drawn ``pa_driver``
   * - R2
     - Comparator kickback lands on a 20 kohm reference node and a 200 ohm sense node. The reference droops during
       every decision, each trial reads low, and the search ends at code 63.
     - high
     - Equal MIMs of at least 10 pF from ``sense`` and ``ref`` to vpa in ``sense_pair``, so the kick is common mode.
     - ``cal`` prints the code found by the logic beside the code of a static search on the same devices, and the
       row ``cal_code_static`` holds them within one step at every corner and mismatch sample
   * - R3
     - A 30 um replica at N = 16 has 2 to 2.3% sigma of current mismatch, which put the Iq error budget above 10%.
     - high
     - N = 8 with a 60 um replica at 2 mA, Iq target 16 mA, Rsense 200 ohm and Rref 20 kohm from one unit resistor.
     - ``iq_cal`` with eight mismatch samples at every corner
   * - R4
     - A 1 Mohm leak across the bench reference lost 2.5 to 4% of ``iref``, with the same sign as the SAR step error.
     - high
     - The reference source is 20 uA with 100 Mohm and 1 pF in parallel, and the datasheet states this requirement.
     - ``cal`` at ss_cold and ff_hot
   * - R5
     - The thin driver drain sits at vdd, so a plain interstage drives its Vds and Vgd past 1.98 V near compression.
     - high
     - A step-up interstage holds the driver drain amplitude small. ``power`` prints the driver drain amplitude and
       peak Vds. The amplitude budget of 0.25 V that first stood in for the Vgd row was withdrawn later (D1).
     - stress rows ``stress_thin_vgs``, ``stress_thin_vgd`` and ``stress_out_vds`` at every corner
   * - R6
     - With ``en`` high before vpa arrives, an unpowered comparator gives six equal decisions and ``done`` latches a
       code of 0 or 63.
     - high
     - The comparator reports ``valid``, and a strobe without it restarts the search with ``done`` low. ``en`` must
       rise after both supplies are in range.
     - ``cal_early`` (``en`` raised before the vpa ramp) and the row ``cal_en_early``, and in ``logic`` six cases
       with the rail flag late and six with an invalid strobe, one at each bit
   * - R7
     - A new ``en`` after ``done`` kept the old code and could only set bits, so a small drift became a large error.
     - medium
     - Start loads code 32 and clears ``done``.
     - ``logic``, whose testbench runs every target code alternately from the bottom and the top of the range,
       and four re-enables after ``done`` with a lower target, and the planted fault ``start_keeps_code``
   * - R8
     - The RF decks changed the code with ``alterparam`` and no ``reset``, so every trial solved the same circuit.
     - medium
     - The code bits come from voltage sources changed by ``alter`` before each operating point, and every RF deck
       prints ``code``.
     - ``ac`` and ``power`` print ``code`` at every corner
   * - R9
     - At 12 mA of Iq, the unbooked coil drop and match loss left P1dB at 13.1 to 13.6 dBm at ss_hot.
     - high
     - Iq of 16 mA, a load near 65 ohm, and 0.8 dB of coil and MIM loss in the budget.
     - ``p1db`` at every corner, ss_hot in the results table
   * - R10
     - Eight fixed-seed samples cannot show a 3 sigma budget.
     - medium
     - A 30-sample static trim row at ss_cold and ff_hot and a sampled comparator offset row.
     - ``iq_trim`` (``trim``, 30 samples at ss_cold and ff_hot, mean and 3 sigma within 7.5%) and
       ``comparator_offset`` (30 samples at tt and ss_cold, mean and 3 sigma within 2.25% of the sense drop)
   * - R11
     - Sampled calibration runs, faults on sampled rows and an extracted core would take the run past its CPU
       budget.
     - high
     - Faults aim at short benches only, and each bench has a CPU target.
     - the CPU table of the README, measured on every run

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A class-A driver at 5 mA with a 0.25 V drain amplitude delivers well under a milliwatt, which cannot drive the
       output stage to 13 dBm if that stage has only 7 to 8 dB of gain.
     - high
     - The driver runs in class AB, so its gain rises with drive, and the parallel resistance at ``g_out`` is kept
       near 230 ohm, above the 175 ohm that a 5 mA class-A driver would need at P1dB.
     - ``power`` prints the driver drain amplitude at P1dB and beyond, and ``p1db`` at every corner
   * - S2
     - The first SAR decision could fall before the cascode gate divider and the bias mirrors had started up, and a
       starved replica trims high.
     - high
     - The logic waits 8 idle cycles after Start, and every bias node settles within them at every corner.
     - ``cal_fast`` (fast supply ramps, ``en`` as the supplies reach range) and its row ``iq_cal_fast``

Review of the drawn core
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The driver drain is fed from vdd through its coil, so its quiescent Vds is vdd. At ff (1.98 V) any swing at
       all takes Vds past 1.98 V, and a criterion on Vds while the device conducts passes only at the one drive
       where its conduction window is narrowest.
     - high
     - No Vds row on the driver, because the specification fixes a coil-fed common-source driver on vdd. Its oxide is
       held by the thin-oxide \|Vgs\| and \|Vgd\| rows, which ``power`` now judges as the worst over every drive of
       its sweep up to 3 dB beyond P1dB. The drain amplitude and peak Vds are printed without a row and stated in the
       README. The 0.25 V amplitude budget is withdrawn, and its pending entry with it.
     - ``stress_thin_vgs``, ``stress_thin_vgd`` and ``stress_out_vds`` at every corner, worst over the sweep
   * - D2
     - Lone replica fingers in the output row either fail LVS or break the diffusion, which leaves each replica
       finger next to a diffusion edge. The stress effect moves the replica's threshold and mobility, and the Iq
       after calibration errs by 10 to 15% with no row to show it, since the extraction writes no SA or SB.
     - high
     - The replica is five finger pairs that share their ``mid_rep`` drain, set between output groups of even count
       in one continuous thin diffusion with dummies only at its ends. The layout script prints every finger's SA
       and SB, and the cascode row is one island per group.
     - the layout test of the two sets' mean stress terms (within 5%), the ``mirror`` row of ``pa_output``, and
       ``iq_cal`` with the core extracted
   * - D3
     - The extracted core, the sampled offset runs and the model would have taken the whole run past its 120
       CPU-minute budget.
     - medium
     - The comparator offset is found by bisection inside one transient, and extracted ``power`` and ``cal`` runs
       were timed before the rest was added.
     - the CPU table of the README and CI's run time
   * - D4
     - Capacitance-only extraction drops the poly gate resistance. Cascode fingers contacted at one end put several
       ohms in series with the cascode gate, where 20 ohm already gave the drain a negative resistance near 3 GHz,
       and ``k_min`` would not show it.
     - medium
     - Every gate is contacted at both ends, and the layout script prints each device's gate resistance.
     - ``make gate-resistance``, which runs ``ac`` at ff_cold with those resistances in series at the gates
   * - D5
     - A single tone sees only AM-AM, so a wrong or zero AM-PM in the envelope model would pass every row.
     - medium
     - The model bench prints its gain and AM-PM errors at the fine search levels, and the model gets known-answer
       tests for IM3 and for the sign of its AM-PM.
     - the rows ``model_gain_error`` and ``model_ampm_error`` at every corner, and the tests of the envelope
       model (a cubic with its analytic IM3, a known AM-PM sign, and the recorded tt sweep, on which a zero or
       reversed AM-PM fails)

Review of the remaining cells and the modes
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The 8 MHz clock keeps running into the logic in sleep. About 25 flip-flops draw near 4.6 uA of clock power
       from vdd, against a 1 uA sleep budget that counts only the flow's leakage figure.
     - high
     - The system stops ``clk`` while ``pd`` is high, the sleep bench stops it, and anything left clocked counts
       with the flow's clocked power.
     - the ``sleep`` testbench, which holds ``clk`` low through the sleep, with ``sleep_current_tt`` and
       ``sleep_current``; the ``flow_leakage`` row for the logic; the datasheet's sequencing rules
   * - E2
     - With the sources switched off, ``vbias``, ``ibd`` and ``vcas`` decay through diodes in weak inversion. At tt
       the output stage still draws about 8 uA 10 us after ``pd``, and 1 uA only after about 110 us.
     - high
     - ``pd`` also pulls ``vbias``, ``ibd`` and ``vcas`` (through a thick-oxide device) to vss and ``vbp`` to vdd,
       each within 1 us at ss_cold, and the sleep current is read 10 us after ``pd`` rises.
     - ``sleep_clamp``, ``sleep_current_tt`` and ``sleep_current`` at every corner, and the planted fault
       ``feed_switch_on``
   * - E3
     - A row holding the match capacitor at 1.25 pF within 10% fails a correct cell, because the kit's capacitance
       corners move a MIM by -12% to +12%.
     - medium
     - The ``pa_match`` row divides the extracted series capacitance by that of a kit MIM of the schematic's size
       in the same deck, within 3%.
     - the ``match_cap`` row of ``signoff/pa_match.toml`` at tt, ss_cold and ff_hot
   * - E4
     - In the low-power mode the sense drop is 0.2 V, so a 9 mV 3-sigma comparator offset is 4.5% of it, and the Iq
       budget reaches 8.5 to 9.7% against 10%.
     - medium
     - The comparator's input pair grows to about four times its area and its 3-sigma offset row tightens to
       1.125% of the 0.4 V drop (4.5 mV). The offset at the low-power common mode and the low-power trim rows come
       with the low-power mode.
     - ``comparator_offset`` and ``lp_comparator_offset`` (30 samples at tt and ss_cold, comparator extracted),
       ``lp_iq_trim`` (30 samples at ss_cold and ff_hot, missed at ss_cold and on the pending list) and
       ``lp_iq_cal`` (8 samples at ss_cold and ff_hot)
   * - E5
     - With ``pd`` falling and ``en`` rising together, or ``lp`` changed during a search, the first strobes come
       while the bias still settles, and the code ends up to 20% high with ``done`` high.
     - medium
     - The logic waits at least 5 us after ``pd`` falls or ``lp`` changes before its first strobe, and a change of
       ``lp`` during a search returns it to idle with ``done`` low.
     - the logic testbench's sleep, ``lp`` and wake-wait cases, and the ``cal_wake`` and ``cal_lp_change``
       testbenches at ss_cold with their Iq and static-search rows

Design review findings
======================

The plan was reviewed before any design work by readers who had only the specification and the
plan. They worked concrete cases by hand and in numpy and ran no circuit simulation. The table
keeps each finding with its failing case, its severity, the fix now in the design, and the run
that covers it. A second reading of the plan added R8, and R9 records a change made during design.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With 2 x 2 um units at ff_hot the array is 7.7 pF, so 0.33 to 0.40 pF of top-plate
       parasitic leaves a reach of about +-1.15 V and the +95% input reads within 2 LSB of 1023
       or clips.
     - medium
     - Units of 2.5 x 2.5 um (14.0 fF at tt, 11.6 fF at cap low) and a top-plate parasitic
       budget of 0.3 pF per side, so alpha is at least 0.975.
     - ``range_margin_lsb`` of the converter bench at every corner, and the dc_codes row.
   * - R2
     - The code-setting comparisons run at 1.16 to 1.18 V CM, where the input pair's gm/I_D is
       about a third of its value at 0.6 V, so noise measured at 0.6 V reads low.
     - medium
     - Comparator noise and offset are measured at 1.18 V and at 0.6 V CM and the worse is kept.
     - comparator_noise at both CMs (ss_hot, ff_hot), comparator_offset at 1.18 V with the
       0.6 V value printed beside it.
   * - R3
     - If the switches close on the edge that resets the bottom plates, a plate held near 1.15 V
       dips to -0.05 to -0.4 V and forward-biases the switch junction.
     - medium
     - Bottom plates reset at cycle 0, switches close at cycle 1 and open at cycle 4.
     - ``vtop_min_v`` of the converter bench at every corner.
   * - R4
     - Subthreshold leakage of the off switch at ff_hot could move a plate raised to 1.15 V by
       1.3 to 5 mV over the comparisons.
     - medium
     - Droop budget of 0.5 LSB over 1.5 us at ff_hot for sar_bootstrap.
     - ``droop_lsb`` of the sampler bench at every corner.
   * - R5
     - The CPU budget left out the planted faults and the drawn cells' configurations, which
       brought a whole run near CI's limit on a 2-core machine.
     - medium
     - Faults aimed at short rows, agreement kept apart from the model bench.
     - CI wall time, printed at the end of every run of ``.ci/run``.
   * - R6
     - A start-up input beyond about 11% of full scale misses 2 LSB against the ideal line on
       gain error alone (about 1.8% here).
     - low
     - Start-up error taken against the endpoint line of the same run.
     - ``startup_error_lsb`` of the converter bench.
   * - R7
     - At 1.98 V the inverters and the comparator see 30 mV more than the 1.95 V stated for the
       kit's 1.8 V devices.
     - low
     - None in the circuit. The bootstrap keeps its switch's V_GS near 0.92 VDD.
     - Datasheet caveat (the datasheet is not written yet).
   * - R8
     - A clocked comparator gives .noise neither an operating point nor a stop frequency. With
       gm = 0.5 mS, gamma = 1 and 0.15 ns of integration at 125 C the noise is 0.54 mV, but a
       .noise run stopped at 1 GHz reports 0.30 mV and passes.
     - medium
     - The noise bench biases the comparator in its integration phase, integrates the
       input-referred density up to 1/(2 T_int) with T_int from a transient at the same corner,
       and fails when the result and 2 U_T sqrt(gamma n q / Q_int) differ by more than a factor
       of 1.3.
     - comparator_noise bench, whose post script exits with an error outside that tolerance.
   * - R9
     - At ss_cold and 0.6 V CM the planned NMOS pair is deep in subthreshold and the first
       comparison of a conversion does not resolve 1 mV within half a clock.
     - medium
     - The input pair sits in an isolated p-well whose bias generator forward-biases it by 0.38
       to 0.56 V, and the tail is a clocked switch above a weak-inversion current source. The
       parasitic vertical NPN of that well is not in the kit's models and must be checked when
       the comparator is drawn.
     - dc_codes at ss_cold (converter bench). The 1 mV decision time itself was measured
       outside CI only, as 19.5 ns at ss_cold and 0.6 V CM.

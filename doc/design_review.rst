Design review findings
======================

The plan was reviewed before any circuit was drawn. The table keeps each failing case found,
its severity, the fix taken and the test or run that now covers it. A later review of the plan
added cases C1 to C3, entered below the first ten.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A CML clock at the sg13_lv steering gates leaves the off device conducting at
       slow_cold, and a 1.89 V gate over a grounded bulk breaks the 1.65 V rule at fast_hot.
     - blocks the specification
     - The clock tree is CML up to each branch and ends in CMOS drivers on vdd_d that switch
       the lv gates from 0 to vdd_d. The drivers cross above mid-rail so that one steering
       device is on before the other turns off.
     - headroom bench at every corner: lv_off_vgs_max_v, lv_terminal_max_v,
       hv_tail_vds_min_v; hysteresis and resolve_time rows
   * - R2
     - The offset budget was set at 27 °C while DNL and INL are judged at 85 °C too.
     - blocks the specification
     - 24 separate preamp devices a side, 8 a side in the master track pair, budget set at
       85 °C.
     - offset_sigma row; ``make track-offsets`` records the track-mode sigma of 31 slices at
       each corner in doc/track_offsets.md until the model bench prints it in CI
   * - R3
     - The demux capture window was centred at the encoder port, not at its flops.
     - costs margin, blocks in silicon
     - The divider toggles on the falling edge of ck, so clk_half lands inside the slice
       output window. The encoder's timing constraints are not built yet.
     - the adc bench prints the setup and hold margins at the encoder port; the
       encoder_setup and encoder_hold rows are covered when the encoder flow lands
   * - R4
     - A slave that shares the master's loads feeds decision n-1 into sample n.
     - blocks the specification
     - The slave has its own loads on vcc, and its track pair is the master's only load.
     - hysteresis row at every corner; the planted fault slave_shares_master_loads must fail
       it
   * - R5
     - The preamp's VBC bound had no margin at slow_cold.
     - costs margin
     - Preamp load drop held under 0.27 V at slow_cold, master latch swing cut to 0.13 V so
       that an opposite input pushing current through the common resistor stays inside
       0.2 V.
     - headroom bench over exactly 1.2 V to 1.6 V (hbt_vbc, hbt_vce rows)
   * - R6
     - The switched emitter junctions of off preamp devices inject the input slope into the
       ladder taps.
     - blocks the specification
     - 5 ohm segments (160 ohm, 2.5 mA) and 2 ohm reference sources.
     - the adc bench prints tap_movement_mv for taps 8, 16 and 24; sndr row
   * - R7
     - The SNDR budget used the median sampling phase and left out the input network.
     - blocks the specification
     - Budget closed at the worst phase, 50 ohm termination to vcm on chip.
     - sndr row; the adc bench sets the worst phase and prints the phase it sampled at
   * - R8
     - The model would miss the input network, so agreement with the transistors would
       likely exceed 1.5 dB.
     - blocks the specification
     - The model carries the 25 ohm source, C(vin) and per-comparator aperture delays.
     - covered when the model lands (model_agreement row); the adc bench already prints the
       input lag and the aperture it sees
   * - R9
     - The whole-circuit transient exceeds its CPU target.
     - costs CI time
     - One-slice timing before the device count was fixed, only needed nodes saved, three
       corners side by side in CI.
     - the adc bench prints cpu_s; CI time is recorded in the README
   * - R10
     - Clocked offset runs for the model would cost about 930 runs a CI.
     - costs CI time
     - One DC sweep of 31 separately drawn slices in track mode per sample.
     - ``make track-offsets`` and doc/track_offsets.md now; the model bench run time when
       the model lands
   * - C1
     - A master latch whose track and cross-coupled pairs sit on the preamp's own collector
       nodes is either diode-connected or permanently cross-coupled, and the preamp
       overwrites the held decision. The load drop of both currents breaks the headroom
       budget.
     - blocks the specification
     - The preamp has its own loads (420 ohm) in series with the common resistors (147 ohm).
       The master latch has its own loads (373 ohm) to the same common nodes, so the common
       resistors are shared while no pair sits on another stage's collector node. The track
       device on pp has its collector on the side that hangs from pp's common node, which
       makes the coupling negative feedback, as in the common-resistor latch of the thesis
       "Characterization and Analysis Methods of Analog-to-Digital Converters", section 3.4.
     - hysteresis row, headroom bench, resolve row
   * - C2
     - The SNDR row can pass on a lucky sampling phase, since the grid's phase moves with
       clock-tree delay from corner to corner.
     - blocks the specification
     - The adc bench measures the clock edge at the middle slice and the input network's lag
       at each corner in a short run, then sets the input phase at which an ideal quantizer
       gives its lowest SNDR.
     - the adc bench prints sampling_phase_ps, ideal_sndr_db at the fitted phase and
       ideal_worst_sndr_db beside sndr_db
   * - C3
     - Track-mode DC offsets leave out the cross-coupled pair's mismatch, which moves the
       clocked threshold.
     - blocks the specification
     - The model must add each slice's cross-coupled offset, from the same mismatch draw and
       referred to the input at that corner, to its track-mode threshold.
     - not built yet; the rule stands in the model's pending row

Design review findings
======================

The plan was reviewed before any circuit was drawn. The table keeps each failing case found,
its severity, the fix taken and the test or run that now covers it. A later review of the plan
added cases C1 to C3, entered below the first ten. Cases C4 to C16 come from the first
whole-circuit runs, from a second review of the plan (its R11 to R14) and from a check of the
measurement code against an independent reference. Cases C17 to C23 come from rerunning every
slice bench at its corners with the input held after the test edge, with the real clock and
bias, and at the crossings of the specification's ranges. Cases C24 to C28 come from the
third review of the plan (its R15 to R18) before the slice is drawn.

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
     - sndr row; the adc bench aims at the worst phase and prints the phase it sampled at.
       Its records land off it (sndr_worst_phase in ``signoff/pending``)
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
     - The preamp has its own loads (510 ohm) in series with the common resistors (60 ohm).
       The master latch has its own loads (about 460 ohm) to the same common nodes, so the common
       resistors are shared while no pair sits on another stage's collector node. The track
       device on pp has its collector on the side that hangs from pp's common node, which
       makes the coupling negative feedback, as in the common-resistor latch of the thesis
       "Characterization and Analysis Methods of Analog-to-Digital Converters", section 3.4.
     - hysteresis row, headroom bench, resolve row
   * - C2
     - The SNDR row can pass on a lucky sampling phase, since the grid's phase moves with
       clock-tree delay from corner to corner.
     - blocks the specification
     - The adc bench measures the clock edge at the middle slice, its aperture and the input network's lag
       at each corner in short decks, then sets the input phase at which an ideal quantizer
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
   * - C4
     - One bias diode fed 727 tail units through one vbn line of about 26 pF, a time constant
       near 47 ns. Preamp tail drains moving 0.1 V with the input shifted vbn by about 5 mV
       for about 50 ns, so every tail current carried the input of the last 50 samples, and
       each clock crossing dipped vbn by about 10 mV at slow_cold.
     - blocks the specification
     - Distributed bias: the bench current is mirrored up in two steps of about seven and
       fed to a local diode and cmim for each group of eight slices and for the clock tree
       (doc/bias_distribution.md).
     - bias bench (settle_ns, input_memory_mv, crossing_kick_mv) by ``signoff sim`` at each
       corner, not in CI since no row reads it; ``make stitch-check`` at tt
       (doc/whole_circuit_record.md); input_memory_mv misses the plan's 0.1 mV and stands in
       signoff/pending
   * - C5
     - The whole-circuit record took about 115 minutes of CPU a corner and did not finish
       inside the bench's limit in CI.
     - costs CI time
     - KLU transient started from the circuit nodes of its starting state (a guess with
       every device-internal node cost seconds an iteration), a sine clock, the record in two
       chunks of 32 samples run side by side, and the slice's parallel copies folded into one
       instance each outside mismatch runs, 9,022 equations in place of 27,436
       (doc/failures/whole_circuit_time.md).
     - the adc bench prints cpu_s and folded_instances; stitched and continuous records and
       folded and drawn records compared at tt; CI time is recorded in the README
   * - C6
     - The whole-circuit operating point does not converge at slow_cold from scratch, and at
       fast_hot it converges at some input levels and not at others.
     - blocks the specification
     - No operating point of the whole converter: each chunk starts from a 40 ns settling run
       with every source ramped to its starting value, whose circuit nodes hold the
       transient's own operating point as .ic (doc/failures/whole_circuit_start.md,
       doc/failures/folded_operating_point.md).
     - sndr and conversion figures at every corner in the adc bench
   * - C7
     - (plan R11) A bound on the dip of vbn at each clock crossing needs about 235 pF and
       26 mA of diode current, which breaks the power row.
     - blocks the specification
     - No dip bound. The kick repeats every cycle and carries no input memory; it is cut at
       its source, the slave tail falling to 0.08 V at the crossing.
     - bias bench crossing_kick_mv; headroom bench hv tail VDS; slave_tail_crossing stands
       in signoff/pending
   * - C8
     - (plan R12) No chunk can start at slow_cold, and one up-mirror of 50 uA into about 52
       units settles in about 26 ns before each group charges its own gates.
     - blocks the specification
     - Two mirror steps of about seven, settling within 30 ns at slow_cold counted with the
       gates each stage charges; the slow_cold start of C6.
     - bias bench settle_ns at slow_cold (19.0 ns, doc/bias_distribution.md); the adc bench
       gives figures at slow_cold
   * - C9
     - (plan R13) Four chunks a corner and a fault aimed at an adc row put CI near 50 minutes
       on 8 cores.
     - costs CI time
     - Two chunks of 32 samples, the sampling phase from short decks, no circuit fault aimed
       at a row that the adc bench gives.
     - CI time recorded in the README
   * - C10
     - (plan R14) A bias group for each slice spends the 17 mV of base-collector margin at
       slow_cold on mirror mismatch.
     - costs margin
     - Groups of eight slices with local diodes of about twelve units.
     - headroom bench at slow_cold with mismatch samples (doc/bias_distribution.md)
   * - C11
     - The aimed sampling phase missed: the fitted sampling instant came 146 ps ahead of the
       ck1 crossing, so the record sat near 31.84 dB of the ideal quantizer and not at its
       worst plateau of 31.39 dB.
     - blocks the specification
     - The phase is aimed with the effective sampling instant, the ck1 edge plus the slice's
       aperture from a short deck, and the input lag of the input network.
     - the adc bench prints on_worst_plateau, sampling_phase_ps (signed) and the aperture
       and lag it aimed with beside those it found; the lag agrees within 1 ps, the aperture
       differs by 25 to 45 ps, and sndr_worst_phase stands in signoff/pending
   * - C12
     - worst_phase started its grid at exactly 0, where two samples sit on a threshold, and
       reported 31.379 dB where the worst plateau is 31.392 dB (26.417 against 26.502 dB
       at 9 LSB). It also accepted amplitudes of -5 and 40 LSB.
     - costs margin
     - The grid starts off the threshold phases, every plateau between threshold phases is
       checked, and an amplitude outside the codes is refused.
     - tests/test_sinefit.py
   * - C13
     - The adc bench printed the sampling phase wrapped into one grid step, so a sample
       2 ps early of the worst phase printed as 109 ps; its analysis had no test.
     - costs margin
     - A signed grid offset; the capture mapping, the order of the two words and the sign
       of power tested on synthetic waveforms with known answers.
     - tests/test_sinefit.py, tests/test_adc_bench.py
   * - C14
     - The histogram accepted one hit per code (DNL 0) and a sine-wave histogram (DNL 0.61 on
       an ideal quantizer).
     - blocks the specification
     - At least 16 hits on average on the inner codes, and a histogram shaped like a sine's
       is refused.
     - tests/test_histogram.py
   * - C15
     - The encoder in the transient is compiled logic and draws nothing from vdd_d, so
       power_mw leaves out its power.
     - costs margin
     - Said beside every power figure until the encoder flow gives the encoder's power.
     - README and datasheet
   * - C16
     - The taps moved 21.5 mV peak in the whole circuit, of which about 3.6 mV follows the
       input slope and 3 to 4 mV rms follows neither the input nor its slope.
     - costs margin
     - The adc bench prints the movement the comparators see at their sampling instants
       (tap_movement_sampled_mv) beside the peak.
     - adc bench at every corner
   * - C17
     - The hysteresis bench applied the next full-scale pulse 100 ps after each test edge,
       which cancelled part of the memory it measured (-0.79 mV signed at fast_hot). With
       the input held until the slave latched, the slice kept 1.6 mV at fast_hot, over the
       1.25 mV row, and 3.0 mV with the input leaving for the far side. The slave's track
       pair collapses on the sampling edge and couples its old decision into the master
       through its base-collector capacitance.
     - blocks the specification
     - The bench holds the test level until the slave has latched, in both directions, and
       prints the far-side case beside the row. A 2.1 fF cmim from each master node to the
       opposite slave collector neutralises the coupling.
     - hysteresis row at every corner, +0.2, +0.2 and +0.4 mV at tt, slow_cold and
       fast_hot. The bench prints hysteresis_far_signed_mv, 0.8, 0.7 and 1.4 mV, for the
       model (doc/failures/held_hysteresis.md)
   * - C18
     - The emitters of each pair that its steering device has turned off float up to the
       bases, which put 1.53 V on an lv drain at fast_hot, 0.21 V over vdd_d, and 1.76 V at
       the first edges after power-up.
     - blocks in silicon
     - A 2 uA hv sink with its gate on vcc on each of the four emitter nodes, behind a short
       cascode, so the nodes are held before the bias is up. The headroom bench reads the lv
       pairs from 1 ns and the hv tails of all three bias nets.
     - lv_rating row (1.65 V) met at slow_cold and fast_hot. The lv_supply row (0.1 V over
       vdd_d) stands in signoff/pending with its figures
       (doc/failures/floating_steering_sources.md)
   * - C19
     - At fast_hot the CML-to-CMOS stage's low level followed its tail node to 0.555 V, near
       the first inverter's threshold, which drew 80 uA a slice. At slow_cold the stage took
       about 0.37 ns against the plan's 0.2 ns.
     - costs margin
     - The followers' bases are shifted down through 56 kohm of rhigh by a device that senses
       the tail node, so the low level sits near 0.25 V at every corner. The delay is not
       closed. A fourth tail unit keeps resolve_time inside 0.5 ns with slow devices and fast
       passives.
     - cml2cmos bench at every corner (op_low_v 0.245, 0.120 and 0.250 V). cml2cmos_delay
       stands in signoff/pending (doc/failures/cml2cmos_levels.md)
   * - C20
     - The clocked offset was judged at tt only, while the DNL and INL rows at fast_hot use
       that corner's offsets. At fast_hot the clocked terms add about 1.1 mV rms to the
       1.23 mV track-mode sigma, where the plan allowed 0.35 mV.
     - blocks the specification
     - A per-group breakdown at fast_hot puts 41% of the variance on the cross-coupled pair,
       28% on the preamp pair and 26% on the preamp and latch loads. A cross-coupled pair of 16
       a side gave 1.39 mV over 47 samples and took resolve_time to 0.498 ns, so the slice is
       unchanged and the fast_hot sigma stands over the plan's 1.1 mV.
     - ``make offset-corners`` (doc/clocked_offset.md) and the offset_sigma row at tt.
       clocked_offset stands in signoff/pending
   * - C21
     - The slice benches drove ck and ckb with ideal rail-to-rail pulses crossing at
       mid-rail, and biased the slice from an ideal line.
     - costs margin
     - The offset, hysteresis and resolve benches drive the slice from the clock tree's own
       branch, whose inputs come from a source through the input buffer's 430 ohm, with
       seven more slices' gates on it, and bias it from the bias block's group line with the
       group's other tails.
     - resolve_time row (0.454 ns at slow_cold), hysteresis and offset_sigma rows
   * - C22
     - The blocks had been run only at the three corners, not at the other crossings that the
       specification's ranges allow.
     - costs margin
     - Three more corners in signoff/crossings.toml: fast and hot at low supply, and passives
       against transistors both ways.
     - ``make crossings``, outside CI, recorded in doc/crossings.md. The resolve case with slow
       devices and fast passives (0.501 ns) is mended. The slave's VBC with fast devices and
       slow passives (0.214 V) stands in signoff/pending as hbt_vbc_crossing
   * - C23
     - With the real clock the offset and hysteresis benches stopped with timestep too small
       at 10 ps in some mismatch samples and slice variants, at HBTs carrying almost no
       current, and a row with no figure fails.
     - blocks the specification
     - Both benches step at 5 ps, and the keep-alive sinks keep the latch pairs' emitters
       from floating.
     - hysteresis at every corner and offset with 30 samples at fast_hot run to the end
       (doc/failures/bench_stalls.md)
   * - C24
     - The clocked offset at fast_hot, 1.75 mV over 30 samples, fails the DNL and INL rows:
       a die of ten misses 0.5 LSB with 99% likelihood, 2% at 1.1 mV. The cross-coupled
       pair's mismatch reached the decision through a master that held about twice the input
       when the latch engaged, and through a latch loop gain near 2 at 85 C.
     - blocks the specification
     - A resistor on le keeps the cross-coupled pair conducting through the track phase, and
       a cmim from le to ckb returns ck's charge, so the latch engages while the master
       holds 5.5 times the input. The gained time went into 36 preamp, 12 track and 8
       cross-coupled devices a side and 4u loads.
     - ``make offset-corners`` with a second draw at fast_hot: 0.810 and 0.649 mV at tt and slow_cold, 1.003 mV pooled over 60
       samples at fast_hot
       (doc/clocked_offset.md). clocked_offset stands in signoff/pending with three
       attempts
   * - C25
     - With layout-like loads (+10 fF on mp and mn, +8 fF on sp and sn, +5 fF on each
       converter node) the slice took 0.515 ns to resolve at slow_cold, so extraction had no
       room under the 0.5 ns row. The converter took 86% of it.
     - blocks the specification
     - The loads are written into the slice's and the converter's wire estimates, which the
       layout replaces. The converter drives q from op through one inverter, with a wider pair on five
       tail units and a bleed resistor that lets the mirror release op. The latch bias of C24
       also took about 15 ps off the master.
     - resolve_time row at slow_cold: 0.429 ns with the loads, and 0.447 ns with slow devices
       and fast passives (``make crossings``)
   * - C26
     - The converter's tail was starved at slow_cold (VDS 0.06 to 0.15 V, 113 to 153 uA of a
       designed 200 uA), and the headroom bench printed only the worst tail of all, so it
       never showed.
     - costs margin
     - The converter's tail is five units, which carry 175 to 195 uA at slow_cold with
       ft near 0.1 V, and its delay is measured with that current. The tail node cannot rise
       there, since it sits one lv VGS below the followers. hv_tail_headroom lists it. The headroom bench prints the least VDS of each tail group.
     - headroom bench at slow_cold and fast_hot, tail_vds_min_v of each group
       (doc/tail_headroom.md). hv_tail_headroom in signoff/pending names each group under
       0.2 V
   * - C27
     - The neutraliser held the hysteresis row only from about 0.5 to 4.4 fF of mean coupling
       at fast_hot, and 2.6 fF of one-sided wiring coupling used the margin up, so a drawn
       slice could miss the row.
     - blocks the specification once drawn
     - With the cross-coupled pair biased through the track phase the master is far less
       sensitive to the slave's kick (about 0.15 mV a fF), and the neutraliser is 4 fF.
     - ``make neutraliser-window`` over the neutraliser +-1 fF and 2 fF of one-sided coupling
       either way at three corners (doc/neutraliser_window.md)
   * - C28
     - The resolve bench sets 3 mV from the tap, not from the slice's balance point, so a
       slice 3 sigma off its threshold sees about 0.35 mV of real overdrive at slow_cold.
     - costs margin
     - The row is defined on the slice input and stays as it is. A metastability bench finds
       the balance point by bisection and steps the overdrive down to 300 nV.
     - ``make metastability`` at slow_cold: the master regenerates with 53 ps, and one
       comparison in about 3 us is undecided at the demux capture (doc/metastability.md)

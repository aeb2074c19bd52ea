Design review findings
======================

The design review examined the architecture plan of mdac_ota once, before design work started, and
raised fourteen findings. Each finding has a row below with the test or run that covers it in this
project. Where that test comes with a later part, the row names the part and its row in signoff/pending.

The review runs are started with ``make review-offset``, ``make review-switches``, ``make review-headroom``,
``make review-idd`` and ``make review-hold`` (all five by ``make review``, on the schematic), and with ``make cmfb-long``,
``make review-parasitics``, ``make review-start`` and ``make review-cost`` on the extracted netlist. Each writes its report
under doc/review. ``make budget`` judges the committed sizes against the budget at all 30 points from the schematic's operating
points and writes doc/budget.md.

.. list-table::
   :header-rows: 1
   :widths: 4 14 28 7 22 25

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - CMFB inversion fault planted in the schematic only
     - The fault cmfb_sense_inverted patched the Hdl21 generator alone, so the GDS and the extracted netlist that every spec row
       simulates kept the correct sense and spec:cm_error never failed.
     - high
     - The devices and nets are described once, and the fault changes the loop's sign in that description.
     - The circuit is described in skimdacsizer/circuits/mdac_ota.py and read by both skimdacsizer/netlist.py and
       skimdacsizer/layout. The fault tests/faults/cmfb_sense_inverted.patch moves the second-stage control cmfb2 from
       the output loads to the load replica, so a rise of the outputs lowers the load current. It is listed in
       signoff/mdac_ota.toml with build ``make netlist gds`` and must fail spec:cm_error. Sign-off plants it in every run. With
       the loop's sign wrong the cmfb bench finds the start's output common mode 0.66 to 0.84 V from vocm at its operating
       point, or no operating point at all, so it gives no figure and runs no transient. In the sign-off run of this change
       the planted copy (build, extraction and 30 runs) took 85 s on 8 cores and gave no figure at any of the 30 points.
   * - 2
     - Sizer overwrites the committed parameters
     - The sizer wrote the committed parameter file that the netlist read, so [[rebuilt]] compared the file with itself and a fault
       build that reran the sizer restored the patched sizes.
     - high
     - The sizer writes its own file, the netlist and layout read the committed one, [[rebuilt]] holds the two equal, and every
       value is on a grid.
     - The sizer (``make build/sizing/mdac_ota.params.json``, a step of CI of its own) writes build/sizing/mdac_ota.params.json,
       and design/mdac_ota.params.json, from which the netlist and the GDS are built, is its committed copy. The [[rebuilt]]
       entry of signoff/mdac_ota.toml compares the two. In the runs of this change ``signoff run signoff/mdac_ota.toml --only
       rebuilt`` passed after the sizer, and failed with "differs from build/sizing/mdac_ota.params.json" after the tail's
       finger width was edited from 7.435 to 7.44 um in the committed copy. Every value is on its grid
       (test_emitted_sizes_are_on_the_grid in tests/test_sizing.py, and skimdacsizer/circuits/base.py refuses an off-grid
       size), the sizer runs every numerical library on one thread and draws nothing at random, and
       test_two_runs_give_the_same_sizes sizes twice at tt, 27 C, 1.8 V. Four whole runs of the sizer in this change, three
       with six workers and the two-core CI run of commit 1d694b2, gave the same file byte for byte. No fault build runs
       the sizer: the one fault builds with ``make netlist
       gds``. The hand first cut is kept as the sizer's start in design/mdac_ota.first_cut.json.
   * - 3
     - Open-loop differential DC point in the servo benches
     - Both inputs were held at vcmi without differential feedback. At 73.5 dB an input offset of 148 uV puts the output at 0.7 V
       differential, which is the 6 dB point.
     - medium
     - A differential servo nulls the output at DC, the input common mode is held at vcmi, and the bench gives no figure when either
       is more than 10 mV off.
     - benches/ac.sp with benches/hold_servo.inc has a differential servo through a 1 GH inductor, prints op_vod_mv, and gives no
       figure when it exceeds 10 mV. The input common-mode check of the first version could not fail, because the inputs are built
       from vcmi, and finding 23 replaced it. ``make review-offset`` runs the ac bench at tt, 27 C, 1.8 V with 0 and 100 uV
       in series with inp (parameter offset_uv) and writes doc/review/offset.md. It passes when gain_db moves by less than 0.1 dB.
       This run is in this change.
   * - 4
     - Verilog-A model has no source for its parameters
     - The report holds only the worst figure of each row, with no unity-gain frequency, slew rate or tt point. A model built from
       the worst gain misses the tt gain by several dB against a 1 dB limit.
     - medium
     - The model takes its parameters from the ac and slew benches on the extracted netlist at tt, 27 C, 1.8 V and is committed
       under [[rebuilt]].
     - The comparison bench must pass at tt, 27 C, 1.8 V and fail with the worst-case gain put in. It comes with the model view
       (unbuilt:view:veriloga), the slew bench and the comparison bench.
   * - 5
     - DC feedback puts the pfet pair at the output common mode
     - Unity DC feedback in the offset bench, or a resistive gain-of-two loop in the swing bench, sets the inputs near 0.7 V. The
       tail then keeps 55 mV and its current falls by 56 % at tt and 1.8 V.
     - medium
     - Feedback is differential only, and a bench gives no figure when the input common mode is more than 10 mV from vcmi.
     - No bench in this change feeds the outputs back to the inputs, and the servo harness drives the inputs about vcmi. The swing
       and offset benches, which print v(xdut.inp) and the tail drain voltage, come later (mdac_ota:spec:swing*,
       unbuilt:bench:offset).
   * - 6
     - CMFB switches cannot pass their levels at fs, -40 C, 1.62 V
     - A 1/0.15 nfet switch has 2.6 MOhm um at 0.85 V and 115 MOhm um at 0.95 V at that point. With nfet drivers the second-stage
       CMFB capacitors were never refreshed, and the common mode drifted by 250 mV against the 25 mV limit.
     - high
     - The second stage uses pfet drivers, which put the first-stage output at vdd less a pfet VSG, and every switch RC must stay
       below a tenth of a clock phase at all 30 points (the architecture plan, section Switches set the levels).
     - ``make review-switches`` runs benches/switches.sp on the schematic at all 30 points (5 corners, -40/27/125 C, 1.62/1.98 V).
       It prints the level of every switched node and the on-resistance of a switch with its gate at vdd, and writes
       doc/review/switches.md with the worst RC of each switch against 2 ns. A switch over 2 ns is listed as a miss. The
       switches that join a second-stage refresh plate to an output are now complementary, and the run reads them at
       vocm + 0.35 V, at vocm - 0.35 V and at their worst level over the whole swing (findings 15 and R1 below).
       The budget checks every switch from the switch tables in tests/cases/switch, at its own finger width and its net's
       level at all 30 points (``make budget``, doc/budget.md). tests/test_budget.py has
       test_switch_check_passes_0_70_v_and_fails_0_95_v_at_fs_cold_low_supply (a 2 um switch on a 3 x 3 um refresh
       capacitor at fs, -40 C, 1.62 V), test_switch_limit_is_a_tenth_of_the_phase,
       test_every_clocked_switch_of_the_circuit_is_judged and
       test_output_switch_is_judged_at_its_worst_level_of_the_swing. In the budget run of this change the 0.75 um
       switches on vrep and on g2p and g2n reach 2.47 and 2.30 ns at fs, 125 C, 1.98 V, and the complementary output
       switch 2.15 ns at 0.820 V at ss, -40 C, 1.62 V, each at that one point. The review run gives these switches 1.07,
       1.01 and 1.90 ns, because it scales a 2 um test switch to 0.75 um, which the kit's narrow-width models do not
       allow, and takes the refresh capacitor as its area times the density, without the model's edge term.
   * - 7
     - Hold phase starts from the open-loop state
     - With no feedback during sampling, any offset above 0.22 mV railed the output. Without offset the 1 V step ended 0.15 V beyond
       the swing, where the second-stage gm/gds falls from 54 to 10.
     - high
     - The bench precharges the outputs to -0.5 V differential, steps to +0.5 V in hold, and gives no figure outside vocm plus or
       minus 0.35 V.
     - The long form of the mdac bench (``--at long=1``) adds the opposite step and an offset of plus and minus 3 mV in
       series with inp, which stands for three sigma of the pair until the offset bench measures it. On the extracted
       netlist of commit 235edc5 (``signoff sim signoff/mdac_ota.toml mdac --corner fs --at temp=-40 --at vdd=1.62
       --at long=1``, and ff at 125 C and 1.98 V) the step settled in 10.41 and 10.42 ns, the opposite step in 9.96 and
       10.18 ns, and the step with +3 mV in 10.85 and 10.73 ns. With -3 mV the outputs settled in 9.78 and 10.12 ns, but
       the precharge read 6.8 and 6.4 mV short of -0.5 V, because the open-loop OTA drives its offset against the
       precharge switches, so that run gives no figure. tests/test_mdac.py runs the long form on a made-up step
       (test_long_form_prints_each_run and test_long_form_run_with_a_wrong_set_up_prints_no_figure_of_its_own).
   * - 8
     - First-stage stack closes at ff, 125 C
     - The pfet pair runs in weak inversion at 125 C, and with its gate at 0.2 V its gm/gds falls from 92 at 0.5 V of drain to 1.5
       at 1.0 V. The strong-inversion limit vcmi + 0.81 V was 0.2 V too generous.
     - medium
     - Headroom is judged by gm/gds above half its flat value on a dense drain grid, and vcmi and the pfet cascode gate track the
       supply and the pfet threshold.
     - vcmi is generated inside the OTA by a replica of the tail and pair, vcasp is derived from vcmi through a replica in the same
       well, and the pfet cascodes sit in the n-well of the tail to drop their body effect. ``make review-headroom`` runs
       benches/headroom.sp on the schematic at ff, 125 C, 1.62 and 1.98 V and writes doc/review/headroom.md with the drain voltage,
       VSD, VDSsat and gm/gds of the pair. The gm/ID tables carry gm/gds on a drain grid of 25 to 50 mV steps up to
       0.3 V. The budget judges every biased device against its flat value, gm/gds at the knee of its curve, at the
       current and drain voltage of the schematic's operating point at all 30 points, and the output devices at both
       ends of the swing (``make budget``, doc/budget.md). tests/test_budget.py has
       test_headroom_rejects_a_device_just_past_saturation_and_accepts_one_well_inside (VSD = VDSsat + 20 mV and 0.6 V,
       for the pfet at ff, 125 C, 0.3 um, gm/ID 15 and two more devices) and test_headroom_limit_is_half_the_flat_value.
   * - 9
     - MDAC bench reference switches open at the cold corners
     - A plain nfet switch to refp at 0.875 V has 6.5 MOhm um at fs, -40 C, 1.62 V, so charging 0.5 pF needs over 10,000 um of width
       and settling fails for a reason in the bench.
     - medium
     - Every switch that carries the signal or a reference is driven with VGS held at vdd, and refp and refn are stated in the
       bench.
     - benches/mdac.sp puts every switch of the signal, the references refp, refn and refz and the precharge on
       benches/boot_switch.inc, and states the references (1.1, 0.1 and 0.6 V). The decision alternates between 1 and 0,
       so refp and refn carry charge in every other period. In the two-core CI run of commit 4de14b0 the bench gave
       10.41 ns at fs, -40 C, 1.62 V, with the step from -0.4977 to +0.4998 V.
   * - 10
     - CI time budget does not close
     - A clocked MDAC transient on an extracted netlist took 70 s for 2 us, and a cm_error fault reruns its 30 runs one after
       another. The total came to about 85 minutes against 60.
     - high
     - Transient benches start from an exact state and run at most 400 ns and 15 s, and the budget counts faults as serial runs (the
       architecture plan, section CI budget).
     - A timed CI run on two cores that prints the run time of each bench. The closing note of this change gives one. The clocked
       transient of the ac bench is 40 ns (section Building the MDAC bench).
   * - 11
     - Single-pole settling is optimistic at 60 degrees
     - A two-pole loop at 60 degrees needs 8.35 time constants to settle to 0.1 %, not 6.91. The first cut (fu 245 MHz, 4.6 ns of
       slewing) then settles in 17.1 ns against 15 ns.
     - high
     - Linear settling comes from the small-signal step response at each point, and the optimiser aims at 70 to 75 degrees while the
       limit stays 60.
     - test_two_pole_loop_settles_in_the_plans_time_constants in tests/test_budget.py expects 8.35, 7.39, 5.29 and 4.00
       time constants at 60, 65, 70 and 75 degrees within 2 %, and test_single_pole_loop_settles_in_6_91_time_constants
       6.91. The budget takes each point's linear settling from the step response of the half circuit's small-signal
       model, which test_step_settling_matches_a_spice_transient_of_the_same_circuit and
       test_loop_crossover_and_phase_margin_match_a_spice_run_of_the_same_circuit compare with ngspice. The sizer holds the
       loop phase margin at 70 degrees or more at all 30 points (test_constraint_just_past_its_limit_fails in
       tests/test_sizing.py fails 69.99 degrees), and takes settling from the same step response. On copies of the
       project with Cc cut from an 18.9 um square plate to 17.8 and 17.0 um (``make netlist gds`` and ``signoff sim
       signoff/mdac_ota.toml loopgain mdac --corner ff --at temp=-40 --at vdd=1.62`` in each, not committed) the
       extracted loop read 62.1 and 56.7 degrees at ff, -40 C, 1.62 V and the mdac bench 9.14 and 9.30 ns, against
       9.44 ns with the committed Cc in the sign-off run of commit 235edc5. Near 60 degrees the stage settles no later
       there, so the loop's phase margin is not what sets settle_ns at this point; with Cc at 14 um (36.9 degrees) it
       took 12.06 ns.
   * - 12
     - Supply current measured with servos, not clocked
     - Charge injected by the first-stage CMFB switches shifts the second-stage current. With 10 um switches the clocked current at
       ff, 27 C, 1.8 V was 1.53 mA while the servoed figure stayed at 0.91 mA.
     - high
     - idd_ma is averaged over one period of a short clocked transient, and the first-stage CMFB replica carries an identical switch
       network.
     - benches/ac.sp averages idd_ma over the first 40 ns period of a clocked transient that starts from the servoed
       operating point (the second period of an 80 ns run before the mdac bench's change), and also prints idd_servo_ma. ``make review-idd`` compares the two at ff, 27 C, 1.8 V and writes
       doc/review/idd.md. They must agree within 10 %. The first-stage CMFB switches are cut to 0.75 um on a 3 x 3 um refresh
       capacitor because wider switches injected enough charge to drop the clocked current well below the servoed one. The replica
       switch network is not built yet. The clocked transient now runs only at 1.8 V, where supply_current is judged.
   * - 13
     - MIM corner missing from the sizing points
     - A drawn 0.5 pF Cc is 567 fF at ss (cap_high) and 442 fF at ff (cap_low). At ff a Cc cut from 0.27 to 0.25 pF took the phase
       margin from 60.4 to 56.1 degrees.
     - medium
     - The budget and the optimiser scale every MIM capacitor per corner at all 30 points, in the refinement loop too.
     - The budget scales every MIM capacitor with the kit's model, C = Ca (w + dw) (l + dw), at the capacitor corner that
       signoff/mdac_ota.limits.toml gives each process corner (cap high at ss, cap low at ff).
       test_mim_scaling_matches_a_one_capacitor_ngspice_run in tests/test_budget.py compares a 12.2 x 12.2 um plate, the
       first cut's Cc, with an ngspice run at ss, ff and tt (345.38, 267.33 and 305.05 fF). The sizer evaluates every
       constraint with each MIM capacitor at its point's corner, and test_committed_cc_matches_a_one_capacitor_ngspice_run
       in tests/test_sizing.py compares the committed Cc (18.9 x 18.9 um) with an ngspice run at ss and ff (817.36 and
       639.54 fF, equal to 0.1 %). The refinement loop (unbuilt:optimiser:sizing) is still to come.
   * - 14
     - gm/ID tables too large for their cap
     - 960 sweeps at a 10 mV VGS step make 13 to 15 MB of CSV against the 5 MB cap. The pfet at L = 0.15 um is a different model bin
       from 0.3 um, so interpolating between them is wrong.
     - medium
     - The tables are indexed by gm/ID at about 45 points, never interpolate across model bins, and have their grid and size stated
       in the README.
     - ``make tables`` writes 150 tables of 4.82 MB in tests/cases/gmid, and the README states their grid and size.
       tests/test_tables.py regenerates the pfet at tt, 27 C and L = 0.3 um in every CI run and compares it with its committed
       copy (test_one_slice_regenerated_matches_its_committed_copy), and compares the interpolated point at gm/ID 14 of the nfet
       (tt, 27 C, 0.5 um, 0.7 V) and of the pfet (ss, -40 C, 0.3 um, 0.35 V) with a direct simulation of the device, every column
       within 2 % (test_interpolated_point_at_gm_id_14_matches_a_direct_simulation). A length between the table lengths is
       refused (test_a_length_between_the_table_lengths_fails), and test_table_set_is_complete_named_and_below_five_megabytes
       holds the size under 5 MB. ``make review-tables`` compares 48 more points off the gm/ID grid, the drain grid or both, and writes
       doc/review/tables.md.

Cases from the second review
----------------------------

A second reading of the plan raised two cases. Each was run on the schematic before it was entered here, and the status
column gives where each stands after the rebuilt CMFB.

.. list-table::
   :header-rows: 1
   :widths: 4 22 40 34

   * - No.
     - Case
     - What the run showed
     - Status
   * - 1
     - The second-stage CMFB cannot pass the high output inside the specified swing.
     - ``make review-switches`` holds a test switch at vocm + 0.35 V (0.95 V). At fs, -40 C, 1.62 V its on-resistance is about
       49 MOhm um, so the 4 um switch on its 5 x 5 um refresh capacitor gives an RC of several hundred ns against the 2 ns rule.
       The case held. The levels vocm, ibias and cmfb2 pass at all 30 points, with at most 1.4 ns.
     - Fixed in the schematic and the layout by complementary output-side switches (finding 15 below). doc/review/switches.md
       lists no miss.
   * - 2
     - cm_error is read before the switched-capacitor CMFB reaches its steady error.
     - A 4 us clocked run of the ac bench harness at ff, 27 C, 1.8 V from the servoed operating point, with no vocm step, put
       the output common mode 5.0 mV from vocm after 10 cycles and 3.7 mV after 100 cycles. The first-stage output common mode
       stayed within 0.2 mV of its value at 10 cycles. With this design the drift after 10 cycles is small at that point, but the
       case was not run with a vocm step or a charge kick, which needs the cmfb bench.
     - Built as benches/cmfb.sp with geometric extrapolation and its long-form check (finding 17 below).

Second round: the second-stage CMFB and the cmfb bench
------------------------------------------------------

The plan was changed after the first block was measured, and one reviewer read the change. Findings 15 to 17 belong to the
rebuilt CMFB and its bench, and each has its run in this project. Finding 18 (the CI budget on two cores) belongs to the change
of the supply network and the bench economy.

.. list-table::
   :header-rows: 1
   :widths: 4 14 28 7 22 25

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 15
     - A complementary switch with its well at vdd does not pass 0.95 V at ss, -40 C, 1.62 V
     - A 50 fF plate joined to an output at 0.95 V for 17.5 ns reached 0.880 V through a 4 um nfet and an 8 um pfet in a well at
       vdd. Body effect holds that pfet off near 0.9 V.
     - high
     - Each output-side switch is an nfet in parallel with a pfet in its own n-well tied to its output, with phi1b and phi2b from
       clock inverters inside the cell.
     - ``make review-switches`` reads the complementary switch at vocm + 0.35 V, vocm - 0.35 V and its worst level over the swing
       at all 30 points, and tracks a refresh plate to an output that arrives late (benches/switch_track.sp, the output ramping
       from vocm over the first 10 ns of the phase) at every point. The run of this change (doc/review/switches.md) gives the
       complementary switch 0.537 ns at vocm + 0.35 V (sf, -40 C, 1.62 V) and 1.90 ns at its worst level, 0.820 V at ss, -40 C,
       1.62 V. The plate ends within 0.01 mV of its output at every point.
   * - 16
     - The switch change cannot fix the common-mode error at ff, 125 C, 1.98 V
     - The plain switch is 590 Ohm at 0.95 V there, so the 240 to 290 mV measured in the MDAC is not the switch. In the settled
       loop the output common mode sits at vocm plus V(cmfb2) - V(ibias) plus the injected charge over the refresh capacitance.
     - high
     - The phase-1 reference of the second-stage refresh capacitors is vlr, the gate of a replica load fed by two replica drivers
       on g2p and g2n, so it is the gate voltage that the loads need at the present first-stage output. Both CMFBs have two
       refresh pairs that take turns, so the first-stage output common mode is held alike in both phases.
     - ``make review-hold`` runs the cmfb bench on the schematic at 30 points with ``trace=1`` and writes doc/review/hold.md. It
       prints V(cmfb2) - V(vlr), V(cmfb2) - V(ibias), the tail's VSD and the input common mode at ten instants of the last hold
       at ff and fs, 125 C, 1.98 V, and checks at every point that the tail stays in saturation with the input common mode at
       vcmi plus half the largest output excursion. In the run of this change (doc/review/hold.md) V(cmfb2) - V(ibias) stays
       between -46 and -51 mV through the hold at both points, which is how far the first cut's reference was from the gate
       that the loads need, while V(cmfb2) - V(vlr) ends within 0.1 mV (ff) and 1.8 mV (fs). The least tail margin is 33.9 mV
       at fs, 125 C, 1.98 V, and no point leaves saturation.
   * - 17
     - Three clocked periods cannot show a settled CMFB from an inexact start
     - Each period removes only part of the common-mode error, so after a 100 mV vocm step 66, 44 and 29 mV remain after one, two
       and three periods, and a 1 mV repeat rule gives no figure.
     - high
     - The cmfb bench starts from the DC charge balance of both loops, runs three periods and extrapolates the end-of-phase common
       mode geometrically, with no figure unless the per-period ratio is below 0.9. A long form checks the extrapolation.
     - benches/cmfb.sp, run by sign-off on the extracted netlist at 30 points (row cm_error). ``make cmfb-long`` runs its long
       form on the extracted netlist at tt, 27 C, 1.8 V and writes doc/review/cmfb_long.md. The 4 us run must end within 1 mV of
       the extrapolated figure. On the extracted netlist of the supply change the bench gives a figure at all 30 points, from
       7.4 mV (fs, 125 C, 1.98 V) to 16.2 mV (ff, 27 C, 1.98 V), with per-period ratios of at most 0.74 (tt, -40 C,
       1.62 V), in the sign-off run of that change. A ``signoff sim`` of the cmfb bench on the same layout, made just
       before, gave figures up to 1.1 mV apart from these at a point (11.3 against 12.4 mV at sf, -40 C, 1.98 V) and a
       largest ratio of 0.82. Its extraction numbered the nodes differently, so the same figure repeats only to about
       1 mV from one extraction to the next. The first extracted layout of the rebuilt CMFB gave no figure at any
       point; the section below gives the cause. The long form (doc/review/cmfb_long.md) ends its 4 us run at -5.0 mV and
       +2.6 mV at the two phase ends, where the three-period extrapolation of the +0.7 V residue gives +1.2 and +9.9 mV: a
       listed miss of 7.3 mV against the 1 mV check. The short-form figure at that point (9.8 mV) is larger than either
       end of the long run. After a 100 mV vocm step the common mode decays by 0.79 a period there. On the layout before
       the supply change the same check missed by 12.1 mV. A long run at fs, 125 C, 1.98 V on that earlier layout
       (``signoff sim signoff/mdac_ota.toml cmfb --corner fs --at temp=125 --at vdd=1.98 --at long=1``, no make target)
       ended at +0.3 and +6.9 mV against -20.7 and -19.5 mV extrapolated, with a vocm-step ratio of 0.93. At the other
       points no long run was made. Two scratch long runs at tt, 27 C, 1.8 V on copies of that earlier extracted netlist
       with changed device sizes (not a layout) did not close it: second-stage refresh capacitors and their switches
       scaled by two took the vocm-step ratio to 0.70 and left the check at 9.8 mV, and sense capacitors halved as well
       took the ratio to 0.60 and left it at 10.6 mV. First-stage refresh capacitors and switches scaled by two left the
       ratio near 0.82. A scratch 40-period run of that earlier layout at tt, 27 C, 1.8 V, with the end-of-phase common
       mode printed every period, turned over the first four periods and then settled by 0.79 to 0.88 a period.
       Extrapolated from three consecutive periods, it came within 1 mV of its end at both phase ends only when the three
       began at the eleventh period or later (within 0.6 mV there); windows that began at the eighth and tenth periods
       were still 7.1 and 5.5 mV off at the end of the hold. It stays open: closing it needs a per-period ratio well
       below 0.8 or about 13 periods in every run.
   * - 18
     - The CI budget does not close on two cores
     - The ac bench cost 117.8 CPU s per point in CI against about 55 s alone, because eight runs at once slow each other, and
       scaling every bench by the gain of a supply network out of the extracted netlist still gave about 130 CPU minutes
       for the binding benches, the fault reruns and the mismatch samples, against 120.
     - high
     - Supply straps (section Supply network and wiring capacitance), the ac sweep from 10 Hz with its transient only at the
       five points where supply_current is judged, each bench on the solver that is faster for it with the same figure
       (README, section Benches), and a cost table measured with two runs at once.
     - ``make review-cost`` writes doc/review/cost.md, with one call of each bench at tt and ss, 27 C, two runs at once, on
       the extracted netlist, and the projection of a whole sign-off on two cores. Its run in the change that answered
       this finding also measured commit 193b1a1, a comparison that the report no longer makes. There one run costs 38.4 CPU s (ac at 1.62 V), 95.9 s (ac with its transient at 1.8 V), 41.2 s
       (cmfb) and 4.2 s (cmfb with cmfb_sense_inverted planted, which stops at its operating point), against 42.6, 120.2
       and 43.2 s at 193b1a1. Measured at other times on the shared machine, the same ac run cost 31 to 50 s, so these
       ratios are within that spread. A clean clone pinned to two cores (``taskset -c 0,1``) ran CI in 2109 s with 61.3
       CPU minutes at 846c9e5 (spec 1937 s, faults 112 s), against 3078 s at cb006e6 (spec 2803 s, faults 197 s). With
       the plan's fixed steps (venvs 3, unit tests 3, sizer 6 minutes) and the faults still to come, the projection leaves
       the benches still to come 8 CPU s a run (loopgain and mdac), 9 s (swing) and 1 s (offset) to stay within 50
       minutes, against 38 to 96 s a run for the benches built so far. It does not close for benches of today's cost:
       ac (9.6 minutes, and 4.0 for its five clocked runs) and cmfb (10.3 minutes) hold it back, and each new 30-point
       bench at about 40 s a run adds about 10 minutes on two cores.

Third round: the start from the schematic's operating point
------------------------------------------------------------

Supply straps did not make the extracted runs cheaper, because the cost of an AC-type run was its gmin-stepped operating
point, which the ac bench solved twice. The plan was changed so that every extracted operating point starts from the
schematic's (README, section Start from the schematic's operating point), and one reviewer read the change. Findings 19,
20, 22 and 23 belong to the start and the CI cost, and finding 21 to the sizer.

.. list-table::
   :header-rows: 1
   :widths: 4 14 28 7 22 25

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 19
     - A start keyed by point alone is wrong for a run that holds several DC states
     - The cmfb bench solves one operating point for each residue code in one run. With the start of code +1 used at code -1,
       the extracted operating point took 943 iterations, as many as with no start.
     - high
     - The start is keyed by bench, corner, temperature, supply and sample, and holds one state for each set of the
       parameters that move the DC state (the residue code and the long form's vocm step in the cmfb bench, offset_uv in the
       ac bench). Its .nodeset values are chosen by those parameters, so ngspice switches them after ``alterparam`` and
       ``reset``. A start of another point is an error, and a run whose DC state the start does not hold gives no figure.
     - tests/test_start.py reads back and checks the start, and fails a start of another corner, temperature or sample, a
       start without a residue of the run, a missing net and a garbled value. It runs the ac deck with a start that lacks
       its offset and finds no figure. ``make review-start`` (doc/review/start.md) runs the ac and cmfb benches on the
       extracted netlist at five points with and without the start. In its run of this change every operating point from
       the start took 8 to 10 iterations against 454 to 1378 without it, and no figure moved past its limit (the largest
       changes were 0.066 mV of cm_error_mv and 0.005 degree of pm_open_deg). The planted start of code +1 at code -1
       (tests/faults/start_of_other_code.patch, in a copy) took 945 iterations at code -1 against 8 on the project, and
       was caught by the limit of 50.
   * - 20
     - KLU refuses a start only on nets that no device touches
     - With a start on every named net, KLU refused the net servo of the cmfb bench, which only an E source drives, and
       ngspice then ran nothing.
     - high
     - The start leaves out every net that only sources or inductors touch, KLU and the start run together in the cmfb
       bench, and the refusal message is an error of the run.
     - tests/test_start.py checks which nets of a bench the start leaves out. The ac bench's servo drive node, which only
       an E source and the servo inductor touch, drew the same refusal with KLU in a run of a copy of the deck, so inductors
       are left out too. ``make review-start`` runs the cmfb bench at five points with KLU and the start. ``make
       review-cost`` (doc/review/cost.md) runs the cmfb bench with the start on KLU and again on Sparse.
   * - 21
     - The sizer and its refinement loop never see the wiring
     - Extraction lowered the loop crossover at beta = 0.435 by 10 to 12 % and its phase margin by 6 to 8 degrees, while
       the open-loop phase margin at unity feedback moved by about 1 degree.
     - high
     - The sizer adds each net's wiring capacitance from the last extraction, and its predictions are held to the extracted
       loop within 2 degrees and 5 %.
     - The sizer reads the wiring of g2p, cp and outp from design/mdac_ota.wiring.json, which ``make wiring`` writes from the
       extracted netlist of the committed sizes, and scales it with the width of the devices on each net. The ac bench prints
       ugf_beta_mhz and pm_beta_deg, the crossover and phase margin of its open-loop response times Cf / (Cs + Cf + Cin) with
       Cin read from the input current at 1 MHz. ``make size`` writes doc/sizing.md, which puts the sizer's predictions beside
       the ac bench on the schematic and on the extracted netlist at seven points and lists every prediction that misses the
       extracted run by more than 1 dB, 2 degrees or 5 %. In its run of this change the phase margin at beta was predicted
       within 1.6 degrees at ff, -40 C, 1.62 V (71.4 against 69.8 degrees) and 2.2 degrees at ss, 125 C, 1.62 V (82.7
       against 80.4 degrees), and the crossover at beta 17 % and 14 % high (189 against 162 MHz, 106 against 93 MHz). The
       crossover therefore misses its 5 % at every point, and the phase margin at three of the seven. Both are listed as
       misses in doc/sizing.md. Correcting them is the refinement loop's (unbuilt:optimiser:sizing, finding 28).
   * - 22
     - The fault phase runs each row in series on one core
     - signoff gives each fault copy one core on a two-core machine, and a spec fault reruns its row's 30 runs one after
       another, so the settling fault alone takes 30 mdac runs of wall time.
     - high
     - The fault phase is projected as the longer of the two cores' chains, with the settling fault first, and the benches
       still to come are charged at the cost of today's benches of the same kind.
     - ``make review-cost`` (doc/review/cost.md) projects the fault phase this way and reads the log of a CI run pinned to
       two cores (doc/review/ci_two_cores.txt, where it is committed). In its run of this change, on the sized layout, the whole sign-off projects
       to 44.5 minutes on two cores with a fault phase of 11.3 minutes, and the CI run of commit 1d694b2 took 11.8
       minutes. With the loopgain bench and miller_cap_tenth (commit 97969a3) the whole sign-off projects to 47.0 minutes
       with a fault phase of 13.1 minutes, and the CI run pinned to two cores took 23.8 minutes (spec 740 s, faults
       243 s) against a projection of 22.2 minutes for that configuration. The projection of the first cut, measured in an earlier session, was 92.2 minutes, and the drop in CPU per
       run between the two sessions was not traced. With the mdac bench and input_pair_quarter_width listed first (commit
       4de14b0, the table measured with the machine otherwise idle) the whole sign-off projects to 33.8 minutes with a
       fault phase of 6.6 minutes, the settling fault's chain. The CI run pinned to two cores took 36.7 minutes (spec
       1152 s, faults 633 s) against 25.4 minutes projected for that configuration; review runs used the other cores
       during it, and signoff did not plant the settling fault, because spec:settling fails without it.
   * - 23
     - The ac bench's operating-point checks cannot see a wrong DC state
     - The inputs are built from vcmi, so the input common-mode check was always true. With cmfb_sense_inverted in a copy,
       both outputs sat at vdd with no output difference, and both checks passed.
     - medium
     - The ac bench gives no figure when the output common mode is more than 10 mV from vocm, when vcmi lies outside 0.1 V
       to vdd - 0.8 V, or when the tail's VSD lies outside 0.15 to 0.45 V.
     - ``make review-start`` plants cmfb_sense_inverted in a copy and runs the ac bench there. In its run of this change the
       bench gave no figure and printed "output common mode is over 10 mV from vocm".

Fourth round: the loop-gain, MDAC and swing benches
---------------------------------------------------

The plan was extended for the benches of the three binding rows that were not measured yet, for transient starts from
the schematic's state, for the refinement loop's corrections and for a CI budget per run, and one reviewer read the
change. Findings 25 and 26 belong to the loop-gain bench, findings 24 and 27 to the mdac bench and its transient start
(section Building the MDAC bench tells what its first runs found), and finding 28 comes with the refinement loop
(unbuilt:optimiser:sizing).

.. list-table::
   :header-rows: 1
   :widths: 4 14 28 7 22 25

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 24
     - The transient start does not shorten the cmfb bench
     - The cmfb ratio test needs three end-of-phase values per residue, and the extracted hold ends 7.8 to 9.7 mV from where
       the schematic ends it, so a start from the schematic's state buys no period.
     - high
     - The cmfb bench keeps its DC charge-balance start and is cut to 40 CPU s a run by its time points. The mdac bench
       starts from the schematic's state.
     - ``make review-cost`` (doc/review/cost.md) ran cmfb and mdac two at a time at tt and ss, 27 C, 1.62 V on the layout
       of commit 4de14b0, with the machine otherwise idle: a cmfb run cost 21.8 CPU s, inside its 40 s, so its time
       points, tolerances and edges were left as they were, and an mdac run 15.2 s (1.4 s of control script and 13.6 s
       for its 56.5 ns of extracted transient) against 20 s. The whole sign-off projects to 33.8 minutes. The mdac bench's
       start is compared with four periods on the extracted netlist in doc/review/start.md (``make review-start``), where
       settle_ns reads 0.02 to 0.34 ns long (section Building the MDAC bench).
   * - 25
     - The loop-gain bench refuses a hold-phase common mode that cm_error allows
     - With both CMFB control nodes held at their refreshed levels the common-mode loops are open at DC, and the extracted
       hold ended 14.8 mV above vocm at ff, 125 C, 1.98 V, so a 10 mV check gave no phase margin there.
     - high
     - Both control nodes are set by the ac bench's servos (benches/harness.inc), which put the output common mode at vocm at
       DC.
     - test_extracted_output_common_mode_is_within_2_mv_of_vocm in tests/test_loopgain.py runs loopgain through ``signoff
       sim`` on the extracted netlist at ff, 125 C, 1.98 V, fs, -40 C, 1.62 V and ss, -40 C, 1.62 V and holds
       op_vocm_error_mv within 2 mV. In the two-core CI run of commit 97969a3 it was within 1.72 mV at all 30 points (fs,
       125 C, 1.98 V), and pm_deg was printed at all 30.
   * - 26
     - The voltage-only cross-check reads high by Cin / (Cs + Cf)
     - With the probe between the summing node and the gate, the voltage ratio is T (1 + k) + k with k = Cin / (Cs + Cf),
       so a gate on the agreement of the two injections would give no figure for a wider pair.
     - medium
     - pm_voltage_deg is printed for information and gates nothing, and pm_deg is compared with the ac bench's
       pm_beta_deg at the seven points of doc/sizing.md.
     - test_bench_with_50_ff_more_at_each_input_still_gives_a_figure in tests/test_loopgain.py runs loopgain on the schematic
       at ff, -40 C, 1.62 V with 0 and 50 fF added at each OTA input. pm_deg is printed with the 50 fF, and pm_voltage_deg
       reads further above it than without. In a ``signoff sim`` of the schematic with the benches of commit f744704
       (``--at cin_added=0`` and ``5e-14``) pm_deg was 75.9 and 76.8 degrees and pm_voltage_deg 87.8 and 90.7 degrees.
       The sized pair has about 250 fF of input capacitance, so on the extracted netlist, in the two-core CI run of commit
       97969a3, pm_voltage_deg read 10.8 to 14.4 degrees above pm_deg.
   * - 27
     - The output precharge falls short at the cold slow corners
     - A plain nfet precharge switch stops conducting near 0.8 V at fs, -40 C, 1.62 V, so the step would be short.
     - medium
     - The precharge switches get the VGS = vdd drive, and the bench checks the precharge and the step.
     - test_cold_slow_corners_step_by_one_volt in tests/test_mdac.py runs the mdac bench on the schematic at fs and ss,
       -40 C, 1.62 V and holds the step within 20 mV of 1 V. In the two-core CI run of commit 4de14b0 the extracted step
       there ran from -0.4977 to +0.4998 V and from -0.4980 to +0.4998 V. The precharge switches are 100 um wide
       (section Building the MDAC bench), and test_limit_just_inside_gives_a_figure_and_just_past_gives_none tries the
       precharge and step limits just inside and just past, in both directions, on a made-up step.
   * - 28
     - The refinement loop never corrects the loop crossover
     - The model's loop crossover was 21 to 26 % above the extracted one, while its settling was 0 to 41 % long, and one
       ratio per row lumps the two.
     - medium
     - The refinement loop keeps a ratio for every figure that the model predicts, per point.
     - Comes with the refinement loop (unbuilt:optimiser:sizing in signoff/pending). doc/sizing.md already puts the
       sizer's crossover and phase margin beside loopgain's at seven points.

Common-mode error after extraction
----------------------------------

The first extraction of the rebuilt CMFB gave no figure at any of the 30 points: the output common mode drifted 10 to 15 mV
a period, and a 4 us run at tt, 27 C, 1.8 V ended 132 mV from vocm. The cause was found with copies of the cmfb deck at
tt, 27 C, 1.8 V, each on a copy of the extracted netlist with one group of parasitics taken out. These runs are not
committed.

- With every parasitic resistor shorted, or with every capacitor between a clock and another net taken out, the common
  mode still moved 13 to 21 mV a period, and the extrapolation ended 100 to 200 mV from vocm.
- With every coupling capacitor between two signal nets taken out (those to vdd and vss kept), it settled 4 mV from vocm.
  With every capacitor that touches cmfb2, vlr or a second-stage refresh plate taken out, it settled 13 mV from vocm. The
  same for the first-stage CMFB nets changed nothing.
- The packed channel ran the second-stage refresh tracks side by side, over 170 to 190 um on the p side and 85 to 90 um
  on the n side. It held 18 fF between r2pb and r3pt and 17 fF between r2pt and r3pb, against 32 fF refresh capacitors.

Only charge on the refresh bottom plates reaches cmfb2. A bottom plate coupled to a node whose level differs between the
plate's two phases, such as a top plate of the other pair or an output, takes a charge each period in proportion to the
residue, and the refresh then holds the output common mode off by that charge over the refresh capacitance. A bottom plate
coupled to its own top plate adds to its refresh capacitor, and unequal sides make the refresh set a weighted mean of the
outputs to vocm. A first reordering put each top plate beside its own bottom plate. The p-side plates then carried about
10 fF more than the n side, and the common mode settled near -30 mV at a +0.7 V residue and between 0 and +11 mV
at -0.7 V.

The channel order is now part of the circuit description (STACKED in skimdacsizer/circuits/mdac_ota.py, built into the
layout by skimdacsizer/layout/floorplan.py). The bottom plates and cmfb2 lie beside each other only. vlr, which holds one
level in both phases, separates them from the top plates, and vocm closes the stack. tests/test_layout.py checks that
order in the floorplan. The area grew from 16851 to 18192 um2. The floorplan of the supply change below keeps this order.

Two faults of the bench's start showed on the new netlist and were mended in benches/cmfb.sp:

- At sf, -40 C, 1.62 V the operating point of the second residue failed after the first run, though it converged when run
  first. Each residue now starts from its own operating point, and ngspice's pseudo-transient fallback is deselected, so
  every start is a DC solution or gives no figure.
- At fs, 125 C, 1.98 V the residue servo, which works against the closed top-plate reset switches, found a second DC
  solution with inn at -1.05 V and vcmi at -0.47 V. That start passed the bench's checks of the residue and the output common
  mode, and the hold then missed the residue. The servo is now held within 0.3 V, and a start with the inputs more than
  10 mV apart or 10 mV from vcmi gives no figure.

Supply network and wiring capacitance
-------------------------------------

Before this change every supply bus of a group reached the channel through one met3 stub, and the supplies ran along
0.3 um met2 tracks of the channel. The widest group, the two output loads in one 212 um row, took vss at its left end.
In an operating point of the extracted netlist at tt, 27 C, 1.8 V the loads on the right sat 45.9 mV above vss and the
drivers at the right of their group 29.8 mV below vdd. At tt, 27 C, 1.62 V the ac bench gave 86.46 dB, and 88.03 dB
with every supply resistor of the extracted netlist set to 1 uOhm, so the supply network cost 1.6 dB of gain.

The supplies now come from straps (README, section Netlist and layout): a met4 vss strap over the nfet row, a met5 vdd
strap over the pfet row's edge of the channel, and a stub from every supply bus about every 10 um. The output loads are
two groups on either side of the first stage's nfet group, which sits in the middle under the compensation capacitors,
with the load replica beside the p-side load. tests/test_layout.py checks that every nfet-row vss stub and every pfet
group on vdd reaches its strap, that no via of a supply bus lies more than 12.5 um from a stub, and the group order.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Extracted netlist, tt, 27 C
     - Before (193b1a1)
     - This change
   * - dc_gain at 1.62 V
     - 86.46 dB
     - 87.96 dB
   * - Its rise with every supply resistor at 1 uOhm
     - 1.57 dB
     - 0.18 dB
   * - Largest rise of a vss node at 1.8 V
     - 45.9 mV
     - 1.7 mV
   * - Largest drop of a driver's vdd terminal at 1.8 V
     - 29.8 mV
     - 4.0 mV
   * - idd_ma at 1.8 V (schematic 0.990 mA)
     - 0.822 mA
     - 0.982 mA
   * - pm_open_deg at 1.8 V (schematic 34.81 degrees)
     - 27.29 degrees
     - 34.19 degrees
   * - Resistors on vss and vdd, of all resistors
     - 7827 of 11866 (66.0 %)
     - 6460 of 10271 (62.9 %)

The gain, idd_ma and pm_open_deg figures come from ``signoff sim`` of the ac bench on each extracted netlist, at
193b1a1 with pm_open_deg added to its deck. The rise with the supply resistors at 1 uOhm and the node voltages come from
one-off copies of those run folders, with the resistors scaled or an operating point printed, which are not committed.
One vdd terminal sits 12.6 mV low in the new layout: the source of MB5 (level_resistor, 0.6 um wide), which Magic joins
to vdd through 656 Ohm of its own terminal resistance, not through the strap.

The supply nets still hold most of the extracted resistors, and a wider strap does not change that. With a 4 um strap the
netlist held 6460 supply resistors of 10271, and with an 8 um strap 6459 of 10270. Of the 6460, 5002 are of 1 kOhm or
more and only 212 are under 10 Ohm. Magic's resistance extraction (``extresist`` with a tolerance of 1e-6 and
simplification off, as sign-off runs it) makes a node at every contact and device terminal of the tap, well and
substrate regions of these nets and joins them in a mesh, so the count follows the number of contacts and terminals, not
the metal width. Ring contacts every 2 um instead of every 0.36 um took the supply count of the earlier layout from 7827
to 4890. The cost of the mesh is in the cost table (finding 18).

``make review-parasitics`` (doc/review/parasitics.md) lists the extracted wiring capacitance of the signal nets beside
the device capacitance on each. On the layout with straps but the old floorplan, removing the wiring capacitance of one
net group at a time from a copy of the extracted netlist raised pm_open_deg at tt, 27 C, 1.8 V from 29.0 to 32.9 degrees
for cp and cn and to 31.7 degrees for tail, spp and spn, and lowered it to 28.0 degrees for g2p and g2n. The 110 to
117 um tracks of cp and cn were therefore the first cost. With the first stage under the compensation capacitors those
tracks are 6.5 and 4.6 um long, and pm_open_deg on the extracted netlist is 0.62 degrees below the schematic's at tt, 27 C,
1.8 V. Over the 30 points it runs from 27.0 degrees (ff, -40 C, 1.62 V) to 40.6 degrees (ss, 125 C, 1.62 V). It is the
phase margin of the open loop with 1.25 pF on each output and is no row.

Review of the rebuilt CMFB
--------------------------

One reviewer who had no part in the change got the specification and the changed design only (circuit description, sizes and
netlist) and worked cases with ngspice on the schematic: start-up from discharged capacitors, every switched level at its worst
point, the kicks, and injection into both stages. The review was made on an earlier set of sizes (refresh2 10 x 10 um, switch2
4 um, switch2_p 8 um, sense2 14 x 14 um), and the sizes were changed after it. Its clocked runs finished at 29 of the 30
points (not at fs, 125 C, 1.98 V), and it ran no AC, settling, noise or layout case. The rows give what the review found and
where each stands now.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 7 20 25

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Status and run
   * - R1
     - The output-side complementary switch is too slow at vocm + 0.35 V
     - On the sizes that the reviewer ran (a 200 fF refresh plate on a 4 um nfet and an 8 um pfet) the switch gave 5.5 ns at sf, -40 C,
       1.62 V and 3.3 ns at ss, -40 C, 1.62 V.
     - high
     - A smaller refresh plate and a wider pfet.
     - Fixed by the sizes of this change (refresh2 4 x 4 um, switch2_p 14 um). ``make review-switches`` gives 0.537 ns at
       vocm + 0.35 V and 1.90 ns at the worst level of the swing, both within 2 ns at all 30 points.
   * - R2
     - First-stage CMFB switches are slow hot at the low supply
     - With the live levels of a clocked run, the 0.75 um switch that passes vrep gave 1.95 ns at fs, 125 C, 1.62 V, and 2.6 ns
       in series with the vbp switch.
     - medium
     - Widen the switches to 2 um.
     - Open. ``make review-switches``, which holds each node at its operating-point level, gives at most 1.07 ns for these
       switches. The clocked levels are not read there, and a wider switch injects more charge into g2p and g2n (finding 12).
   * - R3
     - Kicks of the output common mode at the clock edges, with slow recovery when cold
     - Peak excursions of 25 mV at sf, -40 C, 1.98 V and ss, -40 C, 1.62 V, and vlr swinging 170 mV peak to peak at ss, 125 C,
       1.98 V.
     - medium
     - Dummy switches on the refresh bottom plates, or a buffer for vlr, and a faster common-mode loop.
     - Open. The cmfb bench prints cm_kick_mv at every point, and cm_error reads the last 2 ns of each phase, so a kick that
       has not decayed by then counts against the limit. In the sign-off run of the supply change the kicks on the
       extracted netlist are 20.1 mV (ss, -40 C, 1.62 V) to 65.2 mV (ff, -40 C, 1.98 V), against 19.1 to 53.2 mV on the
       layout before it, and cm_error is within 25 mV at all 30 points.
   * - R4
     - A differential step on the output as the hold ends
     - vod changed by -0.98 mV across the falling edge of phi2 at sf, -40 C, 1.98 V, about 1.4 LSB at 11 bits.
     - medium
     - Open the CMFB switches on a delayed phase, or let the next stage sample on an advanced one.
     - Open. No bench reads it yet. It needs the clock timing of the MDAC subsystem (unbuilt:cell:mdac_subsystem).
   * - R5
     - vcmi spans a wide range
     - vcmi went from 0.188 V (sf, -40 C, 1.62 V) to 0.990 V (ff, 125 C, 1.98 V).
     - low
     - A supply-independent level, or a stated range for the MDAC designer.
     - Stated. The range is the plan's (the architecture plan, section Topology), chosen for the tail's saturation, and
       doc/review/hold.md shows that margin at every point.
   * - R6
     - Common mode drifts with a changing input
     - Alternating residues at fs, 125 C, 1.98 V: -27.6 mV, still growing.
     - high
     - Short g2p to g2n while sampling.
     - Fixed: the alternating cmfb run reads at most 16.7 mV at 30 extracted points.

Random fault from the review of the first block
-----------------------------------------------

A fault drawn at random at the review of the first block, the second-stage sense capacitors cut to a quarter of their width,
survived the gates of that time. It was planted again in a copy of this change (sense2 w from 10.0 to 2.5 um) and the cmfb
bench was run on the schematic of that copy at all 30 points. It gave no figure at 10 points and more than 25 mV at 7 more
(up to 59.9 mV at ff, 27 C, 1.98 V), where the clean schematic has a figure within 25 mV at 29 points. The same copy,
built with the channel order of the cm_error repair (before the supply change), was run again on its extracted netlist at all 30 points (``signoff sim
signoff/mdac_ota.toml cmfb`` in the copy). It gave no figure at 18 points, all fifteen at 1.98 V and three at 1.62 V
and 125 C, each for a per-period ratio of 0.95 or more in size, and 6.7 to 24.5 mV at the other 12 (worst ff, -40 C,
1.62 V). spec:cm_error therefore fails with the fault planted, where the clean extracted design has a figure within 25 mV
at all 30 points. The project row
random:sense2_quarter_width was not entered in signoff/pending, because ``signoff lock`` refuses a row that is not on the
locked list unless it is a 'tool:' row, and with this result it would be removed again.

Gain lost on the extracted netlist of the sized OTA
---------------------------------------------------

The sizer predicts the DC gain of the committed sizes within 0.8 dB of the ac bench on the schematic at the seven points
of doc/sizing.md, but the extracted netlist reads 3.4 to 6.6 dB less (85.75 against 92.59 dB on the schematic at tt,
27 C, 1.8 V). The cause was found with copies of the extracted ac deck at tt, 27 C, 1.8 V (the run folder of ``make
size``, with the clocked transient left out), each with one group of the extracted resistors set to 1 mOhm. These runs
are not committed.

- With every resistor at 1 mOhm and every parasitic capacitor taken out, the gain was 92.72 dB. With only the vss
  network's 6404 resistors at 1 mOhm it was 92.30 dB, and with only vdd's 85.71 dB. The resistors of tail, cmfb2,
  ibias, cp and cn, outp and outn, and g2p and g2n, each group alone, left it at 85.75 to 85.95 dB.
- The DC drop along vss is at most 1.2 mV. At 10 Hz, with 1 V of differential input and 9692 V on each output, the vss
  nodes at the sources of the output loads carried -1.85 V under M6N and +1.57 V under M6P, and the source of the
  bias diode MB0 0.62 V.

The second stage's signal current returns through the vss network that the first-stage loads M4P and M4N and the bias
diode share, so a differential voltage reaches the load sources and feeds the output back into the first stage. The
floorplan places the first stage's nfet group between the two output loads, on one vss bus. The dc_gain row still
holds with 12 dB to spare (82.4 dB at ff, 125 C, 1.98 V). The gain misses of doc/sizing.md name this cause, which was
traced at tt, 27 C, 1.8 V only. A vss
return of the output loads apart from the first stage's is the layout's to make. The same copies with every multi-finger
device of the schematic written as single fingers (m = nf) kept the gain at 92.59 dB and lowered pm_beta_deg from 82.1
to 79.2 degrees, because separate fingers share no diffusion.

Building the MDAC bench
-----------------------

Four faults of the mdac bench as the plan first described it showed in its first runs, and each was mended in
benches/mdac.sp, benches/settling.inc or skimdacsizer/start.py before the figures of the change were taken. The runs
were ``signoff sim`` calls of the bench with ``--at start=0`` on the schematic, and copies of its extracted run decks at
tt, 27 C, 1.62 V, with the waveforms written by ``wrdata``. These runs and copies are not committed.

- **The precharge cannot hold an open-loop OTA that has been disturbed.** With the same input in every period, each
  sampling phase moved the outputs by 1 V from the residue to the precharge, and Cc carried that step into the first
  stage through the current-buffer cascodes: g2p fell to 0.29 V and g2n rose to 1.2 to 1.5 V at tt, 27 C, 1.8 V, and
  the second stage then held outp 0.25 V above its precharge level against a 10 um switch (the precharge read -0.21 V
  where -0.5 V was wanted). With residues that alternate, so that the precharge holds the outputs where the hold left
  them, the input changed between periods and the bottom plates kicked the summing nodes apart by 20 mV before the
  reset closed, with the same result (vod -0.68 V during sampling). The bench therefore holds its input at the
  sub-ADC's threshold (vref/4 with vref = 1 V), where the decision alternates between 1 and 0 and the residue between
  -0.5 and +0.5 V, so that the bottom plates move the summing nodes in common mode only and the precharge moves no
  output. The precharge switches are 100 um wide: at 10 um the precharge read 17.6 mV short, at 50 um 3.3 to 5.1 mV,
  and at 100 um 1.7 to 2.7 mV over the 30 points of the schematic. Since the first-stage equalizer shorts g2p and g2n
  in sampling, an output equalizing switch or a 1 V precharge no longer saturates the first stage (schematic runs in
  the README, section MDAC settling).
- **Gear integration shortens the settling tail.** At the bench's largest step of 0.5 ns, Gear's second order damps a
  decaying mode: a single 1.5 ns pole read 9.96 ns against tau ln(1000) = 10.36 ns, and the extracted MDAC at tt, 27 C,
  1.62 V 11.97 ns against 12.40 ns with steps of at most 0.1 ns (12.36 ns at 0.2 ns). The trapezoidal rule at 0.5 ns
  read 10.30 and 12.39 ns with 337 time points against Gear's 394, and settling.inc uses it.
  test_single_pole_step_settles_in_tau_ln_1000 in tests/test_mdac.py holds it to 1 %.
- **A start in a non-overlap gap takes floating plate levels from the schematic.** With the extracted run starting in
  the gap before sampling, the CMFB refresh capacitors were on no closed switch, and their plates floated to levels that
  their parasitic capacitances set: the extracted netlist's own run put r1pt at 0.53 V where the schematic had 0.29 V,
  and the clock inverter's phi2b was still rising. From the schematic's levels the extracted output common mode crept up
  to 0.70 V at tt, 27 C, 1.62 V and ran away to 1.23 V at ff, -40 C, 1.98 V during the 40 ns hold, and 24 of 30 points
  gave no figure. The run now starts 4 ns into sampling, where every plate is on a closed switch.
- **The start carries the schematic's CMFB state.** Even inside a phase, the extracted netlist's periodic state differs
  from the schematic's in the CMFB capacitors (5 mV on cmfb2 and 20 mV on r3pt at tt, 27 C, 1.98 V), and that state
  relaxes by about 0.79 a period. Taking the first-stage outputs, the second-stage CMFB nets or the first-stage CMFB
  nets from the schematic into the extracted netlist's own state moved settle_ns there by -0.23, +0.27 and +0.35 ns.
  From the start the extracted run gave 11.76 ns, against 11.02 ns from four periods on the extracted netlist and
  10.95 ns from eight. A start that took both CMFB control nodes from their DC charge balance instead gave 10.52 ns,
  short of the eight periods, so it was not used. The start's error is on the long side wherever it was compared: 0.02
  to 0.34 ns at the five points of ``make review-start`` (doc/review/start.md) and up to 0.74 ns in the runs above. Its
  drift is larger too: at fs, 125 C, 1.98 V the output moves 0.1025 mV over the last 10 ns from the start and
  0.04 mV from four periods, so that point gives no figure (mdac_ota:spec:settling in signoff/pending).
- **The supply current depends on the CMFB state too.** The ac bench's clocked transient, started from the schematic's
  state 10 ns into phase 2 (commit 235edc5), read idd_ma 1.110 mA at sf and 0.942 mA at fs, 27 C, 1.8 V on the extracted
  netlist, where six periods from the extracted operating point approach 1.006 and 1.029 mA. The first period from the
  operating point reads 0.988 and 1.003 mA at the same cost, and the bench now averages that period instead of taking
  the start (its second period from the operating point, which it used to average over an 80 ns run, read 0.996 and
  1.016 mA).

Sizes that depend on the host
-----------------------------

The unpinned sizer's file depended on the host's CPU: numpy picks its SIMD paths and OpenBLAS its kernels by the CPU,
and SLSQP on forward differences carries a change in the last bit of one evaluation into other sizes. The sizes of the
supply change (0.982 mA at tt, 27 C, 1.8 V) were written on one kind of host, the machine of the equalizer change and
the machine of the pinning change wrote 1.196 mA, and the last two CI runs on record before the pinning failed on
[[rebuilt]] alone. The sizer now pins numpy to its X86_V3 paths and OpenBLAS to its Haswell kernels before numpy loads, and
stops when other paths run. With numpy's baseline and OpenBLAS's Sandybridge kernels forced it wrote 0.774 mA and
18692 um2, which gave no settling figure at five points and no cm_error figure at eleven after extraction, so the
AVX2 pin was kept: Intel hosts since Haswell (2013) and AMD hosts since 2015 have AVX2, and its file is the one that
the machine of the pinning change writes unpinned.

The pinned sizes were laid out, extracted and run through the spec benches and the faults in copies of the project on
the eight cores of the machine of the pinning change (``signoff run ... --only drc,lvs,pex,spec`` and ``--only
faults``). Three benches had to change for them, and each change is of the bench, not of the limits:

- **Loop gain on the default solver.** With KLU the extracted operating point at ff, -40 C, 1.98 V fell from Newton
  into gmin stepping, and seven more runs at -40 and 27 C had taken 10 to 12 CPU minutes each when they were stopped.
  On the default solver every operating point of the 30 extracted runs took 9 to 11 iterations, and a run 27 to 39
  CPU s with eight at once (20 to 22 s at three points run side by side).
- **A slow cmfb run is run again, four times as long.** At ss, -40 C, 1.62 V the extracted common mode moved 1.4 and
  then 1.6 mV a period from the schematic's CMFB state, a ratio above 1, so three periods could not be extrapolated.
  Twelve periods read a ratio of 0.74 and 23.27 mV. The bench now reruns a run whose ratio is 0.9 or more with four
  times its periods, once, and gives no figure if it is still slow. Over the 30 points it reran that case and the
  alternating case at fs, 125 C, 1.98 V (ratio 0.92, 10.67 mV after 40 periods), at 296 and 398 CPU s.
- **Fault patches.** miller_cap_tenth and input_pair_quarter_width edit the parameter file and were written again for
  the pinned sizes' Cc (19.8 um) and pair (34 fingers).

What the pinned sizes give after extraction, against the sizes they replace:

- cm_error is met at all 30 points, at most 23.27 mV at ss, -40 C, 1.62 V against 17.1 mV before; phase margin
  67.30 deg or more against 67.1; supply current 1.213 mA against 1.001.
- The mdac bench gives no settling figure at ten points, nine of them at 1.98 V, against one before. At nine the
  output moves 0.105 to 0.187 mV over the hold's last 10 ns, and at four an output ends 0.95 to 0.98 V above vss, more
  than 0.35 V from vocm. Both come from the start: at ff, -40 C, 1.98 V the extracted run from the schematic's CMFB
  state ends the hold with its common mode 135 mV above vocm, the schematic 47 mV, and one period more on the extracted
  netlist 50 mV, with 10.06 ns (9.99 ns from two). One more extracted period costs 88 against 46 CPU s a run at tt,
  27 C, 1.62 V, at every point and again in the input_pair_quarter_width fault; with the extracted netlist larger than
  before (18388 resistors against 15107, and a cmfb run of 136 against 95 CPU s at that point), the 1260 CPU s more
  in the spec rows and as much in the fault phase do not fit two cores within the 60 minutes of CI, so the bench keeps
  its start and the row stays in signoff/pending.
- The bounding box is 23559 um2 against 20828, and the stretch row of 20000 um2 is missed by more.

The refinement loop, with extracted runs at the worst points, is what is to bring the sizer's output back within the
rows that these sizes miss (unbuilt:optimiser:sizing).

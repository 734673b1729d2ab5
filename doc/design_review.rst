koibis review table
===================

This table holds every finding of the design reviews of koibis, one row each. A row gives the failing case, its
severity, the fix or the reason for none, and the test or run that covers it. You can use it to find out why a rule
of the method exists and which test fails when that rule is broken.

The findings come from three sources:

- R1 to R9, the first round of the design review of the plan of record.
- I5.1 to I5.4, the cases of a second review of the plan and the specification (issue 5), found by reading.
- R10 to R19, the second and third rounds of the design review (the gate-sliced variant, the receiver line, C_comp
  and the gate-aware variant), built by issues 9 and 17.
- R20 to R24, the fourth round of the design review (the revised gate-aware variant, the readers' fallback, timed
  paths and three-state pins). R21 to R23 are built by issue 17, R20 is not needed once gate-aware is chosen, and
  R24 is built by issue 18.
- I7.1 to I7.6, I8.1 to I8.11 and I9.1 to I9.7, cases found while the project built issues 7, 8 and 9, each
  reproduced or measured before it was fixed.
- I16.1 to I16.5, the cases of issue 16: a drawn load whose netlist run failed, the cause of the stiff line's miss
  as measured for issue 9, two ways round the locked specification, and what the start rule of I16.1 showed in the
  faq variant.
- I17.1 to I17.10, the cases found while the gate-aware variant was built (issue 17), each reproduced or measured
  before it was fixed.
- I18.1 to I18.10, the cases found while the CharLib peer, its sign-off and the timed paths were built (issue 18).
- I25.1, the peer's table between its grid points (issue 25), and I26.1, README sentences that claimed more than
  was run (issue 26).

The first round gave no severities. Those of R1 to R9 were labelled by reading each failing case: high where a
released table or figure is wrong without any check failing, medium where a run fails or a budget is missed, so the
fault cannot pass unseen. The rows W1 to W17 are weaknesses that the project found in its own work and left as
they are, each with its reason.

"Run" means ``.ci/run`` (the tests, then ``signoff run signoff/koibis.toml``), ``make study`` or ``make budget``. A test is named as
``file::function`` under tests/.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - finding and failing case
     - severity
     - fix
     - covered by
   * - R1
     - Floating sub! makes DC sweeps singular. The rppd body terminal sub! in sg13g2_SecondaryProtection is driven by
       nothing. sg13g2_IOPadIn off at typ warns "singular matrix", exits 0, and the current flips sign from point to
       point (+0.33 mA at 0 V, -0.24 mA at 1.7 V). InOut30mA low at typ never finished.
     - high
     - Every deck ties sub! (``.global sub!`` and ``vsub sub! 0 0``), a fixture stated in the README.
       ``runner.execute`` refuses a deck without the tie. "singular matrix" and failed gmin or source stepping fail a
       run. Every run is bounded by itl1, itl2, itl4, gminsteps and srcsteps, set in each deck.
     - test_runner.py::test_execute_refuses_an_untied_deck,
       test_runner.py::test_untied_dc_sweep_fails_the_run_check,
       test_runner.py::test_tied_off_current_is_monotonic_and_matches_fresh_points (within 1 nA and 2 % of fresh
       operating points from 0 V to Vcc)
   * - R2
     - Each corner swept on its own grid. Out16mA low at min, swept from -3.0 to 6.0 V, puts its 6.0 V current in
       the 6.6 V row beside typ (83.8 mA where the netlist gives 107.9 mA, 29 % of the peak).
     - high
     - One grid for all corners, -3.6 V to 7.2 V, 0.1 V steps up to 3.6 V and 0.2 V above (91 rows). A sweep that
       misses a grid voltage fails its run, and that column becomes NA.
     - test_tables.py::test_iv_grid_of_the_kit_corners,
       test_simulated.py::test_min_column_above_vcc_matches_a_fresh_point (107.948 mA, within 0.1 %),
       test_variants.py::test_failed_min_sweep_gives_na_min
   * - R3
     - No variant of the FAQ meets table_current above Vcc. TriOut30mA low at typ at 6.6 V draws 208.1 mA, of which
       155.1 mA is the POWER Clamp. The FAQ's line gives the Pulldown 32.6 mA where 53.1 mA is true, a miss of 58 % of
       the Pulldown's peak.
     - high
     - The study keeps faq, faq-corrected and direct-2vcc and names their misses. full-partition takes out, outside
       0..Vcc, exactly the written clamps that an IBIS simulator adds there, and full-vt adds V-t waveforms to it.
     - test_simulated.py::test_full_partition_above_vcc (InOut4mA at typ, 6.55 V, within 0.14 % of the drive peak,
       faq 64.9 %). reports/study.md names every variant that misses, per pad and corner.
   * - R4
     - The stand-in loses when the header comes first. With the kit's dio_tt ahead of the nbv-free copy, ngspice
       ignores the second dantenna and Out16mA's typ edge stops with "Timestep too small" at 2.76 ns.
     - high
     - Transient decks include the stand-in ahead of any kit model line (decks/load.sp, used by the characteriser
       and the judge). Any "redefinition ... ignored" warning other than dantenna's fails a run.
     - test_runner.py::test_ramp_without_standin_fails,
       test_runner.py::test_ramp_with_kit_diodes_before_standin_fails,
       test_runner.py::test_ramp_with_project_counts_passes,
       test_runner.py::test_standin_redefinition_passes_only_when_allowed
   * - R5
     - A verdict filter in the release hides planted faults. If the fault's build remakes only build/ibis/, or the
       release drops pads that miss, the ramp-swap fault on Out16mA (an 18 % swap) is never judged.
     - high
     - ``koibis release`` is a plain copy of the chosen method's files for the listed pads, with NA only for the
       pairs in signoff/left-out. Each fault's build runs ``koibis build --chosen`` and ``koibis release --update``
       in signoff's copy.
     - test_release.py (every test), and signoff's faults check in every run (four faults caught)
   * - R6
     - A judge with nothing released prints nothing. At the first landing ibis/ was empty and signoff reported that
       no figure was printed. The Input pad has no edge to judge.
     - medium
     - Both benches exit non-zero with "no released model to judge". The playback bench refuses an Input model
       rather than judging it as a driver. The Input pad's receiver playback is not built yet
       (``brief:pad:sg13g2_IOPadIn/*`` in signoff/pending).
     - test_judge.py::test_nothing_released_exits_non_zero_and_says_so,
       test_judge.py::test_every_model_left_out_exits_non_zero
   * - R7
     - CharLib at its defaults takes hours a pad. CharLib 1.0.0 runs 200,014 points and 111 s for one 0.1 ns point on
       Out4mA into 1 pF, about 18 h a corner.
     - medium
     - Not built yet: ``brief:peer:charlib`` in signoff/pending. The fix (simulation_timestep, a cut index, a budget of
       its own) comes with the peer.
     - not built yet
   * - R8
     - 60 s a pad and corner cannot hold with the judge's transients. With 18 netlist transients a pad and corner,
       InOut30mA takes about 135 s.
     - medium
     - The 60 s budget holds for characterisation runs alone. The judge's transients count in the study's budget.
     - The build prints core-seconds per pad and corner against 60 s, and reports/study.md lists them with the
       playback speed for the ``make study`` run it names.
   * - R9
     - The two-fixture V-t model misses the 20-80 edge on light R loads. A probe on Out16mA at typ missed by 15 to 61 %
       on 1 kohm loads.
     - high
     - None that an I-V and time-only model can make. The edge on R loads is the stretch row playback_edge_r,
       printed and listed while it misses, and the study's histograms show every variant's error there.
     - Open. full-vt misses playback_edge_r by 21.2 % on InOut4mA at max (``brief:playback:edge-on-r-loads``). On Out16mA
       the same cause shows in the gated delay (7.67 % at max), so Out16mA is left out of ibis/
       (``brief:pad:sg13g2_IOPadOut16mA/*``). Both figures are from the ``make study`` run named in reports/study.md.

Second review of the plan (issue 5)
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - finding and failing case
     - severity
     - fix
     - covered by
   * - I5.1
     - table_current passes a halved drive current. Driver tables keep their protection current above Vcc (36 to
       40 mA on the I/O pad's low state at 7.2 V against a drive of about 4 mA). Divided by that peak, a Pulldown
       halved between 0 V and Vcc reads about 1 %. With V-t waveforms, Kd settles at 2 and restores the levels.
     - high
     - Fixed. For a driver state, points from 0 V to Vcc are divided by the main table's peak over 0..Vcc. The V-t
       solve fails a settled Ku or Kd farther than 0.1 from 0 or 1.
     - test_judge_math.py::test_a_halved_drive_current_does_not_hide_behind_the_clamp_current (over 20 %),
       test_playback.py::test_vt_switching_refuses_a_pulldown_that_does_not_fit
   * - I5.2
     - A failed min or max run ships as NA. The release copied any file, and the judge had nothing to compare an
       NA with, so a missing corner shipped unlisted.
     - high
     - Fixed. ``koibis release`` and the judge refuse NA in any table, [Ramp] entry or C_comp unless
       signoff/left-out names that pad and corner.
     - test_release.py::test_na_needs_a_left_out_pair,
       test_judge.py::test_na_that_left_out_does_not_list_fails_at_any_corner
   * - I5.3
     - No playback load can cause overshoot. R to a rail, lumped C, series R-C and a source resistor settle without
       ringing, so playback_overshoot reads about 0 whatever the clamps do.
     - high
     - Fixed. The judge adds an open-ended line of Z0 = 3 r_on and 1 ns (a 40-section L-C ladder) on each driver,
       where the netlist goes only 0.27 to 0.37 V past the rail. The Input pad, and the 3-state and I/O pads with the
       driver off, are also driven through a 50 ohm, 1 ns line from a 10 ohm source with a 0.5 ns edge
       (line_stiff). There the netlist goes 1.1 to 2.5 V past the rails, and the bench fails when it stays under
       0.6 V.
     - test_playback.py::test_open_line_ladder_has_its_z0_and_delay,
       test_receiver_loads.py::test_stiff_line_has_its_source_z0_and_delay,
       test_receiver_loads.py::test_an_excursion_just_under_the_floor_fails_the_bench, and the ``make study`` run
       named in the README
   * - I5.4
     - The rebuilt check compared two fresh outputs. Release overwrote ibis/ in CI's clone before [[rebuilt]]
       compared it, so stale committed files passed.
     - high
     - Fixed. ``koibis release`` writes build/release/ only, and ibis/ changes only with ``--update``, which
       ``make study`` and the faults' builds use and ``make check`` never does.
     - test_release.py::test_release_without_update_leaves_ibis_alone, and signoff's [[rebuilt]] check in every run

Second and third rounds of the design review
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - finding and failing case
     - severity
     - fix
     - covered by
   * - R10
     - Gate slices lose every current that does not depend on the gates. Out16mA low at 6.6 V draws 111.5 mA, of
       which only 28.3 mA is in the gate slices, a miss of 59 % of the peak.
     - high
     - Fixed. The gate-sliced top model carries GND Clamp and POWER Clamp tables of the output stage with both gates
       forced off, on every pad, Output pads included. At typ the slices and these clamps give 111.54 mA at 6.6 V
       and -56.46 mA at -3.6 V, as the netlist's low state does, where the slices alone give 28.26 and -17.25 mA.
     - test_gate_sliced.py::test_r10_slices_and_stage_clamps_give_the_low_state (a second simulation, fresh
       operating points of the netlist)
   * - R11
     - "Off" delays used as turn-off times make the slices fight. Pullup slices stay on through the falling edge,
       and the pad settles at 1.545 V.
     - high
     - Fixed. Each slice switches with Rise_on_dly and Fall_on_dly only, both off delays NA. The reader keeps all
       four delays, and the playback takes an off delay as a second transition back, as in the IBIS forum's sample
       "Pchan 0 10n NA NA".
     - test_scheduled_playback.py (a two-slice file settles at each rail on both edges, and the failing case's
       file stays between the rails on its falling edge)
   * - R12
     - A scheduled file holds 2N+1 models, and each slice fails the tables bench alone (0.16 to 5.59 mA where the
       state gives 14.63 mA).
     - high
     - Fixed. One top model and its scheduled models a file, the written exception in the README. The tables bench
       judges the scheduled tables only as their sum with the top model's clamps, state by state.
     - test_scheduled_playback.py (the bench's sum at an off-grid point and in the last interval of each state),
       test_driver_schedule_io.py
   * - R13
     - Six pads, the forced-gate runs and ten models do not fit the 5-minute study (2,500 to 2,975 core-s against
       2,400).
     - medium
     - The study runs every stage and pad in one pool (runner.Flow), each pad's judge starting once its files are
       written, and prints its core-seconds, wall time and busy share. Models of one pad share the judge's netlist
       runs. The forced-gate runs and training loads are ``koibis budget``, a stage of its own at typ.
     - test_runner.py (the Flow's order, callbacks and busy share), the ``make study`` and ``make budget`` runs
       named in the README
   * - R14
     - C_comp written by value gives each corner another corner's capacitance. Out16mA low is 0.373 pF at ss and
       0.300 pF at ff, and the max column's 73 fF too many move the delay into 1 kohm by 3.4 %.
     - medium
     - Fixed. The C_comp line holds typ's own value, the smallest and the largest, as the IBIS specification rules.
       [C Comp Corner] holds each corner's own value in an [IBIS Ver] 6.0 file, and the reader gives the playback
       and the judge that value. reports/study.md prints both per pad and corner.
     - test_ibis_io.py (both orders of unequal values), test_simulated.py::test_playback_c_comp_is_each_corners_own
   * - R15
     - C_comp counts the gate path twice in the gate-aware rung (0.334 pF where 0.125 pF is the residual, 4.9 % late).
     - high
     - Fixed, and taken further. The cells' pad charges hold their own capacitance, and the rest of the stage's
       admittance with the gates held (1 MHz to 10 GHz) is a C_comp and two branches behind series resistances,
       since the ESD diodes' capacitance sits behind the kit's diode rs (I17.1). The fit must stay within 5 % of
       the stage's admittance.
     - test_gate_aware.py::test_residual_c_comp_is_the_stage_less_the_cells_at_10_mhz,
       ::test_residual_network_follows_the_stage_at_1_ghz, ::test_residual_network_recovers_a_synthetic_network
   * - R16
     - A recorded lvld_n follows absolute time, not D_drive or D_enable, so a two-edge pattern gives one edge and the
       off state cannot be played.
     - high
     - Fixed. Each lvld_n is a state that moves at the recorded edge's rate for its level, toward the level that
       D_drive asks while D_enable is high and toward the disabled level otherwise, so it turns back from wherever
       it stands. The edge's delay is held in a lead-in of 2 % of the swing (I17.2).
     - test_gate_aware.py::test_two_edge_pattern_settles_at_each_rail, ::test_short_pulse_into_20pf (printed,
       not gated), ::test_off_state_on_the_stiff_line
   * - R17
     - Release, [[rebuilt]], the faults and the tables bench do not see the SPICE file of an [External Model].
     - high
     - Fixed. Release copies each corner's .sp beside the .ibs and drops a left-out corner's Corner and D_to_A
       lines. A second [[rebuilt]] compares ``ibis/*.sp``. The tables bench sweeps the subcircuit in each state beside
       the netlist's sweep of that state. Every [[fault]] fails with gate-aware chosen, and the enable fault and a
       wrong hat weight are [[fault]]s of their own.
     - test_external_model_io.py (release), signoff's faults check in every run
   * - R18
     - The surfaces stop at the rails, but the gates ring past them (pgate 3.98 V on TriOut30mA's off-state line).
     - medium
     - Fixed. Gate and driver-output axes run from -1 V to Vcc + 1 V, and every hat is flat past its end levels.
     - test_gate_aware.py::test_written_surface_by_hand, ::test_ngspice_evaluates_the_expression_as_written
   * - R19
     - "Language SPICE" is Berkeley SPICE 3F5, not ngspice.
     - medium
     - Fixed. The [Notes] and the README name ngspice, and the [Model] keeps a complete full-vt model. The writer
       and the reader refuse an [External Model] whose [Notes] do not name ngspice.
     - test_external_model_io.py::test_writer_wants_the_notes_to_name_ngspice,
       ::test_release_copies_the_subcircuit_files

Fourth round of the design review
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - finding and failing case
     - severity
     - fix
     - covered by
   * - R20
     - The readers' fallback counts the gate-independent current twice. full-vt writes no clamp tables on an
       Output pad, so its Pulldown carries the whole low-state current, while the gate-sliced top model keeps the
       stage's clamps taken with both gates off. On Out16mA low at 6.6 V the netlist draws 111.5 mA, 83.3 mA of it
       with both gates off, and a reader that adds the fallback to those clamps gets 194.8 mA. The top model's
       C_comp is the stage's 106.0 fF, where full-vt's waveforms were solved with the pad's 125.6 fF (Out4mA).
     - high
     - The fallback is each state's current less the top model's own clamps, with its waveforms solved with the
       top model's C_comp, and it is judged as a variant of its own. It is built only if gate-sliced stays the
       chosen method after the gate-aware variant. The gate-aware [Model]'s native part is a complete full-vt
       model, since the subcircuit holds every current and charge of the pad.
     - not built: the study chose gate-aware (run started 2026-12-20 22:19 UTC), whose native part is a full-vt
       model with its own partitioned clamps, so no fallback is needed
   * - R21
     - No check reads the gate-aware surfaces away from the rails. The tables bench compares DC states, where each
       gate settles at 0 or Vcc, so the output stage's surface is read at two gate values and the charge tables
       never. Near the stiff line's peak (pad at 4.10 V) the pmos cell carries 2.50 mA with pgate at 3.3 V and
       0.23 mA at 3.98 V, a tenfold change within one gate step that no bench point sees.
     - high
     - The tables bench adds .op points of both stage cells and the gate driver's inverter at mid-interval gate
       and pad voltages, the last interval and past the flat ends included, with errors in % of the surface's
       peak, and one AC point for each charge table. These points must catch a planted error in one hat weight.
       Built: the bench evaluates each written surface term by term, every hat by its own pwl() as ngspice does,
       at the middle of every gate and pad interval and 0.1 V past the gate axes' ends (not past a driver's
       lvld_n axis, which is the subcircuit's own state between the rails), against .op sweeps of the netlist's
       cells; those errors count in table_current. Each charge table's slope is read at one AC point, which the
       bench prints and the study holds to 10 % (I17.10). tests/faults/hat_weight_wrong.patch, one weight of the
       nmos cell's surface 1.2 where it must be 1, is a [[fault]]: the bench's points read 8.27 % where the true
       surface reads 1.33 % (InOut4mA at typ).
     - test_gate_aware.py::test_bench_points_catch_the_hat_fault, ::test_bench_errors_of_the_true_surfaces,
       ::test_charge_table_against_its_ac_point, ::test_charge_table_scaled_by_two_misses, signoff's faults check
   * - R22
     - Surfaces built per corner stop at that corner's 2 Vcc, while the judge's points run from -3.6 to 7.2 V at
       every corner. Such a surface ends at 6.0 V at min, and gate-sliced on Out4mA at min already misses by
       1.19 % between 6.4 and 6.6 V, so a last interval extrapolated 0.45 V past 6.0 V misses by far more than 2 %.
     - medium
     - One pad axis at every corner, -3.6 to 7.2 V, the grid of R2. A bench point past the min corner's 2 Vcc
       checks it. Built: every surface's pad axis is -3.6 to 7.2 V at every corner, and the bench reads the last
       interval.
     - test_gate_aware.py::test_pad_axis_runs_to_7v2_at_every_corner, ::test_built_rows_run_to_7v2
   * - R23
     - The gate-aware variant's cost is not weighed against the study and speed budgets. The study uses 1,957 of
       the 2,184 core-s that 5 minutes on 8 cores give at 91 % busy, which leaves under 7 core-s a pad and corner
       for the variant's surfaces, charge tables and C_comp. The probe ran 11 times faster than the netlist on
       Out16mA (40 MOSFETs), and Out4mA (22) with the same B-sources would run about 6 times faster.
     - medium
     - The variant's core-s and playback ratio are measured on Out4mA and TriOut30mA before it joins every study
       run. It has a budget line of its own, and any budget it misses is listed as an unmet figure.
       Built: measured first, in probes of 2026-12-20 21:20 to 21:40 UTC. The gate-aware runs took 7 to 9 core-s a
       corner on Out4mA and 17 to 21 on TriOut30mA, and the playback ran 0.7 to 2.4 and 1.7 to 6.2 times faster
       than the netlist. In the study (22:19 UTC) every pad and corner stays within 60 core-s (49.4 at most,
       InOut30mA at max), and the playback misses its 10 times (1.36 to 4.60), the study its 5 minutes (354 s)
       and the budget its 3 minutes (203 s). Each miss stands in signoff/pending with its figure (W14).
     - reports/study.md (Playback speed, Characterisation), the README's Results, signoff/pending
   * - R24
     - The CharLib cell has no enable pin for three_state to name. The wrapper ties the enable high and exposes A
       and Y, renamed c2p and pad, while the kit's Verilog of sg13g2_IOPadInOut4mA has c2p, c2p_en, p2c and pad.
       The written cell has no c2p_en, no capacitance for it and no p2c, so signoff's pin agreement and logic
       checks fail.
     - medium
     - The post-step adds c2p_en (an input with its measured capacitance) and three_state "!c2p_en" on pad, and
       p2c (an output with function "pad", its arc noted as not characterised). signoff/charlib.toml sets the
       levels of c2p and c2p_en to 0 and vdd.
       Built (issue 18): the pins are written as the kit's Verilog has them, the pad's capacitance is measured
       with the driver off, and the uncharacterised arcs stand in signoff/pending (brief:peer:arcs-c2p_en,
       brief:peer:arcs-p2c). signoff's pin agreement passes on every cell; its logic check cannot pull the
       three-state pads within a step (I18.5).
     - signoff's liberty check in ``signoff run signoff/charlib.toml``,
       test_peer_liberty.py (a three-state pin without its enable fails)

Weaknesses left as they are
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - finding and failing case
     - severity
     - reason for no fix
     - covered by
   * - W1
     - Above Vcc the judge divides by the peak of the model's own main table, which depends on the variant
       (full-partition 8.8 mA, faq 4.7 mA on InOut4mA at typ).
     - low
     - The specification defines the divisor as the peak of that state's main table.
     - reports/study.md prints each variant's figure and where it falls.
   * - W2
     - Between 0 V and Vcc both clamp tables hold the off-state leakage, so a simulator counts it twice (nA).
     - low
     - The s2ibis FAQ's per-pin plan (question 6) writes both tables this way, and the error is nanoamperes.
     - none
   * - W3
     - [[rebuilt]] compares bytes. A rebuild on another CPU could differ in the last digits of a table.
     - low
     - Runs on one machine give the same bytes, and CI builds on the machine that compares.
     - signoff's [[rebuilt]] check in every run
   * - W4
     - The V-t solve takes a one-sided dV/dt at the first row.
     - low
     - The first row lies before the edge, where dV/dt is about 0.
     - test_playback.py::test_vt_switching_gives_back_ku_and_kd
   * - W5
     - Level and overshoot errors are divided by Vcc, even on R loads, whose swing is smaller.
     - low
     - The specification divides them by the swing, Vcc.
     - none

Found during the repairs of issue 7
-----------------------------------

These cases were found while the code was restyled and its repeated parts merged. Each was reproduced before it
was fixed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - finding and failing case
     - severity
     - fix
     - covered by
   * - I7.1
     - A missing ngspice ended ``koibis build`` in a 40-line traceback with FileNotFoundError, and the judge printed
       a raw OSError.
     - medium
     - The runner finds ngspice once before any run and raises a one-line error. Every command, and the Makefile
       for ngspice, signoff and the kit, stops with one line that names what is missing.
     - test_runner.py (PATH narrowed), test_cli.py::test_missing_ngspice_is_one_line,
       test_cli.py::test_judge_without_ngspice_is_one_line, test_cli.py::test_make_stops_on_a_missing_tool
   * - I7.2
     - The IBIS reader crashed with IndexError, not a line-numbered error, on a waveform row that starts with "=".
     - low
     - The reader refuses such a row with its line number.
     - test_ibis_io.py::test_reader_waveform_errors
   * - I7.3
     - An empty [Disclaimer] was reported as "[Source] is empty".
     - low
     - The message names the keyword that is empty.
     - test_ibis_io.py::test_reader_errors
   * - I7.4
     - reports/study.md could not be written when the chosen method had a model that could not be played back on
       the open line, because the report split the row's text on ";" (IndexError).
     - medium
     - The open-line table says "not played back" for such a row.
     - test_report.py::test_render_names_an_open_line_that_was_not_played_back
   * - I7.5
     - The study counted a model not played back on an R load as a miss of the 20-80 edge on C loads, not of the
       edge on R loads, and gave the open line an edge figure it never has.
     - low
     - The study counts each unplayed load as a miss of exactly the figures of its load kind.
     - test_report.py::test_unplayed_loads_miss_only_the_figures_of_their_kind
   * - I7.6
     - A flat waveform was reported as "has not settled" with a swing of 0 V.
     - low
     - The measurement says the waveform has no edge.
     - test_playback.py::test_flat_waveform_has_no_edge
   * - W6
     - The ramp-swap fault also acts on sg13g2_IOPadOut16mA, which is left out of ibis/, so only its half on
       sg13g2_IOPadInOut4mA is caught in signoff.
     - low
     - None needed while Out16mA is left out. The patch's header says so.
     - signoff's faults check in every run
   * - W7
     - tests/test_faults.py shows only that each patch applies and says it is a deliberate test bug. Whether a fault
       is caught is shown by signoff alone.
     - low
     - signoff's faults check is the project's sign-off, and the project writes no copy of it.
     - signoff's faults check in every run

Found while building issue 8
----------------------------

These cases were found while the four remaining pads, the receiver loads and the one-pool study were built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - finding and failing case
     - severity
     - fix or reason for none
     - covered by
   * - I8.1
     - The judge set the control pins through the characteriser's own pad data, so an enable held with the wrong
       polarity would have been characterised and judged the same way, and passed.
     - high
     - The judge reads each pad's ports from the netlist's .subckt line and sets c2p and c2p_en itself.
     - test_receiver_loads.py::test_control_lines_by_state, test_receiver_loads.py::test_ports_come_from_the_netlist,
       test_faults.py::test_enable_fault_is_caught_by_the_clamp_current
   * - I8.2
     - A left-out corner kept its V-t waveform columns, and now its Vinl and Vinh, as numbers in the released file.
       The release blanked only the tables, [Ramp] and C_comp. Found by reading release.py.
     - high
     - The release writes NA in every column of a left-out corner, and NA anywhere in a waveform counts.
     - test_release.py::test_with_na_blanks_the_waveforms_and_thresholds_of_a_left_out_corner
   * - I8.3
     - On a receiver load the pad moves before the source's 50 % point, so the 20 % crossing was looked for too late
       and the netlist run of sg13g2_IOPadIn on src_25 failed ("never crosses 0.66 V").
     - medium
     - A receiver edge is settled up to the source's start and its crossings are found from there. The delay still
       counts from the source's 50 % point.
     - test_receiver_loads.py::test_receiver_edge_counts_from_the_source_start
   * - I8.4
     - The study ran the judge's netlist sweeps and [Ramp] edges once for each variant, eight identical runs a pad
       and corner.
     - medium
     - Models of one pad share a netlist run wherever their decks are the same.
     - test_receiver_loads.py::test_models_of_one_pad_share_the_judge_runs
   * - I8.5
     - The 30 mA pads' edges into 50 ohm at min had not settled by the stop time (20-80 about 1.1 ns against the
       0.5 ns that set the window), so their [Ramp] runs failed.
     - medium
     - The 30 mA pads' expected edge is 1 ns, which sets their windows.
     - the ``make study`` run named in the README
   * - I8.6
     - The V-t variants could not build the Input pad, which has no edges to record.
     - medium
     - A V-t variant of a pad without c2p has no waveforms.
     - the ``make study`` run named in the README
   * - I8.7
     - None of the outside readers (ecdtools 0.7.0, pyibis-ami 10.1.0) applies [C Comp Corner] or the per-corner
       Vinl and Vinh of [Model Spec]. A tool built on them gives the slow corner the smallest C_comp.
     - medium
     - The files follow the IBIS specification, and the C_comp line stays in value order as it rules. The README
       says what each reader passes over.
     - test_outside_readers.py
   * - I8.8
     - The first version that defines [C Comp Corner] is not settled by the sources read: the ibis-macro thread
       "C_comp, C_comp_*, C_comp*, [C Comp Corner]" (September 2015) quotes its IBIS 6.0 text, while a 2011
       reflector thread places the BIRD beside those slated for IBIS 5.1.
     - low
     - The files carry [IBIS Ver] 6.0, which certainly defines it.
     - test_ibis_io.py (a [C Comp Corner] under [IBIS Ver] 5.0 is refused)
   * - I8.9
     - The 30 mA pads' off-state models ring about 80 mV less than the netlist past the rail on line_stiff (2.0 to
       2.4 % of the swing against the 2 % limit), on top of the drive edge misses.
     - medium
     - None in this issue. The pads are left out with their figures in signoff/pending.
     - the ``make study`` run named in the README
   * - I8.10
     - pytest.approx adds an absolute tolerance of 1e-12 unless told otherwise, so every comparison of a capacitance
       (about 1e-13 F) passed whatever the value. test_ccomp_matches_charge could not fail, and a test of C_comp as
       the mean of the low and high runs compared 3.85e-13 F with 3.05e-13 F and passed.
     - high
     - Every comparison of a capacitance or a time in seconds states abs=0, and the C_comp mean is checked against
       the values the test wrote.
     - test_simulated.py::test_ccomp_matches_charge, test_sweeps.py::test_a_min_sweep_missing_a_voltage_becomes_an_na_column,
       test_simulated.py::test_playback_c_comp_is_each_corners_own
   * - I8.11
     - The study solved each V-t model's switching again for every load and edge, about 0.2 s each in the thread
       that plans the runs, and the workers waited on it (82 % busy, 291 s of wall time for 1907 core-s).
     - medium
     - The judge solves each model's switching once an edge and corner.
     - the ``make study`` run named in the README (92 % busy, 252 s)
   * - W8
     - pybis2spice 1.3.0rc13 does not import under Python 3.11 (a 3.12 f-string in its data_model module), so it
       reads no released file here.
     - low
     - The reader is at fault, not the files. tests/outside_readers/refusals.toml records its message, and the test
       fails when the record stops being true.
     - test_outside_readers.py
   * - W9
     - ecdtools reads a file cut off in the middle without complaint.
     - low
     - The test compares its tables with koibis's own reader, which refuses such a file, so a short file fails
       there.
     - test_outside_readers.py
   * - W10
     - The enable fault of sg13g2_IOPadTriOut30mA is not a signoff [[fault]], because that pad is left out and the
       judge has no released file of it to catch the fault on.
     - medium
     - A test applies the patch to a copy, builds the pad and judges its tables with the unpatched judge. The row
       ``brief:fault:enable-inverted-triout30ma`` stays in signoff/pending until the pad is released.
     - test_faults.py::test_enable_fault_is_caught_by_the_clamp_current
   * - W11
     - The Input pad's playback runs 7.3 to 10.7 times faster than its netlist, under the budget of 10 times for 26
       of its 27 variant and corner pairs (the ``make study`` run started 2026-12-20 18:29 UTC).
     - low
     - Its netlist is two diodes, a resistor and two inverters, and both runs spend most of their time in the 40
       sections of line_stiff. Every driver's playback is at least 15.6 times faster.
     - reports/study.md (Playback speed)

Found while building issue 9
----------------------------

These cases were found while the gate-sliced variant and the error budget were built. Each was measured before it
was fixed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - finding and failing case
     - severity
     - fix
     - covered by
   * - I9.1
     - [Driver Schedule] holds one delay a scheduled model for every corner, with no typ, min and max columns, while
       the gates cross their levels much later at min and earlier at max (Out16mA's first pulldown slice turns off
       1042 ps after the stimulus at typ, 1836 ps at min and 739 ps at max). One set of slices at typ's delays, with
       each corner's own switching time in its [Ramp], missed playback_delay on Out16mA by 5.42 % at min and 14.88 %
       at max, and on the 30 mA pads by 9.99 % and 14.34 % (the ``make study`` run started 2026-12-20 18:09 UTC).
     - medium
     - Fixed. Each corner has a set of slices of its own, named by the corner, that carries current in that
       corner's column alone (0 in the other two) and switches at that corner's own crossings. Out16mA then gives
       4.24 % at min and 5.66 % at max, and the 30 mA pads 7.15 % and 6.67 %, their falling edge's own share (I9.2).
     - test_gate_sliced.py::test_each_corner_set_carries_current_in_its_own_column_alone, the ``make study`` run
       named in the README
   * - I9.2
     - No C_comp serves both edges of Out16mA. In a probe with 10 slices and the stage's own capacitance, its gates
       held (154.7 fF at typ), gate-sliced crossed Vmeas into 934 ohm to GND 1.1 % early but into 934 ohm to Vcc,
       falling, 6.8 % early. With the whole pad's (398.9 fF) the rising edge misses by 5.27 %. The output stage with its gates forced from the
       fixture's waveforms misses the falling edge by 6.89 % itself, so that share is the pad's drain-gate coupling,
       which no table of the gates' timing can follow.
     - medium
     - Both C_comp rules are measured candidates, never tuned values, and ``koibis budget`` chooses one a pad on
       its training loads (the whole pad for Out16mA, the stage for the other four). reports/budget.md prints both
       rules by corner and the forced-gate share load by load. The gate-aware variant (issue 17) removed the rest
       (0.31 % on that load at typ).
     - the ``make budget`` run named in the README, reports/budget.md
   * - I9.3
     - The operating point of TriOut30mA low into 311 ohm to Vcc (5 r_on, a training load) failed gmin and source
       stepping at the gate antenna diode, and the budget's first run (2026-12-20 18:05 UTC) stopped on it.
     - medium
     - The budget's transients skip the first Newton solve (ngspice's noopiter), with which that deck converges.
       The judge's decks were left unchanged then. Since I16.1 every transient deck starts that way.
     - the ``make budget`` runs started 2026-12-20 18:26 UTC (0 of 1768 runs failed) and 20:37 UTC (0 of 1756)
   * - I9.4
     - The slice swing for [Ramp] took a Pullup slice with no current at all as a swing of Vcc, because the
       bisection put a zero residual with the negative ones.
     - low
     - Fixed. A slice with no current at any row is refused before the bisection.
     - test_slices.py::test_slice_swing_refuses_a_slice_with_no_current
   * - I9.5
     - The budget's forced-gate sources paired times and voltages with zip(), so a gate wave shorter than its time
       axis lost its last points without an error.
     - low
     - Fixed. The pairing is strict and a short wave fails.
     - test_budget.py::test_forced_gates_refuse_a_wave_shorter_than_its_time
   * - I9.6
     - The enable fault of sg13g2_IOPadTriOut30mA (tests/faults/enable_inverted_triout30ma.patch) inverts the
       characteriser's enable level, which the gate-sliced variant never sets, because it takes its clamps from the
       output stage with both gates forced off. The patch leaves a gate-sliced file as it was.
     - low
     - None in the variant. The judge sets the enable from the netlist's ports and compares the model's clamps with
       the netlist's own off state, so an enable fault in the pad itself still shows. The own test builds full-vt
       with the patch. Since issue 17 released TriOut30mA by gate-aware, whose native full-vt tables carry the
       fault, the patch is a [[fault]] of signoff/koibis.toml.
     - test_faults.py::test_enable_fault_is_caught_by_the_clamp_current, signoff's faults check
   * - I9.7
     - Once the study chose gate-sliced, the planted fault "partitioning skipped" no longer reached the chosen
       method's files, since gate-sliced has no partitioned driver table.
     - medium
     - The patch now also takes each device's first slice without taking off the stage's current with both gates
       off, the same double count in gate-sliced's terms.
     - signoff's faults check in every run
   * - W12
     - No outside reader plays a gate-sliced file as IBIS means it. ecdtools 0.7.0 passes over [Driver Schedule]
       and gives the scheduled models as unrelated models, and pyibis-ami 10.1.0 refuses a driver [Model] without
       [Pulldown] and [Pullup].
     - low
     - The readers are at fault, not the files. tests/outside_readers/refusals.toml records their messages, and the
       test fails when a reader's behaviour changes.
     - test_outside_readers.py
   * - W13
     - ``koibis budget`` chooses the slices, the fixtures and the C_comp rule at typ alone, and the choice is used at
       min and max as well.
     - low
     - The budget is typ only by the plan of record, to fit its 3 minutes. The study judges the choice at every
       corner, and signoff/pending names each corner that misses.
     - reports/study.md
   * - W14
     - The gate-aware playback runs only 1.36 to 4.60 times faster than the netlist, under the 10 times of the
       plan's budget, and it is the study's largest playback cost. 93 % of its instructions are ngspice's
       expression evaluator, and the six Q= charges take 56 % of them (a callgrind count of one run on Out16mA at
       typ by a helper, before I17.7).
     - medium
     - Not fixed in this issue. A helper measured three ways on Out16mA at typ into 8 r_on: a nested ternary that
       evaluates only the gate interval in use gives the same waveform with 2.4 times fewer instructions; XSPICE
       table2d code models for every surface run 12 times faster than the netlist (their derivatives are ENO
       estimates, and they write no output outside their grid); a 10 ps maximum step with trtol=0.1 halves the
       time points within 0.3 ps. The row ``brief:speed:gate-aware`` of signoff/pending holds the figures.
     - reports/study.md (Playback speed)
   * - W15
     - OpenSTA adds the pad pin's own capacitance to set_load on the three-state and I/O pads (0.12 to 0.24 pF),
       while CharLib characterised into the external C alone, so OpenSTA reads those pads 0.4 to 1.8 % slow on
       delay and 0.6 to 2.8 % slow on transition against the netlist at 5 and 20 pF (``koibis compare`` run
       started 2026-12-21 01:35 UTC).
     - low
     - signoff's arcs check simulates each index_2 value as the external load, and the tables pass it there. An
       index_2 shifted by the pin's capacitance would suit OpenSTA and fail signoff at 1 pF by about 6 %. Each
       table of reports/study.md says how much OpenSTA added.
     - reports/study.md (CharLib through OpenSTA)
   * - W16
     - The gate-aware playback's delay from the stimulus depends on the print step: Out4mA at typ into 5 pF gives
       3.055 ns at the judge's 23 ps step and 3.0675 ns at 10 ps, against the netlist's 3.076 ns at both.
     - low
     - The judge's figures meet their limits at its step (delay 0.45 % on c_5p there), and a finer step doubles
       the playback's cost, which already misses its budget (W14).
     - reports/study.md (CharLib through OpenSTA, playback column)
   * - W17
     - The whole timed paths of Out4mA and Out16mA start from a c2p that the flip-flop drives slowly: it reaches
       99 % of vdd 0.72 ns after the clock and dips to 1.15 V after that, which adds about 0.16 ns on the rising
       edge that no table built from ideal ramps can show.
     - low
     - The paths meet their 10 % (worst 5.42 %, InOut4mA at max into 1 pF, falling), and OpenSTA takes the
       flip-flop's output slew from the standard-cell Liberty, which is its own model.
     - reports/timed_paths.md

Cases of issue 16
-----------------

I16.1 was reproduced and measured before it was fixed. I16.2 writes down a cause that was measured for issue 9,
and its fix belongs to the gate-aware variant. I16.5 was found by comparing the ``make study`` runs before and
after the fix of I16.1.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - finding and failing case
     - severity
     - fix
     - covered by
   * - I16.1
     - A drawn load's netlist run failed. A random draw of 24 loads a pad and corner (seed 20261222) ran the
       netlist of sg13g2_IOPadInOut4mA at max (fast_1p32V_3p6V_m40C) into 1611 ohm (4.95 r_on) to Vcc, rising
       edge, and ngspice stopped with "Timestep too small". The transient's operating point was NaN at the darea
       stand-in of the n-side clamp's gate antenna diode (d.xpad.xnclamp.xdgate.d1). As measured, the direct
       Newton solve of the operating point, ngspice's first try from its junction initial guess, diverges on that
       load with the stand-in's diode model and ends with NaN node voltages (on the way, the kit's rppd in the
       secondary protection warned that V(i1,c) passed its vmax). The spice3 gmin and source stepping that the
       decks' gminsteps=20 and srcsteps=20 select start from the node voltages of the failed try and do not reset
       them (in ngspice's cktop.c, spice3_gmin and spice3_src keep CKTrhsOld, where dynamic_gmin and gillespie_src
       zero it). They inherit the NaN and fail too, and so does the transient's operating point. The same
       operating point converges with the kit's own dantenna (nbv in), or with the stand-in and
       ``.option noopiter`` (gmin stepping from the initial guess), and gives v(pad) = 0.32223 V both ways, within
       2 nV. The failures form a band. Of the operating points from 1400 to 1800 ohm in 20 ohm steps, those from
       1520 to 1800 ohm failed except 1760 ohm, while 325.5, 651 and 2604 ohm (1, 2 and 8 r_on) passed. The
       budget's transients had met the same failure on TriOut30mA low into 311 ohm (5 r_on) to Vcc and ran with
       noopiter (I9.3).
     - medium
     - Every transient deck of the characteriser and the judge (decks/load.sp, decks/receiver.sp and
       decks/playback.sp) starts with ``.option noopiter``, set from one constant in the runner. A failed run is
       not retried with other options. On 8 r_on (2604 ohm) the netlist's waveform with and without noopiter
       differs by 3.2 uV at most.
     - test_drawn_load.py::test_drawn_load_runs_with_the_start_rule,
       test_drawn_load.py::test_drawn_load_fails_without_the_start_rule (the case is
       tests/cases/drawn_load_inout4ma_max.toml),
       test_drawn_load.py::test_every_transient_deck_has_the_start_rule, and ``make study`` (issue 16), the run
       after the change, whose figures the README compares with those of the run before
   * - I16.2
     - The cause of the stiff line's miss. The 30 mA pads miss the off-state overshoot on line_stiff (2.44 % on
       TriOut30mA at typ, falling, in every variant, against a limit of 2 %). The pad's swing pulls the output
       devices' gates off their rails (ngate to -0.47 V, pgate to 3.95 V), which cuts the backward conduction of
       the output devices (17.9 mA at the peak, of which the ESD diodes carry 0.29 mA) by about 20 % against the
       static table. The netlist with both gates held by ideal sources misses by 0.18 %. A voltage-dependent
       C_comp moves the figure by 0.05 % at most, the diodes' transit time by 0.06 % and finer clamp tables by
       0.01 %. The cause was measured for issue 9 and is written down here.
     - high
     - None in IBIS keywords. The gate-aware variant (issue 17) keeps the gates live in the off state, and misses
       that overshoot by 0.02 % on TriOut30mA at typ, falling, where the stage with its gates held off by ideal
       sources misses by 2.61 % (reports/budget.md, run started 2026-12-20 22:27 UTC).
     - the ``make study`` run started 2026-12-20 22:19 UTC (reports/study.md), in which the 30 mA pads are released
   * - I16.3
     - Two loads that gate playback_overshoot were constants in the judge's code, so the locked specification did
       not hold them. They are the open line line_3ron (Z0 = 3 r_on, td = 1 ns) and the stiff line line_stiff
       (Z0 = 50 ohm, td = 1 ns, a 10 ohm source and a 0.5 ns edge).
     - medium
     - Both lines are in the locked signoff/loads.toml (kinds open-line and stiff-line), and the judge reads them
       from there. The reader refuses, with the load's name, a missing or extra key and a value that is zero,
       negative, not finite or a bool.
     - test_loads.py (each refusal for each new kind), test_playback.py::test_locked_loads
   * - I16.4
     - The unmet list could hold an accuracy row. signoff/pending could hold a koibis:spec row, or NAME:arcs,
       NAME:reference or NAME:faults for any configuration NAME, and signoff would then report SIGNOFF OPEN and
       exit 0 on a model that misses its accuracy bound.
     - high
     - ``make check`` runs ``koibis pending`` before signoff. It fails and prints such a row when one stands
       there, and it fails on a garbled row. The rows of signoff's models page for a part left out of a written
       Liberty (NAME:liberty:CELL/CORNER/present and NAME:liberty:CORNER/present) and the project's own rows
       pass.
     - test_pending.py
   * - I16.5
     - faq's high state at min has three operating points. The FAQ's line above Vcc, as the FAQ writes it, turns
       the Pullup's current round past Vcc in table voltage (on InOut4mA at min, -2.36 mA at 3.0 V and +2.41 mA at
       3.5 V), so a pad in the high state with no DC load settles at -1.597 V, -0.05 V or 2.999 V (InOut4mA) and
       at -1.707 V, -0.05 V or 2.999 V (TriOut30mA and InOut30mA). The direct Newton solve landed on the lowest,
       and 15 falling edges of faq at min never crossed Vmeas, so the study counted them as not played back
       (``make study`` run started 2026-12-20 20:13 UTC, on the tree before I16.1).
     - low
     - None to the variant, which the study keeps as the FAQ writes it and names as a miss. Since I16.1 the
       playback's operating point comes from gmin stepping, which lands on 2.999 V, and faq's figures at min are
       measured (delay 17.79 %, edge up to 11.54 % on the 30 mA pads). The file still admits the other two
       points, so which level an IBIS simulator starts it at depends on the simulator. faq-corrected has the one
       point at 2.999 V.
     - the ``make study`` runs started 2026-12-20 20:21 and 20:43 UTC (reports/study.md, 0 models not played
       back), and the comparison of the runs in the README (Results)

Cases of issue 17
-----------------

Each case was reproduced or measured while the gate-aware variant was built, in probes of one pad and corner
(scripts in /tmp, not committed) and in the ``make study`` runs started 2026-12-20 22:06 and 22:19 UTC.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - finding and failing case
     - severity
     - fix
     - covered by
   * - I17.1
     - The pad's capacitance lies largely behind the ESD diodes' series resistance. The kit's darea and dparea
       carry rs (2.193e5 and 1.728e5 ohm at unit area), several kilohm at the DCN and DCP diodes' area, so the
       stage of Out4mA shows 106 fF at 10 MHz, 75 fF at 1 GHz and 19 fF at 10 GHz. With a C_comp taken at 10 MHz,
       gate-aware put Out4mA's edges 4 to 7 % late into R loads at typ and max, with its gates on time within
       40 mV of the netlist's.
     - high
     - The gate-aware C_comp is a network fitted to the stage's admittance from 1 MHz to 10 GHz, less the cells'
       own capacitance: a capacitance and two branches behind series resistances, within 5 % of the stage's
       admittance. The other variants keep IBIS's one C_comp at 10 MHz, which has no frequency.
     - test_gate_aware.py::test_residual_network_follows_the_stage_at_1_ghz, reports/study.md
   * - I17.2
     - A lossless line as the command's delay stopped ngspice with "Timestep too small" where the line's delay
       (31 ps) ended inside a print step (Out4mA at max into 20 pF and into 22 ohm with 20 pF), even with equal
       delays on both lines.
     - medium
     - No delay line. Each edge's delay is held in its lead-in, the first 2 % of the swing at one rate, fitted so
       that the state crosses half its swing when the recording did.
     - test_gate_aware.py::test_fit_leads_gives_each_edge_its_own_lead_in_both_orders, reports/study.md
   * - I17.3
     - A smooth step 0.02 V wide on D_drive flipped within one time step of 20 ps on a line load, which moved
       Out4mA's falling edge at max into line_3ron 23 ps early (delay 5.48 %).
     - medium
     - The step is 0.1 V wide. The same edge is then within 1 ps of its run at a 2.5 ps maximum step.
     - reports/study.md (line_3ron at every corner)
   * - I17.4
     - ngspice read an unquoted Q= expression only up to its first space, so the gate charges gave no capacitance
       and the gates switched in 100 ps.
     - high
     - Every Q= expression is quoted.
     - test_gate_aware.py::test_off_state_on_the_stiff_line and every gate-aware playback
   * - I17.5
     - The AC runs of the charge tables kept every plot, and each analysis grew slower: 21 s for 1110 AC points
       where 3 s do with each plot dropped.
     - low
     - The deck drops its plots after each bias (``destroy all``).
     - the characterisation core-s of reports/study.md
   * - I17.6
     - The pad charge integrated along the gate last held its own capacitance only at the first gate level:
       pmos cells' Cpp at max was 14.7 % over the netlist's at 1.71 V and 1.65 V, where the cells' capacitances do
       not integrate exactly on this grid (160 fC between the two orders on TriOut30mA at max).
     - high
     - Each node's own capacitance is held exactly: the gate charge is integrated along the gate last, the pad
       charge along the pad last. The bench reads each charge table at one AC point.
     - test_gate_aware.py::test_charge_table_against_its_ac_point
   * - I17.7
     - Tenths of Vcc on the gate axis missed the cells' current near threshold with the pad high: Out4mA's nmos
       cell at max carries 0.53 mA at 0.9 V and 3.0 mA at 1.26 V with the pad at 7.15 V, and the surface missed
       the middle point by 2.27 % of its peak.
     - high
     - Current surfaces are measured at twentieths of Vcc, and levels that linear interpolation restores within
       0.1 % of the peak are left out of the file. Charge tables keep tenths.
     - test_gate_aware.py::test_bench_errors_of_the_true_surfaces
   * - I17.8
     - Trapezoidal integration stopped with "Timestep too small" on 2 of the 336 gate-aware playback runs of the
       ``make study`` run started 22:06 UTC (InOut4mA at max into 5 pF, Out16mA at min into 22 ohm and 20 pF).
       Any small change to the deck let them run.
     - medium
     - Gate-aware playback runs use gear integration, which ran both, and each file's [Notes] tells its user to
       simulate the subcircuits with gear.
     - the ``make study`` run started 22:19 UTC (0 failed)
   * - I17.9
     - The planted fault "partitioning skipped" no longer reached the chosen method once gate-aware was chosen.
     - medium
     - The patch also skips the partitioning of gate-aware's native full-vt tables and writes its subcircuit's
       clamps without taking off the output cells, the same double count in the subcircuit's terms.
     - signoff's faults check in every run
   * - I17.10
     - Two planted faults gave signoff no figure at all. With the charge check as a failure of the tables bench,
       the doubled pulldown length stopped the bench on its charge tables before any figure was printed, and a
       wrong weight in every hat of every surface left the subcircuit's DC sweeps without an operating point
       ("gmin stepping failed"). signoff counts a fault as caught only when a row's value goes from pass to
       fail (``signoff run`` of 2026-12-20 22:39 UTC, faults 4 of 6).
     - high
     - The bench prints the charge points with its findings, and the study holds them to 10 % when it chooses,
       so the bench always gives its figures. The hat fault plants the one wrong weight that R21 names, in the nmos
       cell's surface, where the gates settle at the rails in every DC state.
     - signoff's faults check, test_gate_aware.py::test_bench_points_catch_the_hat_fault

Cases of issue 18
-----------------

Each case was reproduced or measured while the CharLib peer, its sign-off and the timed paths were built, in the
runs of 2026-12-21 00:50 to 01:40 UTC.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - finding and failing case
     - severity
     - fix
     - covered by
   * - I18.1
     - signoff's decks load the kit's models as they are, so its transients of the output pads stopped with
       "Timestep too small" at xnclamp.xdgate's darea, the kit fault that every koibis transient deck works round.
     - high
     - signoff/charlib.toml gives signoff the netlist that CharLib characterised (``netlist``): the kit's io
       netlist with each dantenna instance on dantenna_standin, whose darea has no nbv, written at run time by
       ``koibis standin-netlist``. A renamed subcircuit is needed, since signoff's model lines come first and
       ngspice keeps the first dantenna.
     - ``signoff run signoff/charlib.toml`` (arcs), test_kit.py
   * - I18.2
     - The operating point of the I/O pads at max failed in signoff's decks ("singular matrix: check node
       xdut.xleveldown.xsecondprot.sub!"), the floating sub! that every koibis deck ties.
     - high
     - The stand-in netlist ties sub! to 0 V, as every koibis deck does.
     - ``signoff run signoff/charlib.toml`` (arcs at max)
   * - I18.3
     - A Liberty without pg_pin groups left signoff taking iovss for a signal port that the Liberty lacks, and it
       ran none of the cells' arcs.
     - medium
     - The post-step writes pg_pin groups, voltage_map and pad_cell as the kit's io Liberty does.
     - ``signoff run signoff/charlib.toml`` (liberty, pins)
   * - I18.4
     - c2p's capacitance from an AC run (28.4 fF on Out4mA at typ, at 0 V and at vdd) is 1.42 times under its
       charge over swing (40.4 fF), past the factor of 1.35 that signoff allows, because the first stage's Miller
       charge is missing. At vdd/2 the AC run read the switching point's peak (82 to 141 fF) or failed.
     - high
     - c2p and c2p_en carry their charge over swing in a transient (decks/pin_charge.sp); the three-state pad's
       driver-off capacitance stays an AC run at iovdd/2, as R24 asks.
     - test_peer_liberty.py (charge against a hand sum), signoff's arcs check (capacitance)
   * - I18.5
     - signoff's logic check pulls a z pad to each rail through a pull that it scales with the step (3.52 uS at
       step_ns 100), which settles a pin of tens of fF. With the driver off the pad's own 0.12 to 0.24 pF ends the
       step at 2.28 to 3.09 V and 0.27 to 1.15 V, so the item liberty/pad fails on TriOut30mA and the I/O pads at
       every corner.
     - medium
     - None in the design: a fault of the check on pads. Each cell stands in signoff/pending under a tool: row, and
       tests/test_three_state_pull.py stands in, with the pad following the same pull to within 1 % of each rail.
     - test_three_state_pull.py
   * - I18.6
     - signoff's reference check prints N/A at every corner ("the kit ships none of its cells at tt, 1.2 V,
       25 C"), though the kit's io Liberty holds the five pads at each corner.
     - medium
     - koibis compare gives the median of the peer's tables against the kit's at the grid points inside the kit's
       tables (6.78 to 7.32 %), and a tool: row stands in signoff/pending.
     - test_peer_compare.py (kit median), reports/study.md
   * - I18.7
     - PyPI's PySpice 1.5 reads no .meas result back (every delay run failed with IndexError: prop_in_out), and it
       failed every run on the notes ngspice prints on its error output ("Starting spice3 gmin stepping").
     - high
     - charlib/pyspice_measures.py reads each measure from ngspice's output, counts the runs against a limit, and
       judges each run by koibis's own log check.
     - test_peer_run.py
   * - I18.8
     - The whole standard-cell netlist with the darea stand-in stopped ngspice ("Mismatch: 5 formal but 6 actual
       params"): sg13g2_antennanp passes m=1 to dantenna, which the stand-in does not take.
     - low
     - The timed path deck copies only the path's cells from the standard-cell netlist at run time.
     - test_timed_paths.py
   * - I18.9
     - The timed paths of Out4mA and Out16mA at min failed gmin stepping at the operating point, where the
       flip-flop has two stable states.
     - medium
     - The deck holds c2p at 0 V for the operating point alone, the value the first clock edge loads.
     - ``koibis paths`` (45 runs, none failed)
   * - I18.10
     - The pin charge transients rang at 20 to 100 ps steps (the charge 1 to 130 % off) and stopped with
       "Timestep too small" at 2 and 10 ps, at a ramp's start or at the stop time.
     - medium
     - A 5 ps step, with each edge's charge held to its decay before the window ends.
     - test_peer_liberty.py (decay limit on both sides)

Cases of issue 25
-----------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - finding and failing case
     - severity
     - fix
     - covered by
   * - I25.1
     - The peer's rise_transition of TriOut30mA and InOut30mA at max lay 5.3 % under the netlist at 2 and 2.5 pF,
       between its 1 and 5 pF columns.
     - low
     - A 2 pF column on the load axis.
     - ``koibis between``, test_peer_between.py

Cases of issue 26
-----------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - finding and failing case
     - severity
     - fix
     - covered by
   * - I26.1
     - README said nothing of the pre-layout netlist, gave OpenSTA's transition error without its 5 and 20 pF
       loads, and had signoff's arcs read every point between grid points.
     - low
     - README says each.
     - ``koibis compare``, ``signoff help models``

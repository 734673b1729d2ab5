# koibis: review table

One row for each finding of the design review of the plan of record (R1 to R9), and for each case of the second
review (issue 5). Each row names the test or run that shows its fix holds, or the part of the brief that will
build it. "Run" means `.ci/run` (tests, then `signoff run signoff/koibis.toml`) or `make study`.

## Design review

| # | finding | what shows the fix holds |
|---|---|---|
| R1 | floating sub! makes DC sweeps singular | Every deck template ties sub! (decks/*.sp), and `runner.execute` refuses a deck without the tie before ngspice runs (tests/test_runner.py::test_execute_refuses_an_untied_deck). The IOPadIn off-state deck without the tie fails the run check, on "singular matrix" and "gmin stepping failed" (test_untied_dc_sweep_fails_the_run_check). With the tie, the off current from 0 V to Vcc is monotonic and within 1 nA and 2 % of fresh operating points (test_tied_off_current_is_monotonic_and_matches_fresh_points). Every run is bounded by itl1, itl2, itl4, gminsteps and srcsteps, set in each deck (runner.ITERATION_LIMITS). |
| R2 | each corner swept on its own grid | One grid for all corners (sweeps.iv_grid: 91 rows, tests/test_tables.py::test_iv_grid_of_the_kit_corners). The Out16mA low-state min column at 6.6 V equals a fresh min-corner operating point within 0.1 % (107.948 mA; tests/test_simulated.py::test_min_column_above_vcc_matches_a_fresh_point). A sweep that misses a grid voltage fails its run, and its column becomes NA (sweeps.parse_dc; tests/test_variants.py::test_failed_min_sweep_gives_na_min). |
| R3 | no variant of the FAQ meets table_current above Vcc | full-partition (koibis/variants.py) takes out, outside 0..Vcc, exactly the written clamps that an IBIS simulator adds there. Its low-state sum at 6.55 V on InOut4mA at typ is within 0.14 % of the drive peak of a fresh operating point; faq misses by 64.9 % of it (tests/test_simulated.py::test_full_partition_above_vcc). reports/study.md names every variant that misses, per pad and corner. |
| R4 | the stand-in loses when the header comes first | The ramp deck includes the stand-in ahead of the models (decks/ramp.sp); the judge uses the same template. The Out16mA typ edge without the stand-in fails at 2.76 ns, with the kit's dio_tt first it fails the same way, with the stand-in first it completes (tests/test_runner.py::test_ramp_without_standin_fails, test_ramp_with_kit_diodes_before_standin_fails, test_ramp_with_project_counts_passes). Any redefinition warning but dantenna's fails a run (test_standin_redefinition_passes_only_when_allowed). |
| R5 | a verdict filter in the release hides planted faults | `koibis release` is a plain copy of the chosen method's files (signoff/method) for the listed pads, with NA only for pairs in signoff/left-out (tests/test_release.py). Each fault's build runs `koibis build --chosen` and `koibis release --update` in signoff's copy. signoff's faults check catches all four planted faults (the run of the closing note). |
| R6 | a judge with nothing released prints nothing | Both benches exit non-zero with "no released model to judge" on an empty ibis/, and when every model is left out at the corner (tests/test_judge.py). The Input pad's receiver playback is not built yet (brief:pad:sg13g2_IOPadIn/* in signoff/pending); the playback bench refuses an Input model rather than judging it as a driver. |
| R7 | CharLib at its defaults takes hours a pad | Not built yet: brief:peer:charlib in signoff/pending. |
| R8 | 60 s a pad and corner cannot hold with the judge's transients | The build prints the core-seconds of each pad and corner against its 60 s budget; the study prints runs, failures and core-seconds per stage, and the playback's speed against the netlist's. reports/study.md has both for the `make study` run it names. |
| R9 | two-fixture V-t models miss the edge on light R loads | Held. The playback bench prints edge_r_err_pct on the R loads as the stretch row; full-vt misses it (21 % on InOut4mA at max, reports/study.md), and brief:playback:edge-on-r-loads stands in signoff/pending with that figure. On Out16mA the same limit shows in the gated delay: 7.67 % on 8 r_on to ground, rising, so Out16mA is left out. The study's histograms show every variant's edge error on the R loads. |

## Second review (issue 5)

The four cases are entered, in the project's own words, in doc/design_review.rst.

| case | what shows the fix holds, or where it stands |
|---|---|
| 1. table_current passes a halved drive current | Fixed in the judge: for a driver state, points at table voltages from 0 to Vcc are divided by the main table's peak over 0..Vcc (koibis/judge.py, current_errors). A Pulldown halved between 0 V and Vcc gives over 20 % where the whole-table peak would give about 1 % (tests/test_judge_math.py::test_a_halved_drive_current_does_not_hide_behind_the_clamp_current). Playback half fixed: the V-t solve fails a settled Ku or Kd farther than 0.1 from 0 or 1 (koibis/playback.py; tests/test_playback.py holds a halved Pulldown to that error). |
| 2. a failed min or max run ships as NA | Fixed: `koibis release` and the judge refuse any NA in a table, [Ramp] entry or C_comp unless signoff/left-out names that pad and corner (release.refuse_na; tests/test_release.py::test_na_needs_a_left_out_pair, tests/test_judge.py::test_na_that_left_out_does_not_list_fails_at_any_corner). |
| 3. no playback load can cause overshoot | Fixed in part. The judge adds its own load beside the locked ones: an open-ended line of Z0 = 3 r_on and 1 ns (a 40-section L-C ladder), where a linear driver's first reflection overshoots most, by Vcc/8. It gates delay, levels and overshoot there. The netlist's excursion on it is 0.27 to 0.37 V beyond the rail (reports/study.md), where the released clamp tables carry a few uA at most (5 uA for the POWER Clamp 0.35 V past Vcc at min): a driver whose own on-resistance feeds the line cannot take the pad much past Vcc/8 beyond the rail, so this load does not reach the clamps. The Input pad driven through a line from a stiff source would; that rule stands in the reason of brief:pad:sg13g2_IOPadIn/* in signoff/pending until the Input pad is built. |
| 4. [[rebuilt]] compares two fresh outputs | Fixed: `koibis release` writes build/release/ only; ibis/ changes only with --update, which `make study` and the faults' builds use and `make check` never does (Makefile; tests/test_release.py::test_release_without_update_leaves_ibis_alone). |

# koibis

koibis is a Python study of SPICE-to-IBIS methods on the IHP SG13G2 I/O pads, run with ngspice. Its judge is the
transistor netlist. It builds each pad's IBIS tables by the s2ibis FAQ's per-pin plan (question 6) and by its
alternatives, writes one [Model] per file, plays each file back in ngspice as a behavioural driver on loads that no
table saw, and says how far each method lies from the netlist.

Built so far: sg13g2_IOPadOut16mA (Output) and sg13g2_IOPadInOut4mA (I/O) at the kit's three io corners, eight
variants, the playback, and the signoff benches "tables" and "playback". The other four pads and the CharLib peer
are not built yet; signoff/pending lists every part of the brief that is not, and every figure not met.

## The two commands

    make study    # set up, then the whole study: build every variant, judge each on tables and playback,
                  # choose the method (signoff/method), release ibis/, write reports/study.md and its histograms
    make check    # set up, then the tests, a fresh build of the released set, and signoff run signoff/koibis.toml

Both make a virtual environment in .venv (Python 3.11; numpy, scipy, pandas, matplotlib, pytest) on first use.
`.ci/run` installs what it uses, prints signoff/pending and signoff/left-out, and calls `make check`.

What the project needs on the machine: ngspice 45 on PATH; `$PDK_ROOT` holding the ihp-sg13g2 kit (koibis sets
PDK=ihp-sg13g2 and copies the kit's .spiceinit beside each deck itself); Python 3.11; make and patch; and
**signoff**, the machine's sign-off command. signoff judges what koibis builds; koibis writes none of its checks.
Only the last line `SIGNOFF PASS` of `signoff run signoff/koibis.toml` is signed off, and no release is cut while
signoff/pending holds a row.

Under the two commands: `koibis build | release | judge | study | report` (`.venv/bin/python -m koibis ...`), with
`--pads`, `--variants`, `--chosen` and `--jobs` to narrow a run. `koibis release` writes build/release/; only
`koibis release --update` replaces the committed ibis/, so CI's [[rebuilt]] check compares the committed files with
a fresh build, and a stale ibis/ fails it. Long runs print progress as runs finish (runs done of runs planned, and
failures by name) and the core-seconds of each stage.

## What is read from the kit

- Corners: IBIS typ, min and max are the io Liberty corners typ_1p2V_3p3V_25C, slow_1p08V_3p0V_125C and
  fast_1p32V_3p6V_m40C. Supplies (voltage_map of vdd and iovdd), temperature, threshold percentages and
  input_voltage(pad) vil and vih are read from each Liberty header (koibis/kit.py); tests/test_kit.py holds the
  reading equal to the corners of the locked signoff/koibis.limits.toml. Devices: sections mos_tt, mos_ss, mos_ff of
  cornerMOShv and cornerMOSlv, dio_tt, dio_ss, dio_ff of cornerDIO, res_typ of cornerRES.
- The netlist: `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi`, copied at run time into build/kit/.
  No kit file is committed.

## Two kit faults, worked round in the open

- **Floating sub!** The rppd resistor of sg13g2_SecondaryProtection has its body on sub!, which nothing drives.
  Every deck, the characteriser's and the judge's, ties it: `.global sub!` and `vsub sub! 0 0`. This is a fixture,
  not an edit of the netlist. Without it ngspice warns of a singular matrix; the run check fails such a run
  (tests/test_runner.py).
- **darea stand-in.** ngspice 45 aborts every output pad's transient ("Timestep too small" at the gate antenna
  diode) because darea's nbv = 48.9 puts its breakdown edge above 0 V. Transient decks include, ahead of any kit
  model line, a copy of the kit's dantenna made at run time with darea's nbv removed (koibis/kit.py,
  `standin_diodes`); the judge's transient decks do the same. DC decks use the kit's models as they are. The DC
  difference with and without the stand-in, swept from 0 V to Vcc at typ, is in reports/study.md: at most 3.8 nA
  in any driver state of the two pads, under 1e-4 % of the state's peak (the `make study` run it names).

Other deviations: IBIS file names are lower case (ibis/sg13g2_iopadinout4ma.ibs), as the IBIS specification asks of
[File Name]; the [Component] and [Model] keep the kit's cell name. The plan's ramp.sp and vt_fixture.sp are one
template, decks/load.sp, with the 50 ohm fixture as its load. The playback deck sets `rshunt=1e12`: at its first
operating point the pwl() slopes sit on a breakpoint, and a capacitive load then left the pad node singular.

## Method

- One voltage grid for all corners: -3.6 V to 7.2 V, 0.1 V steps up to 3.6 V and 0.2 V above (91 rows). Each DC
  sweep is one continuous .dc at 0.1 V over the grid's span (109 points, within the FAQ's 150), and the table keeps
  the grid rows. Vcc-referenced tables (Pullup, POWER Clamp) are swept in table voltage Vcc - Vpad.
- Clamp tables span -3.6..3.6 V. Where a corner's own Vcc is lower, its rows past Vcc have the other clamp's current
  taken out, so that an IBIS simulator adding both clamps counts the off current once.
- Ramp: R_load = 50 ohm to GND (rising) and to Vcc (falling); dV/dt = 0.6 swing / (t80 - t20) between the settled
  levels. V-t waveforms: each edge into 50 ohm to GND and to Vcc, time from the stimulus' 50 % point, 150 rows
  placed along the curves. C_comp: Im(Y)/(2 pi f) at 10 MHz with the pad at Vcc/2, off state (Output pads: mean of
  low and high).
- Variants (koibis/variants.py): faq, faq-corrected, unpartitioned, direct-2vcc, clamps-always, full-partition,
  vt-waveforms and full-vt. full-partition takes out, outside 0..Vcc, exactly the written clamps that an IBIS
  simulator adds there; full-vt adds the V-t waveforms to it.
- Playback (koibis/playback.py, decks/playback.sp): B-sources with pwl() tables, C_comp, and Ku, Kd as sources of
  time, linear over dt/0.6 for [Ramp] models and solved from the two fixtures for V-t models. A settled Ku or Kd
  farther than 0.1 from 0 or 1 is an error: the I-V tables do not fit the waveforms.
- The judge (koibis/judge.py) is signoff's [[bench]] command at each corner, on $SIGNOFF_NETLIST and
  $SIGNOFF_HEADER. "tables": a 25 mV sweep of the netlist against the sum that an IBIS simulator forms in each
  state, in % of the main table's peak (for 0..Vcc of a driver state, of its peak over 0..Vcc); each [Ramp] against
  the judge's own slope. "playback": every released model and the netlist on the locked loads (R at 2 and 8 times
  the pad's on-resistance, which the judge measures, lumped C, series R-C) and on an open line of Z0 = 3 r_on, both
  edges; delay as flight time, 20-80 edge, levels and overshoot.
- The chosen method is the candidate (full-partition or full-vt) that meets every bound on the most pads, then
  with the least worst-case error (koibis/study.py); signoff/method names it and the run that chose it.

## Results

From the `make study` run named in reports/study.md and in signoff/method (2026-12-20):
- The chosen method is **full-vt**. It meets every bound on sg13g2_IOPadInOut4mA at typ, min and max. It misses
  playback_delay on sg13g2_IOPadOut16mA at every corner (worst 7.67 % at max, 8 r_on to ground, rising; limit 5 %),
  so Out16mA is left out of ibis/ and stands in signoff/pending with those figures. full-partition ([Ramp] only)
  misses delay on both pads (worst 15.7 %).
- faq, faq-corrected, unpartitioned, direct-2vcc, clamps-always and vt-waveforms miss table_current on the I/O pad
  above Vcc; reports/study.md names each miss. The FAQ's Pullup line as written misses by over 120 % of the
  Pullup's peak, and at min its high level settles at -1.6 V, so its falling edges cannot be measured at all.
  On the judge's open line, the variants that do not partition above Vcc also miss playback_overshoot at max.
- The 20-80 edge on the R loads (the stretch row playback_edge_r) misses: 21 % on InOut4mA at max.
- Playback runs 29 to 45 times faster than the netlist on the same loads (core-seconds, same run).

signoff (`make check` of 2026-12-20, the run in this landing's closing note): SIGNOFF PASS on
sg13g2_IOPadInOut4mA at typ, min and max, with the four planted faults caught. Worst figures: table_current
1.17 %, table_ramp 0.034 %, playback_delay 3.15 %, playback_edge 0.71 %, playback_level 0.038 %,
playback_overshoot 0.80 % (limits 2, 2, 5, 5, 2 and 2 %); the stretch row playback_edge_r 21.2 % (limit 5 %).
`signoff run` prints them and keeps them in build/signoff/koibis/report.json.

## Layout

    koibis/     kit.py runner.py sweeps.py measure.py tables.py variants.py ibis_write.py ibis_read.py build.py
                release.py playback.py judge.py study.py report.py cli.py (pads.py, model.py: pads and data types)
    decks/      SPICE deck templates: dc_iv.sp, load.sp, ccomp.sp, op_points.sp, playback.sp
    ibis/       the released IBIS files (made by `koibis release --update`)
    reports/    study.md and its histograms, generated by koibis/report.py
    signoff/    koibis.toml, the locked koibis.limits.toml and loads.toml, pending, left-out, method
    tests/      pytest; tests/faults/*.patch, the planted faults
    docs/       review.md: the design review's findings and what shows each fix holds
    doc/        design_review.rst: the cases of the second review

# koibis

koibis is a Python study of SPICE-to-IBIS methods on the IHP SG13G2 I/O pads, run with ngspice. Its judge is the
transistor netlist. It builds each pad's IBIS tables by the s2ibis FAQ's per-pin plan (question 6) and by its
alternatives, writes one [Model] per file, and says how far each method lies from the netlist.

This landing covers the first two pads, sg13g2_IOPadOut16mA (Output) and sg13g2_IOPadInOut4mA (I/O), at the kit's
three io corners, with the signoff bench "tables". Playback on unseen loads, the other four pads and the CharLib
peer are not built yet; signoff/pending lists every part of the brief that is not.

## The two commands

    make study    # set up, then run the whole study: build every variant, release ibis/, write reports/study.md
    make check    # set up, then the tests, a fresh build of the released set, and signoff run signoff/koibis.toml

Both make a virtual environment in .venv (Python 3.11; numpy, scipy, pandas, matplotlib, pytest) on first use.
`.ci/run` installs what it uses, prints signoff/pending and signoff/left-out, and calls `make check`.

What the project needs on the machine: ngspice 45 on PATH; `$PDK_ROOT` holding the ihp-sg13g2 kit (koibis sets
PDK=ihp-sg13g2 and copies the kit's .spiceinit beside each deck itself); Python 3.11; make and patch; and
**signoff**, the machine's sign-off command. signoff judges what koibis builds; koibis writes none of its checks.
Only the last line `SIGNOFF PASS` of `signoff run signoff/koibis.toml` is signed off. While signoff/pending holds a
row, the last line is `SIGNOFF OPEN` at best, and no release is cut.

Under the two commands: `koibis build | release | judge | study | report` (`.venv/bin/python -m koibis ...`), with
`--pads`, `--variants` and `--jobs` to narrow a run. `koibis release` writes build/release/; only
`koibis release --update` replaces the committed ibis/, so CI's [[rebuilt]] check compares the committed files with
a fresh build and a stale ibis/ fails it.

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
  not an edit of the netlist. Without it ngspice warns of a singular matrix and writes currents that flip sign;
  the run check fails such a run (tests/test_runner.py).
- **darea stand-in.** ngspice 45 aborts every output pad's transient ("Timestep too small" at the gate antenna
  diode) because darea's nbv = 48.9 puts its breakdown edge above 0 V. Transient decks include, ahead of any kit
  model line, a copy of the kit's dantenna made at run time with darea's nbv removed (koibis/kit.py,
  `standin_diodes`); the judge's transient decks do the same. DC decks use the kit's models as they are. The DC
  difference with and without the stand-in, swept from 0 V to Vcc at typ, is in reports/study.md: at most
  3.8 nA in any driver state of the two pads (the `make study` run of 2026-12-20), under 1e-4 % of the state's peak.

Another deviation: IBIS file names are lower case (ibis/sg13g2_iopadout16ma.ibs), as the IBIS specification asks
of [File Name]; the [Component] and [Model] keep the kit's cell name.

## Method

- One voltage grid for all corners: -3.6 V to 7.2 V, 0.1 V steps up to 3.6 V and 0.2 V above (91 rows). Each DC
  sweep is one continuous .dc at 0.1 V over the grid's span (109 points, within the FAQ's 150), and the table keeps
  the grid rows. Vcc-referenced tables (Pullup, POWER Clamp) are swept in table voltage Vcc - Vpad.
- Clamp tables span -3.6..3.6 V. Where a corner's own Vcc is lower, its rows past Vcc have the other clamp's current
  taken out, so that an IBIS simulator adding both clamps counts the off current once.
- Ramp: R_load = 50 ohm to GND (rising) and to Vcc (falling); dV/dt = 0.6 swing / (t80 - t20) between the settled
  levels. C_comp: Im(Y)/(2 pi f) at 10 MHz with the pad at Vcc/2, off state (Output pads: mean of low and high).
- Variants (koibis/variants.py): faq, faq-corrected, unpartitioned, direct-2vcc, clamps-always, full-partition.
  Until playback exists, full-partition is the chosen method and the released set is made by it.
- The judge (koibis/judge.py) is the signoff [[bench]] "tables": a 25 mV sweep of the netlist from
  $SIGNOFF_NETLIST with $SIGNOFF_HEADER, each point off the main table's grid against the sum that an IBIS simulator
  forms in that state. The error is in % of the state's main table peak; at table voltages from 0 to Vcc of a driver
  state, in % of that table's peak over 0..Vcc, so a wrong drive current cannot hide behind the protection current.
  Each [Ramp] entry is held to the judge's own 20-80 slope at half the characteriser's print step.

## Results

signoff, `signoff run signoff/koibis.toml` on 2026-12-20 (the run recorded in the closing note of this landing):
table_current 1.17 % (limit 2 %; worst: sg13g2_IOPadInOut4mA low state at 6.45 V, min corner), table_ramp
0.034 % (limit 2 %); the three planted faults caught. reports/study.md has every variant's worst error per pad and
corner from the `make study` run it names; faq, faq-corrected, unpartitioned, direct-2vcc and clamps-always miss
table_current on the I/O pad above Vcc, full-partition meets it at all three corners.

## Layout

    koibis/     kit.py runner.py sweeps.py tables.py variants.py ibis_write.py ibis_read.py build.py release.py
                judge.py study.py report.py cli.py (pads.py, model.py: the pads and the data that flows)
    decks/      SPICE deck templates: dc_iv.sp, ramp.sp, ccomp.sp, op_points.sp
    ibis/       the released IBIS files (made by `koibis release --update`)
    reports/    study.md, generated by koibis/report.py
    signoff/    koibis.toml, the locked koibis.limits.toml and loads.toml, pending, left-out
    tests/      pytest; tests/faults/*.patch, the planted faults
    docs/       review.md: the design review's findings and what shows each fix holds

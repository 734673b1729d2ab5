# koibis

koibis makes IBIS models of the IHP SG13G2 I/O pads from their transistor netlist, by the per-pin plan of the
s2ibis FAQ (question 6) and by several alternatives to it. Every model is played back in ngspice as a behavioural
driver on loads that no table saw, and the transistor netlist on the same loads is the judge. The study tells you
how far each method's model lies from the netlist, and the method with the least worst-case error that meets every
limit of the specification is released.

## Design

A run goes through the stages below. Every number in a table comes from an ngspice run of the kit's netlist made by
koibis itself, and a failed run gives no number.

| stage | what it does | code |
|---|---|---|
| characterise | DC sweeps of each driver state, edges into R_load and the V-t fixtures with both gates and both lvld_n nets recorded, C_comp from an AC run, Vinl and Vinh from sweeps of the pad with p2c read, for the gate-sliced variant the output stage's currents at eleven gate drives, and for the gate-aware variant the output cells' and gate drivers' current surfaces and charges and the stage's admittance | koibis/sweeps.py, koibis/thresholds.py, koibis/slices.py, koibis/gate_aware.py, koibis/build.py, decks/ |
| tables | the I-V tables of each variant from the same runs | koibis/tables.py, koibis/variants.py, koibis/slices.py |
| write | one IBIS file for each pad and variant, one [Model] in it (gate-sliced: one top [Model] and its scheduled models; gate-aware: an [External Model] and one subcircuit file a corner beside it) | koibis/ibis_write.py, koibis/ibis_format.py, koibis/gate_aware.py |
| release | a plain copy of the chosen method's files into ibis/ | koibis/release.py |
| play back | an IBIS file as an ngspice behavioural driver | koibis/ibis_read.py, koibis/playback.py |
| judge | the model against fresh netlist runs, as a signoff bench | koibis/judge.py, koibis/aware_bench.py |
| study | every pad, corner and variant built and judged in one pool of workers, the method chosen, reports/ written | koibis/study.py, koibis/runner.py, koibis/report.py |
| budget | at typ, the gate slices of each driver pad chosen on training loads, and the error budget on the locked loads: netlist, forced-gate output stage, full-vt, gate-sliced and gate-aware side by side, and the stiff line with the driver off | koibis/budget.py |
| peer | CharLib characterises the five output pads into capacitive loads; the pins' own runs and a post-step write liberty/, one Liberty a corner; OpenSTA reads it beside the playback, and whole flip-flop to pad paths are timed against ngspice | charlib/, koibis/peer.py, koibis/pin_caps.py, koibis/peer_liberty.py, koibis/peer_compare.py, koibis/timed_paths.py, sta/ |

### Pads

| pad | IBIS Model_type | tables | control pins | state |
|---|---|---|---|---|
| sg13g2_IOPadIn | Input | GND Clamp, POWER Clamp | none | released at typ, min and max |
| sg13g2_IOPadOut4mA | Output | Pullup, Pulldown, [Ramp], or slices; an [External Model] | c2p | released at typ, min and max |
| sg13g2_IOPadOut16mA | Output | Pullup, Pulldown, [Ramp], or slices; an [External Model] | c2p | released at typ, min and max |
| sg13g2_IOPadTriOut30mA | 3-state | all four, [Ramp], or clamps and slices; an [External Model] | c2p, c2p_en | released at typ, min and max |
| sg13g2_IOPadInOut4mA | I/O | all four, [Ramp], or clamps and slices; an [External Model] | c2p, c2p_en | released at typ, min and max |
| sg13g2_IOPadInOut30mA | I/O | all four, [Ramp], or clamps and slices; an [External Model] | c2p, c2p_en | released at typ, min and max |

The ports are vss vdd iovss iovdd [p2c] [c2p] [c2p_en] pad, in the kit's order. vdd is the 1.2 V core supply and
iovdd the 3.3 V pad supply, which is Vcc of every IBIS table. A driver has three states. It is low with c2p at 0 V,
high with c2p at vdd, and off with c2p_en at 0 V (c2p_en high enables). p2c is left on its own node, and is read
only by the threshold sweeps. The Results section gives the figures that decide each pad's state.

### Corners

The three IBIS columns are the kit's io Liberty corners. koibis reads the supplies, the temperature, the threshold
percentages and input_voltage(pad) from each Liberty header, and a test holds them equal to the corners of the
locked signoff/koibis.limits.toml. Vmeas is output_threshold_pct_rise of iovdd.

| IBIS column | io Liberty corner | device sections | vdd | iovdd | temperature |
|---|---|---|---|---|---|
| typ | typ_1p2V_3p3V_25C | mos_tt, dio_tt, res_typ | 1.2 V | 3.3 V | 25 C |
| min | slow_1p08V_3p0V_125C | mos_ss, dio_ss, res_typ | 1.08 V | 3.0 V | 125 C |
| max | fast_1p32V_3p6V_m40C | mos_ff, dio_ff, res_typ | 1.32 V | 3.6 V | -40 C |

The MOS sections are those of cornerMOShv and cornerMOSlv. These are the sections that signoff loads for its corners
tt, ss and ff, so the characteriser and the judge see one set of models. The netlist is
`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi`, copied into build/kit/ at run time. No kit file is
committed. It is the kit's schematic netlist with no layout parasitics: it holds the devices and the designed rppd
resistors, and no parasitic C or R. C_comp, the IBIS edges, and the Liberty's tables and pin capacitances therefore
hold none of the pad's wiring capacitance. The kit's laid-out pads carry wiring on the pad net that these models do
not see, so the pad on your chip has more capacitance than C_comp gives.

## Running it

You need two commands. Both set up a virtual environment in .venv on first use.

| command | what it does |
|---|---|
| `make study` | builds every variant of every studied pad at every corner, judges each on tables and playback, chooses the method (signoff/method), releases ibis/, runs the CharLib peer into liberty/, times the whole paths into reports/timed_paths.md, reads liberty/ between its grid points into reports/peer_between.md, sets OpenSTA beside the playback, and writes reports/study.md with its histograms |
| `make check` | refuses an accuracy or fault row in signoff/pending (`koibis pending`), runs the tests, rebuilds the released set into build/release/, runs `signoff run signoff/koibis.toml` with the judge's benches on every core (KOIBIS_JUDGE_JOBS), runs the peer again into build/peer/liberty/ for `signoff run signoff/charlib.toml`, times the whole paths with the committed liberty/ (`koibis paths`, which fails over 10 %), and reads its tables between grid points against the netlist (`koibis between`, which fails over 5 % or 2 ps) |

`.ci/run` installs what it uses, prints signoff/pending and signoff/left-out, and calls `make check`.

The machine must have the tools below. When one is missing, the command stops with one line that names it.

| tool | used for |
|---|---|
| ngspice 45 on PATH | every deck |
| `$PDK_ROOT/ihp-sg13g2` | the netlist, the io Liberty headers, the device models and the kit's .spiceinit |
| Python 3.11, make, patch | the package, the two commands, the planted faults |
| signoff on PATH | the sign-off in `make check` |
| Yosys and OpenSTA (`yosys`, `sta`) on PATH | the mapping of sta/paths.v, the timed paths and the comparison beside the playback |
| pip's access to PyPI | .venv, .venv-readers and .venv-charlib, on first use |

koibis sets PDK=ihp-sg13g2 for each run and copies the kit's .spiceinit beside each deck. The package needs numpy,
matplotlib and Pillow (which writes the histograms as small palette PNGs), and pytest for the tests. scipy and pandas, named by the plan of record, are not installed. The V-t
solve is a 2 by 2 linear system a time point (numpy.linalg.solve), the tables are interpolated linearly as IBIS
does, and the reports are plain Markdown, so neither package would carry any step.

`make test` also sets up two more virtual environments. .venv-readers holds the outside IBIS readers at the
versions pinned in tests/outside_readers/requirements.txt (see "Outside readers" below), and .venv-charlib holds
CharLib and PySpice at the versions pinned in charlib/requirements.txt, which the peer's tests run. Both are kept
apart, so that their packages never change what the study runs with.

Under the two commands you can run the stages yourself (`.venv/bin/python -m koibis COMMAND`).

| command | what it does |
|---|---|
| `koibis build` | characterises pads and writes build/ibis/VARIANT/PAD.ibs |
| `koibis release` | copies the chosen method's files, with any [External Model] subcircuits, to build/release/, and to ibis/ with `--update` |
| `koibis judge tables` or `koibis judge playback` | one signoff bench at the corner that signoff sets |
| `koibis study` | build, release and judge every variant, then `koibis report` |
| `koibis budget` (or `make budget`) | at typ, choose each driver pad's gate slices on the training loads into signoff/gate-slices.toml, and write the error budget to reports/budget.md, gate-aware and the stiff line with the driver off included |
| `koibis report` | reports/study.md and its histograms from build/study/study.json |
| `koibis pending` | reads signoff/pending and fails, printing the row, on an accuracy or fault row or a garbled row |
| `koibis peer` | CharLib on the five output pads at every corner, the pins' own runs and the written liberty/ (`--out` elsewhere, `--written-only` to write it again from build/peer/) |
| `koibis paths` | maps sta/paths.v with Yosys, times each flip-flop to pad path with OpenSTA and with ngspice, and fails when the worst error is over 10 % |
| `koibis between` | reads each delay and transition table of liberty/ between its grid points, and at the points of charlib/between.toml, against the netlist, and fails on a point over 5 % or 2 ps (`--report` writes the markdown) |
| `koibis compare` | OpenSTA on liberty/ beside the chosen method's playback, the netlist and the kit Liberty, into build/peer_compare/ for `koibis report` |
| `koibis standin-netlist PATH` | the io netlist on the darea stand-in, with sub! tied, for signoff's decks of signoff/charlib.toml |

`--pads`, `--variants`, `--chosen` and `--jobs` narrow a build or a study. `koibis release` without `--update` never
touches ibis/, so CI's [[rebuilt]] check compares the committed files with a fresh build and a stale ibis/ fails it.
Long runs print each run as it finishes (runs done of runs planned, and failures by name), each pad as its files
are written, and at the end the core-seconds, the wall time and the share of the cores kept busy. `make check` runs pytest with `-v`, so each test is printed as it finishes.

## Method

### Runs

Each deck is filled from a template under decks/ and run with `ngspice -b` in a folder of its own under build/, with
the kit's .spiceinit beside it, PDK=ihp-sg13g2 and one thread. Runs go to one pool of `--jobs` workers, one run a
worker (koibis/runner.py, Flow). Runs come in groups, and each group's results go to a step of Python that may queue
more groups. In a study, each pad's judge is queued as soon as that pad's files are written, so no stage waits for
another pad. A run fails when ngspice exits non-zero, when its log shows "Timestep too small", a singular matrix, failed
gmin or source stepping, no convergence, a failed measure or an error line, when it shows a redefinition of anything
but the stand-in's dantenna, or when an output file it was asked for is missing. A failed run gives no number.

Runs are bounded by counts, never by seconds. Every deck sets itl1 = 200, itl2 = 100, itl4 = 20, gminsteps = 20 and
srcsteps = 20, and a run that reaches one fails. A deck without the sub! tie is refused before ngspice starts.

### DC sweeps

One voltage grid serves every corner, because an IBIS I-V table has one voltage column for typ, min and max. It runs
from -3.6 V to 7.2 V (-Vcc to 2 Vcc of the highest corner), in 0.1 V steps up to 3.6 V and 0.2 V steps above, 91
rows. It holds 0 V, each corner's Vcc and each corner's point five before Vcc. Each DC sweep is one .dc at 0.1 V over
the grid's span (109 points, within the FAQ's 150, question 5), and the table keeps the grid rows. A swept voltage
must meet its grid voltage within 1 uV. A sweep that misses a grid voltage fails, and that corner's column becomes
NA. The sweep is one continuous .dc rather than fresh operating points, because a fresh operating point above Vcc
fails at the fast corner, while the sweep walks there from the point before. IBIS current is the current into the pad, minus
ngspice's i(Vpad).

Pulldown and GND Clamp are swept in pad voltage. Pullup and POWER Clamp are swept in table voltage Vcc - Vpad, with
the pad at that corner's Vcc less the table voltage. Output pads get no clamp runs (the s2ibis FAQ, question 6,
step 2). A clamp table whose typ column never exceeds 1 uA in magnitude is not written (question 4). Clamp tables
span -3.6 V to 3.6 V. Where a corner's own Vcc is lower, the rows past its Vcc have the other clamp's current taken
out, so that an IBIS simulator adding both clamps counts the off current once.

### Edges and C_comp

The core-side stimulus is an ideal edge of 100 ps from 0 V to vdd at 1 ns. Delays and V-t times count from its 50 %
point. The print step is a hundredth of the pad's expected edge, and the stop time is a whole number of print steps
past 12 edges. ngspice 45 can end a transient with "Timestep too small" exactly at its stop time when the last step
is a sliver, and a whole number of steps avoids that.

- [Ramp]: R_load = 50 ohm, to GND for the rising edge and to Vcc for the falling edge. dV/dt is 0.6 of the swing
  between the two settled levels over t80 - t20.
- V-t waveforms: each edge into 50 ohm to GND and 50 ohm to Vcc, four waveforms with V_fixture and R_fixture only
  (the SpiTran notes, VT-1 and VT-2 pages). Each table holds at most 150 rows placed along the curve.
- Both gates (xpad.ngate and xpad.pgate) are written beside the pad in these four fixture runs, and for the
  gate-aware variant both level shifters' lvld_n too. A netlist without these nets fails the run.
- C_comp: Im(Y)/(2 pi f) at 10 MHz with the pad at Vcc/2, in the off state, or the mean of low and high on an Output
  pad. Every variant but gate-sliced and gate-aware uses this C_comp. The 30 mA pads' expected edge is 1 ns and the others' 0.5 ns. At min the
  30 mA pads take about 1.1 ns from 20 to 80 % into 50 ohm, so a 0.5 ns window would end before they settle.

### Receiver thresholds

Vinl and Vinh of the Input and I/O pads are measured, per corner, with the driver off. A rising .dc sweep of the pad
and a falling one, 0 V to Vcc in 25 mV steps, place the crossings coarsely. p2c turns over within about 1 mV of pad
voltage (two plain inverters, sg13g2_LevelDown, with no hysteresis), so a second pair of sweeps, 1 mV apart and
within 150 points, runs from 50 mV below the lower coarse value to 50 mV above the higher one. Each starts outside
any hysteresis window, so its first operating point is unambiguous. Vinh is the pad voltage at which p2c reaches
90 % of vdd on the rising sweep, and Vinl the one at which it falls to 10 % on the falling sweep, linear between the
two bracketing points (koibis/thresholds.py, decks/thresholds.sp). The kit Liberty's input_voltage(pad) gives the
rails (vil 0 V, vih 3.3 V), not thresholds, so it is not used for them.

### Variants

All variants are made from the same runs. Partitioning takes the written clamp current out of the driver table
where the clamp conducts, so that an IBIS simulator, which adds the clamps in every state, counts it once. "Below
0 V" and "above Vcc" are in each table's own voltage. For the Pullup, whose voltage is Vcc - Vpad, below 0 V is the
pad above Vcc.

| variant | partitioning | Pulldown and Pullup above Vcc | edges |
|---|---|---|---|
| faq | below 0 V | the FAQ's line through the point at Vcc and the point five before, for the Pullup too taken from the Pulldown table, as the FAQ writes it | [Ramp] |
| faq-corrected | below 0 V | the same line through each table's own two points | [Ramp] |
| unpartitioned | none | as faq-corrected | [Ramp] |
| direct-2vcc | below 0 V | simulated, the clamp current kept in | [Ramp] |
| clamps-always | below 0 V | as faq-corrected, with clamp tables written even under 1 uA | [Ramp] |
| full-partition | below 0 V and above Vcc | simulated, less exactly the written clamps that an IBIS simulator adds there | [Ramp] |
| vt-waveforms | below 0 V | as faq-corrected | [Ramp] and four V-t waveforms |
| full-vt | as full-partition | as full-partition | [Ramp] and four V-t waveforms |

| gate-sliced | the first slice of each device less the stage with both gates off | slices of the output stage as simulated | [Ramp] of the pad, and a [Ramp] and delays for each slice |
| gate-aware | as full-vt in its native tables | as full-vt | as full-vt, and an [External Model] subcircuit whose gates move with the pad |

Output pads keep Pullup and Pulldown as simulated over the whole grid, with nothing subtracted or extrapolated, so
every variant but gate-sliced gives an Output pad the same tables. On the Input pad, which has no driver,
gate-sliced and gate-aware are made as full-partition.

### Gate slices

A Pulldown table times Kd(t) assumes that the device's current keeps one shape as the gate rises, which it does
not: at part gate drive a MOSFET saturates at a lower Vds. On Out16mA's light loads this puts full-vt's rising
delay 7 % late. The gate-sliced variant keeps to IBIS keywords and gives the current its gate voltage back.

koibis/slices.py cuts the pad's output stage out of the netlist copy at run time: every instance of the pad's
.subckt that touches c2p or c2p_en (the gate drivers) goes, every other stays (the output devices' clamp cells, the
DCN and DCP diodes, and sg13g2_LevelDown on an I/O pad), and ngate and pgate become ports. A .dc of the stage at 11
drives of one gate (0, 0.1 to 1 of Vcc), the other gate off, gives the surface I(Vg, Vpad) of each device at each
corner (decks/surface.sp). With N slices a device, slice k of the Pulldown is the surface at drive k/N less the
surface at drive (k-1)/N, and the Pullup likewise. A slice must carry its current with its device, and a slice
that comes out negative by more than 1 nA fails with the cell, the gate levels and the voltage.

| part | what it holds |
|---|---|
| top [Model] | C_comp, GND Clamp and POWER Clamp of the stage with both gates forced off (on Output pads too), the pad's own [Ramp] (which the tables bench judges, and which a simulator that follows [Driver Schedule] does not use), Vmeas and the other subparameters, and [Driver Schedule] |
| each slice | a [Model] of Model_type Open_sink (one Pulldown slice) or Open_source (one Pullup slice), its own [Ramp], and the top's C_comp line and ranges |
| delays | Rise_on_dly and Fall_on_dly, the times from the stimulus at which the fixture's gate waveform crosses the slice's first level; both off delays NA |
| [Ramp] of a slice | dt = 0.6 of the time the gate takes from the slice's first level to its last, so the slice switches linearly between the two crossings |

The rail levels are timed 1 % of Vcc inside the rail, since a gate reaches its rail only in the limit. A slice
switches on over the gate interval it covers, so the slices' sum at any time is the surface at that time's gate
voltage, linear between drives. An off delay in IBIS is a second transition back against the edge (the IBIS forum's
sample "Pchan 0 10n NA NA"), so both off delays are NA (design review R11).

[Driver Schedule] holds one delay for every corner, while the gates cross their levels about 1.8 times later at min
than at typ. Each corner therefore has a set of slices of its own, named by the corner (sg13g2_IOPadOut4mA_pd3_min).
A set carries current in its own corner's column and 0 in the other two, and switches at its own corner's
crossings, so a simulator that reads one column sees one set switch (design review I9.1). The top model's GND
Clamp and POWER Clamp carry every current that does not depend on the gates. On Out16mA low at 6.6 V that is
83.3 mA of the netlist's 111.5 mA (design review R10).

Three choices are made on the study's own training loads, never on signoff/loads.toml, by `koibis budget` at typ,
and written to signoff/gate-slices.toml with the run that made them. They are N (2, 5 or 10), the fixture whose
gate waveforms time each edge (50 ohm to GND or to Vcc, the [Ramp] fixtures, so the model sees no R but R_load),
and the C_comp rule (the output stage with its gates held off, measured by AC at Vcc/2 like the pad's, or the
whole pad's C_comp). Both rules are measured, and neither is tuned on a load. The candidate with the least worst
delay error over the training loads wins, each edge taking its own better fixture, then the least 20-80 error on the
C loads, then fewer slices. `koibis build` refuses to make a gate-sliced model of a pad that the file does not list.

### Gate-aware subcircuits

The gate-sliced variant still times its slices by the gate waveforms of one fixture, while the pad's own swing
pulls the gates of the large output devices through their drain-gate capacitance, on and off. On the 30 mA pads
that put the falling delay into light R loads 7.3 % early, and the off-state overshoot on the stiff line 2.44 % off
(the gates are pulled to -0.47 V and 3.95 V, which cuts the output devices' backward conduction by about 20 %). No
IBIS keyword follows a gate. The gate-aware variant therefore keeps a complete full-vt model in its [Model] and adds
an [External Model] (Language SPICE) whose subcircuit holds the gate drivers and the output stage as tables, one file
a corner, written beside the .ibs (ibis/sg13g2_iopadtriout30ma_typ.sp). A simulator without [External Model] uses
the native full-vt tables.

The subcircuit is written for ngspice, not for the Berkeley SPICE 3F5 that the IBIS specification's "Language SPICE"
names (design review R19): it uses B-sources with pwl() and tanh(), and Q= capacitors. No device model of the kit
enters it. Its ports are A_signal (the pad), A_pdref (the reference of every table) and my_drive and my_enable,
which the D_to_A lines drive from D_drive and D_enable with 0 to 1 V in 100 ps. An Output pad has no my_enable.

| part | what it holds | from which run (decks/) |
|---|---|---|
| lvld_n of each level shifter | a state that moves along the recorded edges of lvld_n from wherever it stands, toward the level that D_drive asks for while D_enable is high, and toward the disabled level otherwise (ngate's shifter high, pgate's low) | the [Ramp] fixture runs, which record both lvld_n nets |
| gate drivers | the inverter's current into its gate, I(lvld_n, gate), over 11 lvld_n levels and a gate axis of -1 V to Vcc + 1 V, and its output charge as a Q= table | gate_cell.sp and gate_charge.sp on the inverter cut from the kit's level shifter |
| output cells | each cell's current into the pad, I(gate, pad), over 15 gate levels from -1 V to Vcc + 1 V and the pad from -3.6 to 7.2 V at every corner, its gate's DC current, and its gate and pad charges as Q= tables | gate_cell.sp and gate_charge.sp on the clamp cell (sg13g2_Clamp_N8N8D, for example) |
| GND Clamp and POWER Clamp | the stage's current with both gates held off less both cells' surfaces at the off gate levels, so the cells' backward conduction is held once, in the cells | surface.sp on the stage, gates at 0 and Vcc |
| C_comp | the stage's admittance with its gates held, less the cells' pad capacitance, as a capacitance and two branches behind series resistances | admittance.sp, 1 MHz to 10 GHz |

Each surface is bilinear: a sum over the levels of a hat of the first voltage, 1 at its level and 0 at its
neighbours, times a pwl() of the second. The hats are flat past the end levels, because a pwl() runs on its end
slope past its last point (a three-point hat gave a weight of -5.4 at 0 V, design review R18). Each current row
keeps the points that restore it within 0.1 % of the table's peak. A charge table keeps every point, since
thinning bounds the charge and not its slope.

A charge comes from the AC runs of its cell: at every gate level and pad bias (0.3 V apart) the cell is driven at
the gate and then at the pad, and the four capacitances are integrated, along the pad at the first gate level and
then along the gate. The gates stay live in the off state, held at their disabled levels by the drivers' own
tables, so the stiff line pulls them as it pulls the netlist's.

The pad's capacitance lies largely behind the ESD diodes' series resistance (the kit's diodes carry rs, several
kilohm at the DCN and DCP diodes' area), so it fades above about 1 GHz. Out4mA's stage shows 106 fF at 10 MHz, 75
fF at 1 GHz and 19 fF at 10 GHz at typ (its AC run of the `make study` run started 2026-12-20 22:19 UTC, kept as
tests/cases/stage_admittance.txt). A C_comp taken at 10 MHz put gate-aware's Out4mA edges 4 to 7 % late into R loads in a
probe of 2026-12-20 21:35 UTC, not committed (design review I17.1).
The residual network is fitted to the stage's admittance over the AC run (the worst misfit must be under 5 % of the
stage's admittance), which holds the diodes' charge behind their resistance, measured, never fitted on loads.

The lvld_n state follows the recorded shape by its rate: at each level the state moves at the rate that the
recorded edge had there, so an edge cut short turns back from where it stands, and a pulse shorter than the edge
leaves the state part way (design review R16). The edge's delay is held in its lead-in, the first 2 % of its swing
at one rate, set so that the state crosses half its swing when the recording did. D_drive and D_enable are read
through a smooth step 0.1 V wide, so that a time step of 20 ps cannot move an edge by more than about 1 ps.

### IBIS files

Each file holds one [Component] with one signal pin and one [Model] named after the kit's cell. A gate-aware file
adds an [External Model] block at the end of its [Model]: Language SPICE, a Corner line a corner naming its .sp file
and circuit, the Ports line and a D_to_A line for D_drive (and D_enable) at each corner. A left-out corner has no
Corner line and no .sp file. The reader resolves each Corner line to the file beside the IBIS file, and refuses a
missing file, a corner without its line, a circuit whose ports differ from the Ports line, and [Notes] that do not
name ngspice. A gate-sliced file
is the one exception to one model a file (design review R12). Its [Model] named after the cell is the top model,
which the pin uses and which holds [Driver Schedule] after its [Ramp], and its scheduled [Model]s follow it, 2N for
each corner. The top model holds no [Pulldown] or [Pullup] of its own. File names are lower
case (ibis/sg13g2_iopadinout4ma.ibs), as the IBIS specification asks of [File Name]. [Package] has zero R, L and C,
because the die alone is studied. IBIS min is the slow corner and max the fast one, so the min temperature is 125 C.
Rref is 50 ohm to Vref = Vcc/2 with Cref = 0, and Vmeas comes from the Liberty header.

Each file is an IBIS 6.0 file and a pure function of its runs, so a rebuild gives the same bytes and a diff of ibis/
shows only what the data changed. Every number is written in E notation with six decimals (1.234560e-03), or NA.
There is no date. The last three [Notes] are the writer's own, "Variant: ", "Corners: " (each column's Liberty
corner, Vcc and temperature) and "Command: ". The writer refuses what the IBIS specification or the project's reader
would refuse.

| Model_type | Enable | Vinl, Vinh | Vmeas, Vref, Rref, Cref | Pulldown, Pullup, [Ramp] | V-t waveforms |
|---|---|---|---|---|---|
| Input | no | yes | no | never | never |
| Output | no | no | yes | required, or slices under [Driver Schedule] with the top's [Ramp] | allowed |
| 3-state | Active-High | no | yes | required, or slices under [Driver Schedule] with the top's [Ramp] | allowed |
| I/O | Active-High | yes | yes | required, or slices under [Driver Schedule] with the top's [Ramp] | allowed |

C_comp is written twice. The C_comp line holds typ's own value, the smallest of the three under min and the
largest under max, as the IBIS specification rules. [C Comp Corner], right after it, holds each corner's own value
by column, and a simulator that reads it uses it in place of the C_comp line. The playback and the judge use
[C Comp Corner]. Vinl and Vinh in [Model] are typ's, and [Model Spec] has a Vinl and a Vinh row by corner.
[IBIS Ver] is 6.0, the first version that the sources read here show defining [C Comp Corner] (the IBIS forum's
ibis-macro thread "C_comp, C_comp_*, C_comp*, [C Comp Corner]", September 2015, quotes its IBIS 6.0 text).

Every Model_type may hold GND Clamp and POWER Clamp. [Rising Waveform] and [Falling Waveform] come after [Ramp], all
rising ones first. Each holds R_fixture, V_fixture, V_fixture_min and V_fixture_max, then rows of time and the three
voltages, starting at time 0. A min or max column is all numbers or all NA.

| limit | value | source |
|---|---|---|
| line length | 120 characters | the IBIS specification |
| rows of an I-V table | 100 | the IBIS specification |
| [Model] name and file base name | 40 characters | the IBIS specification |
| rows of a V-t table | 150 | koibis |
| V-t tables of a model | 100 | koibis |

The reader (koibis/ibis_read.py) knows exactly the subset of IBIS 6.0 that the writer writes, in the writer's order,
and refuses anything else with the file's name and line number. This covers an unknown keyword, a garbled number,
NA in a typ cell, voltages that do not ascend, a [Model Spec] typ that differs from [Model], a C_comp line that is
not the range of [C Comp Corner], Vinl not under Vinh, a missing required keyword and text after [End]. In a
gate-sliced file it also refuses a scheduled [Model] that [Driver Schedule] does not name, a name with no [Model],
a delay that is negative, garbled or of four NA, and a scheduled model with anything but its one table and [Ramp],
or with a C_comp line or ranges other than the top's. Numbers take E notation or one scale letter, then optionally the unit (1.5m is
1.5e-3, 3.3V is 3.3, 1e-3m is an error). The shared limits, keyword names and number format are in
koibis/ibis_format.py.

### Playback

The reader turns a [Model] into an ngspice subcircuit (decks/playback.sp) that drives this current into the pad.

    I(pad) = Ku(t) Ipu(Vcc - V) + Kd(t) Ipd(V) + Ipc(Vcc - V) + Igc(V) + C_comp dV/dt

The I-V tables are pwl() functions of B-sources, linear between points and with the end slope beyond them, as the
IBIS specification has a simulator do. Ku and Kd are linear over dt/0.6 from the stimulus for a [Ramp] model. For a
V-t model they are solved at each time point from the two fixtures' waveforms of the edge and held at their end
values after the table. A settled Ku or Kd farther than 0.1 from 0 or 1 is an error, because the I-V tables do not
fit the waveforms then. On a receiver load Ku and Kd are 0, the driver off, and the load's own source drives the
pad. An Input model is its clamps and C_comp alone.

A model with an [External Model] is played back as its subcircuit of that corner, read from the file beside the
IBIS file. D_drive switches at the stimulus through its D_to_A line (0 to 1 V in 100 ps), D_enable is high on a
driver's load and low on a receiver load, where the load's own source drives the pad. These runs use ngspice's gear
integration, because trapezoidal integration stopped with "Timestep too small" on 2 of the 336 gate-aware runs of
the `make study` run started 2026-12-20 22:06 UTC, and gear ran both. Each released file's [Notes] asks its user to
simulate the subcircuits with gear too.

A model with [Driver Schedule] is played back as the sum of its scheduled models, each scaled by a K of its own,
plus the top model's clamps and C_comp. On a rising edge a scheduled model makes its rising transition at
Rise_on_dly and a falling one at Rise_off_dly, on a falling edge its falling transition at Fall_on_dly and a rising
one at Fall_off_dly. Each transition runs linearly over the model's own [Ramp] dt/0.6. For an Open_sink model the
rising transition turns its Pulldown off, for an Open_source model it turns its Pullup on. The state before an edge
is the one the other edge leaves. A scheduled table that carries no current in the played column is left out of
the deck, which leaves the current unchanged.

### Judge

The judge is signoff's [[bench]] command at each corner. It reads the netlist from $SIGNOFF_NETLIST and the models
from $SIGNOFF_HEADER. Its decks tie sub! and its transient decks include the darea stand-in ahead of the header, the
two stated exceptions. It fails when a file's [Voltage Range] or [Temperature Range] differs from signoff's corner,
and when nothing released can be judged. It reads each pad's ports from the netlist's .subckt line and sets c2p and
c2p_en itself (c2p carries the data, a high c2p_en enables), so a wrong control level in the characteriser shows
as an error and is never judged the same way.

| figure | what is compared | divided by | limit |
|---|---|---|---|
| table_current | the sum an IBIS simulator forms in each state (low: Pulldown and both clamps, high: Pullup and both clamps, off: both clamps) against a 25 mV sweep of the netlist, at points off the table's grid. A gate-sliced model's Pulldown and Pullup are the sums of their slices, never one slice alone | the peak of the state's main table, and for a driver state from 0 V to Vcc the peak over 0..Vcc | 2 % |
| table_ramp | each [Ramp] dV/dt against the judge's own 20-80 slope into the file's R_load | the netlist's slope | 2 % |
| playback_delay | flight time to Vmeas, the delay into the load less the delay into the reference load | the netlist's delay into the load, at least 40 ps | 5 % |
| playback_edge | 20-80 time on the lumped C and series R-C loads | the netlist's, at least 40 ps | 5 % |
| playback_edge_r | 20-80 time on the R loads, a stretch row that gates nothing | the netlist's, at least 40 ps | 5 % |
| playback_level | each settled level | the swing, Vcc | 2 % |
| playback_overshoot | the excursion beyond the settled level | the swing, Vcc | 2 % |

The playback loads are those of the locked signoff/loads.toml. They are R to ground and R to Vcc at 2 and 8 times
the pad's own on-resistance (measured by the judge at Vcc/2), lumped C of 5 and 20 pF, and series R-C of 33 ohm with
10 pF and 22 ohm with 20 pF. A load within 10 % of a fixture's R fails the bench. Every driver also drives line_3ron,
an open-ended line of Z0 = 3 r_on and 1 ns, built as a 40-section L-C ladder, where a linear driver's first reflection
overshoots most. Its 20-80 time is a staircase of round trips and is not compared. ngspice's lossless T element ended netlist runs with
"Timestep too small" on these pads, so the line is a ladder.

On a driver the pad holds the rail, so that line rings only about 0.3 V past it, where the clamps carry
microamperes. The clamps are judged where they work on a second line, line_stiff. A source of 10 ohm with an edge
of 0.5 ns from 0 V to Vcc drives a 50 ohm, 1 ns ladder into the pad, so that the pad rings past both rails. The
Input pad gets it, and so do the 3-state and I/O pads with the driver off. The bench fails when the netlist's
excursion past a rail on it stays under 0.6 V, since the load would then not reach the clamps. The Input pad is
also driven through 25 and 100 ohm from a 0.5 ns edge (src_25 and src_100 of signoff/loads.toml). On these receiver
loads the delay runs from the source's 50 % point to the pad crossing Vcc/2, with no reference load, and the pad
must be settled up to the source's start.

Both lines are loads of the locked signoff/loads.toml, of the kinds open-line (z0_r_on, td) and stiff-line (z0, td,
source_r, edge), and the judge keeps none of their values itself. The reader refuses, naming the load, an unknown
kind, a missing or extra key, and a value that is zero, negative, not finite, a bool or a string. A driver pad
without an open-line, or a pad with clamps without a stiff-line, fails the bench.

An [External Model] is judged on its subcircuit as well as on its native tables. In each state the bench sweeps the
subcircuit over the same span as the netlist's sweep of that state (decks/external_dc.sp), and its error counts in
table_current. It then reads every written surface between its points: each output cell and each gate driver is
swept in the netlist at the middle of every gate interval and every 0.1 V pad interval (the last one included) and
0.1 V past the gate axes' ends, and the written surface is evaluated there term by term, every hat by its own
pwl() as ngspice does. Those errors, in % of the surface's peak, count in table_current too. Each charge table's
slope is read at one AC point of its cell (the middle of the intervals nearest Vcc/2). The bench prints these with
its findings, and the study holds them to 10 % of the netlist's capacitance when it chooses the method, a bound of
koibis's own that the specification has no row for. The bench never stops on them, since signoff then gets no
figure at all.

Levels, crossings and edges are read between the two settled levels, the same way for the netlist and for a model.
A waveform that has not settled, or that never crosses a level, is an error and never a zero. When the study plays
back a variant that cannot be played back or measured on a load, it records the model by name and counts it as a
miss of every playback figure there. Run as a signoff bench, such a model fails the bench.

### Choosing and releasing the method

The chosen method is the candidate (full-partition, full-vt, gate-sliced or gate-aware) that meets every limit on the most pads,
and then has the least worst-case error. The study writes it to signoff/method with the run that chose it. `koibis release` copies
that method's file for each pad on the cell list of signoff/koibis.toml, with NA only in the columns of the pad and
corner pairs in signoff/left-out (one `PAD COLUMN REASON` a line). typ is never NA, so a pad that misses at typ leaves
the cell list instead. Any other NA, such as that of a failed min or max run, stops the release, so a missing corner
is either fixed or listed, never shipped unseen. The release is made aside and moved into build/release/ whole.

### The CharLib peer

CharLib 1.0.0 characterises the five output pads (sg13g2_IOPadOut4mA, Out16mA, TriOut30mA, InOut4mA and InOut30mA,
the last three enabled) as a peer of the IBIS methods, and OpenSTA reads what it writes. It runs from .venv-charlib,
a virtual environment of its own made from charlib/requirements.txt, because CharLib pins numpy below 2.

| step | what it does | code |
|---|---|---|
| wrap | each pad in a one-supply subcircuit: VDD is iovdd, vdd comes from a .param of the corner, A scaled from 0..iovdd onto c2p 0..vdd, c2p_en tied high, p2c left open | charlib/wrappers.sp, charlib/config.yml |
| characterise | one CharLib process a pad and corner at most `--jobs` at once, each single-threaded, 17 ngspice runs a pad and corner (one AC run, two edges at two input transitions into four loads), merged into one raw library a corner | koibis/peer.py, charlib/run_peer.py, charlib/pyspice_measures.py |
| measure the pins | c2p and c2p_en as charge over swing in a transient (a 0.125 ns ramp, the pad into 1 pF, the mean of both edges); the three-state pad with its driver off (c2p_en low) at iovdd/2 in an AC run at 1 MHz | koibis/pin_caps.py, decks/pin_charge.sp, decks/pin_cap.sp |
| write | the raw library renamed to the kit's cells and pins, index_1 rescaled, the kit's pins added, into liberty/sg13g2_io_peer_CORNER.lib | koibis/peer_liberty.py |

The loads are 1 pF, 2 pF and the playback's lumped C values of signoff/loads.toml (5 and 20 pF), and the input
transitions 0.1 and 0.5 ns. The 2 pF column is there for the 30 mA pads' rising transition, which bends between 1 and
5 pF. Without it, a straight line between those columns lies up to 5.39 % under the netlist at max (InOut30mA at 2 pF
and 0.1 ns, in a `koibis between` run started 2026-12-21 09:19 UTC that read the 1, 5 and 20 pF library at seven
points an interval). The written Liberty takes the kit io Liberty's thresholds: delay at 50 %, slew from 10 % to 90 %.
CharLib's input ramp spans 0 to 100 % of the value it is given, so the run gives it 0.125 and 0.625 ns and the
post-step writes index_1 as 0.8 times CharLib's value. Each file's comment says so. The wrapper feeds c2p's current
back into A, scaled by iovdd/vdd, so CharLib's own AC run sees c2p, and the post-step then writes the pins'
measured capacitances in its place.

PyPI's PySpice 1.5 does not read .meas results back into the analysis, and it fails every run on the notes that
ngspice prints to its error output. charlib/pyspice_measures.py reads each measure from ngspice's output, counts the
runs against a limit of 17 a pad and corner, and judges each run with koibis's own log check. Every CharLib process
works in a folder that holds the kit's .spiceinit, and its models list carries the darea stand-in ahead of the kit's
model lines, as every other transient deck does.

The written cells have the kit's pins (design review R24): c2p, pad with function "c2p", and on TriOut30mA and the
I/O pads c2p_en and three_state "!c2p_en" on pad, with the pad's driver-off capacitance. The I/O pads' pad is inout,
and p2c is an output with function "pad". Their pg_pin groups and voltage_map follow the kit's io Liberty. The c2p_en
to pad arcs and the pad to p2c arcs are not characterised (the wrapper ties c2p_en high and leaves p2c open), and
each such pin says so in a comment.

signoff/charlib.toml judges the written Liberty with signoff (kind models, one library a corner). Its decks simulate
the kit's io netlist with the darea stand-in and sub! tied, written by `koibis standin-netlist` into build/peer/,
because ngspice 45 aborts the output pads' transients on the kit's darea and the InOut pads' operating point at max
on the floating sub!. CI runs the peer again into build/peer/liberty/, and signoff's [[rebuilt]] compares it with
the committed liberty/.

Whole timed paths (koibis/timed_paths.py, sta/paths.v, sta/map.tcl, sta/paths.tcl, decks/timed_path.sp) check the
written Liberty in use. A flip-flop written as RTL clocks data into c2p of each output pad, and Yosys maps it with
the kit's standard-cell Liberty and the written pad Liberty (sg13g2_dfrbpq_1, and sg13g2_tiehi cells for c2p_en and
the reset). OpenSTA times the clock to each pad output into 1, 5 and 20 pF, and one ngspice run of the same path
(the standard cells' and the pad's netlists at that corner, the same C and clock transition) is the reference. The
worst error over pads, loads, edges and corners is printed with its run, and `koibis paths` fails over 10 %.

The tables between their grid points (koibis/peer_between.py, charlib/between.toml) are held to the netlist, since
signoff's arcs check reads one point between grid points a table. For each pad, corner and delay or transition
table, `koibis between` reads every load interval at a quarter, a half and three quarters of its width at both input
transitions, every transition interval at its middle at each load, and the points that charlib/between.toml lists.
Each reference is one ngspice run of the pad's netlist into the lumped C, c2p ramped linearly with that input
transition, the deck that `koibis compare` also runs. A point fails beyond 5 % of the netlist's figure or 2 ps,
whichever is larger. `make check` reads the committed liberty/ so, and `make study` writes reports/peer_between.md.

OpenSTA beside the playback (koibis/peer_compare.py, sta/transition.tcl) sets, for each pad and corner at the
playback's lumped C and the peer's input transitions, four figures side by side in reports/study.md: CharLib
through OpenSTA, the chosen method's playback, the netlist (c2p ramped with that transition) and the kit io Liberty's
table, each in the Liberty's thresholds. It also gives the median error of the peer's tables against the kit's,
which signoff's reference check does not compute for the io cells (see Signoff).

## The study and its reports

`koibis study` runs the judge's own code on every variant at every corner, on the kit's netlist and the kit's model
sections, so that a variant signoff never sees is measured the same way. Every stage and pad runs in one pool, and
models of one pad share the judge's netlist runs wherever their decks are the same. The study prints its
core-seconds, its wall time and the share of the cores it kept busy, and reports/study.md repeats them. Its results go to build/study/study.json,
and `koibis report` turns them into reports/study.md and two histograms. study.md names the run that made it and
must not be edited by hand. Its section on the charge tables gives each gate-aware model's worst AC point against
the 10 % that the study holds them to.

The histograms show the spread of each variant's errors (reports/study_by_method.png) and each pad's
(reports/study_by_pad.png), with every corner, load and edge pooled. Each has one panel for each judged figure, in
the order table current, [Ramp] dV/dt, delay, 20-80 edge on the C and series R-C loads, 20-80 edge on the R loads,
level and overshoot.

- The x axis gives the error in % of what the figure is divided by, and the y axis counts the judged points of one
  group (state sweeps, [Ramp] entries or load edges). Both are logarithmic.
- The dashed line is the specification's limit, named in the legend. On the R loads it is the stretch limit, which
  gates nothing.
- Bins are five to a decade and shared by the groups of a panel, with a bin edge on the limit. Errors more than
  three decades under the limit, zeros among them, are counted in the first bin.
- Groups whose errors are identical in a panel are drawn once and named together (for example
  faq = faq-corrected). The legend counts the load edges on which a model could not be played back, which are not
  drawn.

## Results

These figures come from the `make study` run started 2026-12-21 01:54 UTC, named in reports/study.md (the run of
2026-12-20 22:19 UTC gave the same error figures), the `make budget` run of reports/budget.md, and the `make check`
run of this landing's closing note. reports/study.md has every variant, pad and corner.

| pad | delay | 20-80 edge | overshoot | verdict |
|---|---|---|---|---|
| sg13g2_IOPadIn | 2.66 % at min (src_100, rising) | 1.51 % at min (src_100, rising) | 0.52 % at min (line_stiff, falling) | released at typ, min and max |
| sg13g2_IOPadOut4mA | 0.70 % at typ (line_3ron, rising) | 0.34 % at max (rc_33_10p, rising) | 0.64 % at max (line_3ron, falling) | released at typ, min and max |
| sg13g2_IOPadOut16mA | 1.32 % at typ (line_3ron, falling) | 0.53 % at min (c_5p, rising) | 0.23 % at max (line_3ron, rising) | released at typ, min and max |
| sg13g2_IOPadTriOut30mA | 0.89 % at typ (line_stiff, rising) | 0.96 % at min (c_5p, rising) | 0.37 % at min (line_stiff, falling) | released at typ, min and max |
| sg13g2_IOPadInOut4mA | 1.12 % at max (rc_33_10p, falling) | 0.32 % at max (rc_33_10p, rising) | 1.11 % at min (line_stiff, falling) | released at typ, min and max |
| sg13g2_IOPadInOut30mA | 0.89 % at typ (line_stiff, rising) | 0.93 % at min (c_5p, rising) | 0.39 % at min (line_stiff, falling) | released at typ, min and max |

The table gives the worst playback figures of gate-aware, the chosen method, whose limits are 5 % (delay and edge)
and 2 % (overshoot). gate-aware meets every limit on every pad at every corner, and its worst figure against its
limit is table_current, 1.47 % of the nmos cell's peak, read 0.1 V past the gate axis's lower end (-1.1 V, the pad
at -3.25 V, TriOut30mA at max, with the same share on every pad, since the cells are arrays of one device). Its
native full-vt tables' worst is 1.17 % (InOut4mA low at min, 6.45 V), and its worst charge table misses its AC
point by 1.14 % (Out4mA's pgate Cgg at min). The 20-80 edge on R loads, a stretch row, is 5.86 % at worst (InOut4mA
at min, r_gnd_2ron, falling), against 17.16 % for gate-sliced.

The other candidates meet every limit on fewer pads: gate-sliced on the Input pad and InOut4mA (worst delay 7.37 %,
TriOut30mA at typ, r_vcc_8ron, falling), full-vt on the same two (worst 20-80 edge 10.50 %, TriOut30mA at min),
full-partition on the Input pad alone (worst delay 20.56 %). faq, faq-corrected, unpartitioned, direct-2vcc,
clamps-always and vt-waveforms miss table_current on the I/O and 3-state pads above Vcc. On the Input pad every
variant gives the same model, and all meet.

The start rule of every transient deck (see "Deviations from the kit") moved no figure of gate-sliced, the chosen
method then, by more than 0.008 percentage points. You can see that by comparing build/study/study.json of two `make study` runs of the
same kit, one on the tree before the rule (started 2026-12-20 20:13 UTC on 5 cores, whose reports matched the
committed ones of 18:29 UTC in every error figure) and one after it (20:21 UTC, and again at 20:43 UTC with the same
figures). Of the 11,178 figures, the 11,121 that both runs measured moved by 0.008 points at most (edge_r of
gate-sliced on InOut4mA at max, 3.689 % to 3.681 %), and no worst figure of any variant but faq moved at two
decimals. The released InOut4mA file moved only in the max column's Rise_on_dly of its Pullup slices, by 0.2 fs. The
other 57 figures belong to faq at min, whose falling edges on InOut4mA, TriOut30mA and InOut30mA could not be played
back before. faq's high state at min has three operating points (InOut4mA at -1.597 V, -0.05 V and 2.999 V, the
30 mA pads at -1.707 V, -0.05 V and 2.999 V), because the FAQ's line above Vcc, as the FAQ writes it, turns the
Pullup's current round in the table voltages past Vcc. The direct Newton solve used to land on the lowest, and the
falling edge then never crossed Vmeas. Gmin stepping from the initial guess lands on 2.999 V, so faq now misses at
min by its figures (delay 17.79 % and edge up to 11.54 % on the 30 mA pads) instead of by an edge that could not be
played. faq-corrected has the one operating point at 2.999 V. The file itself still admits the other two, so which
level an IBIS simulator starts faq at depends on how it solves the operating point.

### The CharLib peer, OpenSTA and the timed paths

These figures come from the runs of 2026-12-21 in the tree: `make signoff-peer` started 09:29 UTC (the peer into
build/peer/liberty/, against which the committed liberty/ passed signoff's rebuilt check, then `signoff run
signoff/charlib.toml`), `koibis paths` at 09:32 UTC (reports/timed_paths.md), `koibis compare` at 09:36 UTC (the
peer's part of reports/study.md) and `koibis between` at 09:37 UTC (reports/peer_between.md), unless a line names
another run.

The peer took 395 core-s in about 61 s of wall time on 8 jobs, against the plan's 15 minutes on 8 cores: CharLib's 15
processes (255 ngspice runs) 215 core-s in 35 s, and the pins' 33 runs 180 core-s in 26 s. CharLib's delay and 10-90
transition of Out4mA into 5 pF at 0.1 ns lie within 0.08 % of a direct deck of the project's own at typ and min
(a helper's check, 2026-12-21 00:55 UTC).

| pin (fF) | typ | min | max | measured as |
|---|---|---|---|---|
| c2p of Out4mA and Out16mA | 40.36 | 38.34 | 42.67 | charge over swing |
| c2p of TriOut30mA and the I/O pads | 33.25 | 31.54 | 35.16 | charge over swing |
| c2p_en | 27.09 | 25.79 | 28.44 | charge over swing |
| pad of TriOut30mA, driver off | 211.38 | 221.93 | 201.59 | AC at iovdd/2 |
| pad of InOut4mA, driver off | 122.04 | 126.37 | 117.29 | AC at iovdd/2 |
| pad of InOut30mA, driver off | 227.53 | 237.89 | 217.95 | AC at iovdd/2 |

| check | figure |
|---|---|
| signoff arcs (each delay and slew table at one grid point and one point between grid points, the pins' charge, leakage, energy) | 138 of 138 items pass |
| signoff liberty (OpenSTA, Yosys, pins, conditions, senses) | 57 of 57 items pass |
| signoff faults (edges swapped, pin capacitance in fF) | 2 of 2 caught |
| signoff logic | 12 of 21 items pass; the 9 items liberty/pad of the three-state pads stand open under tool: rows |
| signoff reference | N/A; the own median against the kit io Liberty stands in: 7.14 % at typ, 7.32 % at min, 6.78 % at max, the worst 14.70 % (120 points a corner; 40 more, at 20 pF, lie beyond the kit's last load) |
| whole timed paths, OpenSTA's arrival against ngspice (5 pads, 3 corners, 1, 5 and 20 pF, both edges) | -3.66 to +5.42 %, the worst InOut4mA at max into 1 pF, falling (limit 10 %); reports/timed_paths.md |
| each delay and transition table between its grid points against the netlist (5 pads, 3 corners, 1324 points) | -1.74 to +2.58 %, the worst TriOut30mA at min, fall_transition at 0.5 ns and 8.75 pF (limit 5 % or 2 ps); reports/peer_between.md |
| CharLib through OpenSTA against the netlist at the playback's 5 and 20 pF, Out4mA and Out16mA | delay within 0.12 %, transition within 0.08 % |
| the same on TriOut30mA and the I/O pads, at 5 and 20 pF only | delay 0.40 to 1.76 % slow, transition 0.58 to 2.81 % slow (1.55 to 2.81 % at 5 pF, 0.58 to 1.01 % at 20 pF), because OpenSTA adds the pad pin's own capacitance to the load (W15). That share grows as the load shrinks: InOut4mA's 0.12 pF is 12 % of 1 pF, and no run here compares OpenSTA's transition below 5 pF |
| gate-aware's playback against the netlist at 0.1 ns | delay -0.82 to +0.15 %, transition -0.15 to +1.25 % |
| the same at 0.5 ns | delay down to -11.2 % (Out16mA at max, 5 pF, rising): the playback's stimulus is the study's 0.08 ns edge, so it lacks the share of the slower c2p edge |
| the kit io Liberty's tables against the netlist, at the same C and transition | delay +1.9 to +12.2 % (median 7.4 %), transition -2.1 to +5.8 % |

reports/study.md sets the four columns side by side for each pad and corner, and reports/timed_paths.md lists
every path.

### The error budget

The table gives, at typ, the light loads (8 r_on) where full-vt misses most and where the pad's own output stage
misses most, from reports/budget.md. The forced-gate column is the pad's output stage, its gate drivers taken out,
with both gates forced along the waveforms recorded on the [Ramp]'s fixture. It is what any model timed by the
gates on a fixture can do at best, so its error is the share of the pad itself: its gates feel the load through the
drain-gate capacitance, and on the light loads they move another way than on the fixture. full-vt's error beyond
that share is the recipe's, the assumption that the device's current is a factor of time times one I-V curve.
gate-aware lets the gates move, so it is bound by neither share. Delay errors are those of the flight time, in % of
the netlist's delay into the load.

| pad | load and edge | netlist delay (ps) | full-vt (%) | forced-gate output stage (%) | gate-sliced (%) | gate-aware (%) |
|---|---|---|---|---|---|---|
| sg13g2_IOPadOut4mA | r_vcc_8ron, rising | 782 | 4.39 | 1.44 | 3.38 | 0.24 |
| sg13g2_IOPadOut4mA | r_vcc_8ron, falling | 727 | 1.61 | 3.08 | 0.71 | 0.04 |
| sg13g2_IOPadOut16mA | r_gnd_8ron, rising | 1111 | 7.20 | 2.24 | 5.27 | 0.31 |
| sg13g2_IOPadOut16mA | r_vcc_8ron, falling | 1018 | 2.85 | 6.89 | 1.69 | 0.22 |
| sg13g2_IOPadTriOut30mA | r_vcc_8ron, falling | 1449 | 7.00 | 6.99 | 7.36 | 0.20 |
| sg13g2_IOPadInOut4mA | r_vcc_8ron, rising | 841 | 2.35 | 1.29 | 2.84 | 0.30 |
| sg13g2_IOPadInOut4mA | r_vcc_8ron, falling | 815 | 1.41 | 2.13 | 1.41 | 0.18 |
| sg13g2_IOPadInOut30mA | r_vcc_8ron, falling | 1450 | 6.94 | 6.93 | 7.29 | 0.20 |

On the 30 mA pads' falling edge the whole error of the models timed by a fixture is the pad's own: the forced-gate
stage misses by 6.99 and 6.93 %, as much as full-vt and gate-sliced. gate-aware misses by 0.20 %. The same cause
shows with the driver off, on the stiff line. Overshoot errors in % of Vcc:

| pad | edge | netlist overshoot (mV) | stage, gates held off (%) | full-vt (%) | gate-sliced (%) | gate-aware (%) |
|---|---|---|---|---|---|---|
| sg13g2_IOPadTriOut30mA | rising | 1282 | 1.93 | 1.82 | 1.82 | 0.31 |
| sg13g2_IOPadTriOut30mA | falling | 1602 | 2.61 | 2.44 | 2.44 | 0.02 |
| sg13g2_IOPadInOut4mA | rising | 1888 | 0.40 | 0.12 | 0.12 | 0.82 |
| sg13g2_IOPadInOut4mA | falling | 2080 | 0.06 | 0.30 | 0.30 | 1.02 |
| sg13g2_IOPadInOut30mA | rising | 1281 | 1.93 | 1.81 | 1.81 | 0.31 |
| sg13g2_IOPadInOut30mA | falling | 1601 | 2.62 | 2.42 | 2.42 | 0.02 |

Holding the stage's gates off by ideal sources misses as much as the static tables do, so the 30 mA pads' miss is
the gates' own movement. On InOut4mA, whose gates are pulled little, gate-aware misses by 0.8 to 1.0 %, more than
the tables, within the 2 % limit.

`koibis budget` ran 1926 runs, 1438 core-s in 203 s of wall time on 8 cores, 89 % busy, over its 3 minutes (run
started 2026-12-20 22:27 UTC, with the gate-aware column and the stiff line). Its choices of gate slices are the
same as in its run of 20:37 UTC: 5 slices a device for the 4 mA pads and Out16mA and 10 for the 30 mA pads, the
rising edge timed on 50 ohm to GND for every pad, the falling edge on 50 ohm to Vcc (50 ohm to GND on Out4mA), and
the stage's capacitance for every pad but Out16mA.

### Receiver thresholds, time and speed

On line_stiff the netlist goes 1.1 to 2.5 V past the rails (the 30 mA pads least), well over the 0.6 V floor, so the
clamps are judged where they conduct. The receiver thresholds are the same on the three pads with p2c, since they
share sg13g2_LevelDown and the pad is held by a source.

| corner | Vinl | Vinh |
|---|---|---|
| typ | 0.5880 V | 0.5897 V |
| min | 0.5600 V | 0.5613 V |
| max | 0.6128 V | 0.6148 V |

The study ran 4358 runs in one pool: 2772 core-s in 397 s of wall time on 8 cores, 87 % busy (run started
2026-12-21 01:54 UTC, with a helper's ngspice runs on the machine for part of it; the run of 2026-12-20 22:19 UTC
took 2490 core-s in 354 s alone), over the plan's 5 minutes. Characterisation takes 1.8 to 51.8 core-s a pad and
corner (budget 60), the gate-aware runs included (InOut30mA at typ the most). Playback runs 7.3 to 82 times faster
than the netlist on the same loads for every variant but gate-aware, in core-seconds of the same run. gate-aware's
subcircuit runs only 1.41 to 4.71 times faster on the driver pads (Out4mA the least, the 30 mA pads the most),
under the budget of 10 times, and the Input pad misses it narrowly too (7.32 to 10.96, under 10 for 26 of its 30
variant and corner pairs), because its netlist is small (two diodes, a resistor and two inverters) and both runs
are mostly the 40 sections of line_stiff. Both stand in signoff/pending, and design review W14 gives the ways to a
faster subcircuit that a helper measured. The speed ratios and core-seconds move from run to run with the machine's
load, while every error figure is repeatable.

| gate-aware runs of a pad and corner | core-s |
|---|---|
| sg13g2_IOPadOut4mA | 7 to 9 |
| sg13g2_IOPadTriOut30mA | 17 to 21 |

The table gives the cost of the gate-aware runs alone (the cells' surfaces and charges, the drivers' surfaces and
charges, the stage with its gates off and its admittance), measured on Out4mA and TriOut30mA at every corner before
the variant joined every study run, in the probe runs of 2026-12-20 21:20 to 21:40 UTC with tenths of Vcc on every
gate axis. Their playback then ran 0.7 to 2.4 times (Out4mA) and 1.7 to 6.2 times (TriOut30mA) faster than the
netlist on the locked loads.

signoff's figures on the released set (all six pads at typ, min and max, by gate-aware), with the six signoff
faults caught, from the `.ci/run` on a clean clone at commit ac2c714 (started 2026-12-21 02:24 UTC). That run took
25 minutes on 8 cores, of which signoff's spec rows took 248 s and its six faults 579 s, each fault rebuilding the
released set with 4 jobs. The peer's part of it (a fresh peer run of 432 core-s in about 70 s, `signoff run
signoff/charlib.toml` with its two faults in 79 s, and the timed paths in 92 s) gave the figures of the section
above.

| figure | worst | limit | verdict |
|---|---|---|---|
| table_current | 1.47 % | 2 % | pass |
| table_ramp | 0.046 % | 2 % | pass |
| playback_delay | 2.66 % | 5 % | pass |
| playback_edge | 1.51 % | 5 % | pass |
| playback_level | 0.22 % | 2 % | pass |
| playback_overshoot | 1.11 % | 2 % | pass |
| playback_edge_r | 5.86 % | 5 % | stretch row, listed in signoff/pending |

## Signoff

signoff, the machine's sign-off command, judges what koibis builds, and koibis writes none of its checks. Only the
last line `SIGNOFF PASS` of `signoff run signoff/koibis.toml` is signed off, and no release is cut while
signoff/pending holds a row. signoff prints a verdict for each check, not the figures. You find the figures of the
last run in build/signoff/koibis/spec/table.md (each row's worst, least and greatest over the corners) and in
build/signoff/koibis/report.json under "figures". Each bench's log, with every judged point, is
build/signoff/koibis/spec/BENCH/CORNER/command.log.

signoff/pending is the one list of what is not met. It is the locked list narrowed to the parts open now, and each
row names the part, its measured error and the run that made it. An accuracy row (NAME:spec, NAME:arcs,
NAME:reference) or a planted fault (NAME:faults) never stands there: `koibis pending` fails `make check` before any
test runs when one does. A pad or corner that misses is left out of ibis/ and listed by name instead. The rows that
signoff's models page allows for a cell or corner left out of a written Liberty (NAME:liberty:CELL/CORNER/present,
NAME:liberty:CORNER/present) pass. The lock check compares signoff/koibis.limits.toml and signoff/loads.toml with ../shared/lock. In a clone
that has no ../shared beside it, the check prints `N/A lock` because there is nothing to compare with. CI's clone has
../shared beside it, so the lock is compared there.

signoff/charlib.toml signs off the peer's Liberty. Its corners are the same three, written in the file itself, since
the lock holds no limits file for the peer. signoff reads each library with OpenSTA and Yosys, checks its pins,
conditions and senses, simulates each delay and slew table at one grid point and one point between grid points
(within 5 % or 2 ps), the pins' charge over swing and the leakage, and plants two faults of the post-step. The
project's own `koibis between` reads every interval of those tables against the netlist to the same bound; The
CharLib peer gives the points it reads. Two of signoff's checks cannot serve the pads, and each stands in
signoff/pending with a reason that starts with 'tool:', beside the own check that stands in:

| signoff check | what it does on the pads | own check in its place |
|---|---|---|
| logic, item liberty/pad of TriOut30mA, InOut4mA and InOut30mA | with c2p_en low it pulls the pad to each rail through a pull sized for a step, which moves a pin of tens of fF; the pad's own 0.12 to 0.24 pF ends the step at 2.28 to 3.09 V and 0.27 to 1.15 V (driven high and low) | tests/test_three_state_pull.py: with the driver off the pad follows the same pull to within 1 % of each rail, and its time constant gives the written capacitance within 4 % |
| reference | prints N/A at every corner ("the kit ships none of its cells"), though the kit's io Liberty holds all five cells at those corners | the median error against the kit io Liberty's tables in reports/study.md |

`signoff run signoff/charlib.toml` therefore ends in SIGNOFF OPEN, not PASS, and the peer's Liberty is not signed
off while those rows stand.

## Outside readers

Every released file is also read by IBIS readers that koibis did not write, each at a pinned version in
.venv-readers. tests/test_outside_readers.py runs tests/outside_readers/read_ibis.py under that environment once
for each reader and file, and compares what the reader gives with koibis's own reader, table by table, column by
column and row by row, to the written precision (half a unit in the seventh significant digit). NA must be NA on
both sides. pyibis-ami's parser is the second parser of the project.

| reader | version | what is compared | what it passes over |
|---|---|---|---|
| ecdtools | 0.7.0 | Model_type, every I-V table, [Ramp], the C_comp line, the V-t waveforms, [Voltage Range], [Temperature Range] | [Model Spec], [C Comp Corner], [Driver Schedule], [External Model] |
| pyibis-ami (pyibisami.ibis.parser) | 10.1.0 | Model_type, every I-V table, [Ramp] (as one dV/dt), C_comp, [Voltage Range], [Temperature Range] | [Model Spec], [C Comp Corner], the V-t waveforms, [External Model] |
| pybis2spice | 1.3.0rc13 | nothing, since it does not import here | everything |

The released driver files are gate-aware: the pad's [Model] is a complete full-vt model, and its [External Model]
block follows the waveforms. Both readers that import read every released file, pass over the block and agree with
koibis in every compared part, so a tool built on them gets the native full-vt model and not the subcircuit. No
reader here plays an [External Model]. pyibis-ami takes a bracket that stands first on a line of [Notes] for a
keyword and ends the file there (IBIS puts a keyword in column 1, as KiCad's IBIS parser quotes the
specification), so the writer never starts a line of a note with a bracket.

The test also writes two made-up gate-sliced files, one for an Output pad and one for an I/O pad with two slices a
device, and holds each reader to the same outcome on them as it had on the gate-sliced release. ecdtools reads
them, passes over [Driver Schedule] and gives each scheduled model as an Open_sink or Open_source [Model], which
agree with koibis's reader, but keeps none of the delays, so a tool built on it cannot put the driver together.
pyibis-ami fails every Output and I/O [Model] that lacks [Pulldown] or [Pullup], which IBIS allows in a [Model] that
holds a [Driver Schedule], as the IBIS forum's reflector thread "Sticky problem in [Driver Schedule]" (April 2003)
reports the specification, which was not itself read here. read_ibis.py takes the failed check from the parser's
DEBUG log (`Missing I-V curves!`).

pybis2spice does not import under Python 3.11, with the message
`SyntaxError: f-string: expecting '}' (data_model.py, line 168)`. Its data_model module needs Python 3.12 although
it declares 3.10, so the reader is at fault, not the files. tests/outside_readers/refusals.toml records each
refusal with its message and reason, under the released file's name or, for a made-up file, under
gate-sliced/sg13g2_iopadout16ma.ibs and gate-sliced/sg13g2_iopadinout30ma.ibs. The test fails on a refusal that the
list does not hold and on a listed one that no longer happens. A reader that starts to give [Driver Schedule] also
fails the test, and its delays must then be compared with koibis's.

Note that none of these readers applies [C Comp Corner] or the per-corner Vinl and Vinh of [Model Spec]. A tool
built on them simulates the min corner with the smallest C_comp of the three and the max corner with the largest,
as the C_comp line says, and takes Vinl and Vinh from the [Model] lines (typ). ecdtools labels the [Temperature
Range] columns the other way round (min -40 C) and reads a file cut off in the middle without complaint. The
comparison with koibis's reader catches such a file.

## Deviations from the kit

Two faults of the kit are worked round in the open. Neither edits the netlist.

- **Floating sub!** The rppd resistor of sg13g2_SecondaryProtection has its body on sub!, which nothing drives.
  Without a tie ngspice warns of a singular matrix and writes currents that flip sign from point to point. Every
  deck, the characteriser's and the judge's, ties it with `.global sub!` and `vsub sub! 0 0`.
- **darea stand-in.** ngspice 45 aborts every output pad's transient with "Timestep too small" at the gate antenna
  diode, because darea's nbv = 48.9 puts its breakdown edge above 0 V. Transient decks include, ahead of any kit
  model line, a copy of the kit's dantenna made at run time with darea's nbv removed (koibis/kit.py). DC decks use the
  kit's models as they are. reports/study.md gives the DC difference with and without the stand-in, from 0 V to Vcc
  at typ. It is at most 3.8 nA in any driver state of the two pads, under 1e-4 % of the state's peak.

signoff's own decks of signoff/charlib.toml meet both faults too, since they load the kit's model sections ahead of
the cell's netlist. They are given the netlist that CharLib characterised, written at run time by `koibis
standin-netlist`: the kit's io netlist with every dantenna instance on a renamed dantenna_standin (a stand-in under
the kit's own name would be ignored after the kit's), and sub! tied to 0 V.

Every transient deck (decks/load.sp, decks/receiver.sp, decks/playback.sp, decks/pin_charge.sp and
decks/timed_path.sp) starts its operating point with `.option noopiter`, so ngspice goes straight to gmin stepping
from its initial guess. ngspice's first direct Newton
solve diverged to NaN on sg13g2_IOPadInOut4mA at max into 1520 to 1800 ohm to Vcc (a load that a random draw found,
kept in tests/cases/drawn_load_inout4ma_max.toml). The spice3 gmin and source stepping that the decks' gminsteps and
srcsteps select go on from the failed solve's node voltages and do not reset them, so they failed too. A run that
fails is never retried with other options. On 8 r_on the netlist's waveform moves by at most 3.2 uV with the rule.

The plan's ramp.sp and vt_fixture.sp are one template, decks/load.sp, with the 50 ohm fixture as its load. The
playback deck sets `rshunt=1e12`, because at its first operating point the pwl() slopes sit on a breakpoint and a
capacitive load then left the pad node singular.

## Tests

`make test` runs pytest with `-v` (about 2 minutes on 8 cores). Most tests are short and run no simulator. The others run
one pad at one corner for a second or two. tests/test_simulated.py compares each figure that signoff does not
re-simulate (the sign of IBIS current, C_comp and its order in the file, the [Ramp] slope, a min-corner point above
Vcc, full-partition above Vcc) with a hand calculation or a second simulation, tightly enough to catch a factor of 2, a swapped edge or a
flipped sense of current. tests/test_faults.py holds each planted fault's patch to applying to the tree as it is, so
that a patch broken by an edit shows before signoff's faults check runs it. tests/test_thresholds.py holds Vinl and
Vinh to fresh operating points of p2c 20 mV on each side, and tests/test_receiver_loads.py holds the bench to
failing when the netlist's excursion on line_stiff is 0.59 V. tests/test_drawn_load.py runs the drawn load of
tests/cases/drawn_load_inout4ma_max.toml as the judge plans it, and holds the same deck without the start rule to
failing, so that the case stays a real one. tests/test_pending.py holds `koibis pending` to failing on each kind of
accuracy or fault row (spec, arcs, reference, faults, for any configuration and by wildcard) and on garbled rows.

tests/test_gate_aware.py builds the gate-aware parts of InOut4mA at typ once (about 40 s on 2 cores) and holds them
to second simulations: the residual C_comp network against the stage's AC runs at 10 MHz and 1 GHz, a two-edge
D_drive pattern settling at each rail, the off state on the stiff line against the netlist held off (within 2 % of
Vcc), the clamps against the netlist's off-state operating points at -1 V and Vcc + 1 V (and the cells counted
twice missing by far more), each charge table against its AC point (and one doubled missing), the written surface
as ngspice evaluates it against the Python reading off the grid, in the last interval and past the flat ends, and
the hat fault caught by the bench's points. A D_drive pulse shorter than the pad's edge into 20 pF is printed beside
the netlist's, not gated. tests/test_external_model_io.py holds the [External Model] block to a round trip and each
refusal of the writer, the reader and the release. tests/test_study.py holds the study's choice to that charge
bound, just past it and just under it, with the candidates in both orders.

The peer's tests: tests/test_peer_run.py holds CharLib's measure read-back and run count (a failed or missing
measure fails, the count stops one past its limit) and runs the read-back through PySpice in .venv-charlib.
tests/test_peer_liberty.py holds the post-step: index_1 rescaled both ways round, a rename target that is not a kit
pad, a missing table, a three-state pad pin without its enable and a garbled line each fail, and the pins' charge
and the driver-off AC capacitance are held to hand calculations and to a fresh run each. tests/test_peer_written.py
holds the cells and corners that a charlib:liberty row leaves out of liberty/. tests/test_three_state_pull.py stands
in for signoff's logic item on the three-state pads (see Signoff). tests/test_yosys_map.py fails on a Yosys error and
on any cell left unmapped, with designs of its own that leave one. tests/test_timed_paths.py holds the reader of
OpenSTA's paths, the 10 % limit just past and just under, the worst picked in both orders, and one path's delay
against a direct ngspice deck of the pad (within 3 %, where a swapped edge is off by 4.5 to 6.8 %).
tests/test_peer_between.py holds the bench's case file (each garbled or missing key fails), the points in the last
interval of both axes, the bound just past and just under 5 % and 2 ps, the worst picked in both orders, a table read
by hand, and the committed max library with its 2 pF column dropped missing TriOut30mA's rising transition at
2.5 pF and 0.1 ns by over 5 %, where the committed library holds the same netlist run. tests/test_peer_compare.py
holds OpenSTA's reader, the bilinear interpolation off the grid, in the last interval and in both axes and beyond the
table, the kit median, and the side-by-side transition against a direct deck.

Inputs that koibis writes itself for its tests (IBIS texts, sweep outputs, decks, logs, the drawn load) are files in
tests/cases/, named by what they hold. Files taken from elsewhere would go in tests/fixtures/, and there are none.

The planted faults are patches in tests/faults/, each applied by signoff to a copy of the project. Each must turn
its row from pass to fail.

| fault | caught by |
|---|---|
| partitioning skipped in every candidate for the chosen method (gate-sliced: each device's first slice keeps the current of the stage with both gates off; gate-aware: its full-vt tables below 0 V, and its subcircuit's clamps keep the output cells' current) | table_current |
| rise and fall [Ramp] swapped on sg13g2_IOPadOut16mA and sg13g2_IOPadInOut4mA | table_ramp |
| amperes written as milliamperes | table_current |
| gate length of the final pulldown devices doubled in the characteriser's copy of the netlist | table_current |
| the enable of sg13g2_IOPadTriOut30mA held inverted in the characteriser, so its off-state sweeps run with the driver enabled | table_current |
| one hat weight of the gate-aware surfaces wrong (tests/faults/hat_weight_wrong.patch) | table_current, through the bench's points between the surfaces' levels |
| the peer's post-step writes each rising table under its falling name and back (signoff/charlib.toml) | arcs |
| the peer's post-step writes each pin capacitance in fF under the library's pF (signoff/charlib.toml) | arcs |

tests/test_faults.py also applies the enable fault to a copy, builds TriOut30mA there as full-vt and judges its
tables with the unpatched judge at typ: the clamp tables then carry the enabled driver's current (over 1 mA at
Vcc/2). tests/test_gate_aware.py applies the hat fault to a copy of koibis/gate_aware.py and shows the bench's
points catching it, and ngspice's own evaluation of the same faulty surface agreeing.

## Layout

| folder | contents |
|---|---|
| koibis/ | the package: kit.py, pads.py, model.py, runner.py, sweeps.py, thresholds.py, measure.py, tables.py, variants.py, slices.py, gate_aware.py, ibis_format.py, ibis_write.py, ibis_read.py, build.py, release.py, playback.py, aware_bench.py, judge.py, study.py, budget.py, report.py, pending.py, liberty.py, peer.py, pin_caps.py, peer_liberty.py, peer_compare.py, peer_between.py, timed_paths.py, options.py, cli.py |
| decks/ | SPICE deck templates: dc_iv.sp, load.sp, ccomp.sp, op_points.sp, thresholds.sp, receiver.sp, surface.sp, gate_cell.sp, gate_charge.sp, admittance.sp, playback.sp, external_dc.sp, pin_cap.sp, pin_charge.sp, timed_path.sp |
| charlib/ | CharLib's configuration, the one-supply wrappers, the run script and PySpice's measure read-back, the pinned packages of .venv-charlib, and between.toml (the points that `koibis between` reads) |
| liberty/ | the peer's Liberty, one file a corner, written by `koibis peer` (koibis/peer_liberty.py) |
| sta/ | the timed paths' design (paths.v), its Yosys script (map.tcl) and the OpenSTA scripts (paths.tcl, transition.tcl) |
| ibis/ | the released IBIS files and their [External Model] subcircuits, one .sp a pad and corner, written by `koibis release --update` |
| reports/ | study.md and its histograms, generated by koibis/report.py, budget.md, generated by koibis/budget.py, timed_paths.md, generated by koibis/timed_paths.py, and peer_between.md, generated by koibis/peer_between.py |
| signoff/ | koibis.toml, charlib.toml, the locked koibis.limits.toml and loads.toml, pending, left-out, method, gate-slices.toml (written by `koibis budget`) |
| tests/ | pytest, tests/cases/ (test inputs that koibis writes itself), tests/faults/*.patch (the planted faults) and tests/outside_readers/ (the readers' pins, script and list of refusals) |
| doc/ | design_review.rst, the review table: each finding's failing case, severity, fix and covering test or run |

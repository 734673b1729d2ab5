koibis: cases of the second design review
==========================================

The cases of issue 5, found by reading the plan and the specification, each with the shortest run that shows it
and what was done. The review table of the whole project is docs/review.md.

1. A halved drive current passes table_current
----------------------------------------------

Held. Output pads keep their protection current in the Pulldown and Pullup above Vcc, and the judge divided
every error by the table's peak, which the protection sets: 36 to 40 mA for the I/O pad's low state at 7.2 V
against a drive of about 4 mA (reports/study.md, direct-2vcc). A Pulldown halved between 0 V and Vcc then
read about 1 %. Fixed in the judge: points between 0 V and Vcc of a driver state are divided by the main table's
peak over 0..Vcc. tests/test_judge_math.py holds a halved Pulldown to over 20 %. The playback half, a settled Ku
or Kd far from 0 or 1, is a rule for the playback bench and stands in signoff/pending until it is built.

2. A failed min or max run ships as NA
--------------------------------------

Held for the plan as written: release copied any file, and the judge had nothing to compare an NA with. Fixed:
release and judge refuse NA in any table, [Ramp] entry or C_comp unless signoff/left-out names the pad and corner
(tests/test_release.py, tests/test_judge.py).

3. No playback load can cause overshoot
---------------------------------------

Held by reading the locked loads: R to a rail, lumped C, series R-C and a source resistor settle without ringing,
so the overshoot row can only read near 0. Not built yet: playback comes with the next issue. The rule, an
open-ended line of an impedance well above the pad's on-resistance among the judged loads, the Input pad driven
through a line, and the netlist's excursion required to reach the clamps, stands in the koibis:spec:playback_*
row of signoff/pending. Not simulated in this landing.

4. The rebuilt check compares two fresh outputs
-----------------------------------------------

Held for the plan as written. Fixed: ``koibis release`` writes build/release/ only, and ibis/ changes only with
``--update``, which ``make study`` and the planted faults' builds use and ``make check`` never does.

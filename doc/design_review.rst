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
peak over 0..Vcc. tests/test_judge_math.py holds a halved Pulldown to over 20 %. The playback half is fixed too:
the V-t solve fails a settled Ku or Kd farther than 0.1 from 0 or 1 (tests/test_playback.py).

2. A failed min or max run ships as NA
--------------------------------------

Held for the plan as written: release copied any file, and the judge had nothing to compare an NA with. Fixed:
release and judge refuse NA in any table, [Ramp] entry or C_comp unless signoff/left-out names the pad and corner
(tests/test_release.py, tests/test_judge.py).

3. No playback load can cause overshoot
---------------------------------------

Held by reading the locked loads: R to a rail, lumped C, series R-C and a source resistor settle without ringing,
so the overshoot row could only read near 0. Fixed in part: the judge adds an open-ended line of Z0 = 3 r_on and
1 ns beside the locked loads, and gates delay, levels and overshoot on it. A driver whose own on-resistance feeds
a line overshoots by at most about Vcc/8 (3 r_on is where that peak falls); the netlist went 0.27 to 0.37 V beyond
the rail on it (reports/study.md has the run), where the released clamp tables carry a few uA at most (5 uA for the POWER Clamp 0.35 V past Vcc at min). So the line tests the
overshoot figure but does not reach the clamps; the Input pad driven through a line from a stiff source would.
That rule stands in the brief:pad:sg13g2_IOPadIn/* row of signoff/pending until the Input pad is built.

4. The rebuilt check compares two fresh outputs
-----------------------------------------------

Held for the plan as written. Fixed: ``koibis release`` writes build/release/ only, and ibis/ changes only with
``--update``, which ``make study`` and the planted faults' builds use and ``make check`` never does.

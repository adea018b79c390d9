..
   ------------------------------------------------------------------
    runs.rst   record of the CI runs of powtank
   ------------------------------------------------------------------

=====================
powtank CI run record
=====================

Every run below is a fresh-clone ``.ci/run`` on 8 cores with an empty
HOME: the netlists and the drawn core built from source, ``make test``,
and ``signoff run`` of signoff/pa_core.toml and signoff/powtank.toml side
by side. The README gives the figures of the last run only. Section 2
gives the ``--release`` runs.

1. CI runs
==========

The table lists each run with its commit, its time by the clock and its
outcome. Figures of earlier designs are in the commits named.

.. list-table::
   :header-rows: 1

   * - Commit
     - Date
     - Time
     - Outcome and change
   * - 1e8abbd
     - 2026-12-23
     - 30 min 24 s
     - exit 0, pa_core PASS, powtank OPEN; the model, the measure tests
       and the circuit faults added; the three parts one after another
   * - f3b871e
     - 2026-12-23
     - 29 min 27 s
     - same outcome, with the three parts side by side
   * - e837f83
     - 2026-12-23
     - 30 min 50 s
     - same outcome; powtank alone took 30 min 39 s
   * - 76d111a
     - 2026-12-23
     - not kept
     - pa_core FAIL: the tests and pa_core at nice 10 starved the core
       bench past its 10-minute limit, because signoff times a bench by
       the clock; the lower priority was dropped
   * - 398832f
     - 2026-12-23
     - 26 min 14 s
     - exit 0, 246 passed and 1 expected failure, pa_core PASS, powtank
       OPEN (18 of 22 spec rows, goals met, faults 2 of 2); the pa bench
       settles for 30 cycles in place of 50
   * - d204b05
     - 2026-12-23
     - 24 min 7 s
     - same outcome, after the waveform plots were redrawn
   * - 68b0f7d
     - 2026-12-24
     - 35 min 29 s
     - exit 0, but over 30 minutes with the soft start
   * - 213c036
     - 2026-12-24
     - 38 min 25 s
     - exit 0, over 30 minutes
   * - 4702550
     - 2026-12-24
     - 27 min 1 s
     - exit 0, 273 passed and 1 expected failure, pa_core PASS, powtank
       OPEN (21 of 26 spec items, faults 2 of 2); the step settings of
       doc/failures.rst, note 27
   * - 520f219
     - 2026-12-24
     - 26 min 45 s
     - same outcome and the same figures as 4702550
   * - 90454b3
     - 2026-12-24
     - 26 min 27 s
     - exit 0, 283 passed and 1 expected failure, pa_core PASS (core_pout
       8.35 dBm at ss_hot), powtank OPEN (22 of 26 spec items, goals met,
       faults 2 of 2); the stage re-centred by the transistor search and
       the core redrawn; drain efficiency met at every corner
   * - cde34e7
     - 2026-12-24
     - 25 min 52 s
     - exit 0, 273 passed and 1 expected failure, pa_core PASS, powtank
       OPEN (22 of 26 spec items, faults 2 of 2); the model reads the
       network through ngspice; every figure of signoff's values equal to
       those of 90454b3
   * - 74139d4
     - 2026-12-24
     - 31 min 31 s
     - exit 0, pa_core PASS, powtank OPEN, every figure of signoff's
       values equal to those of cde34e7, but over 30 minutes: every check
       ran slower than in the run of cde34e7 (DRC 70 against 52 s, the
       powtank spec check 1647 against 1338 s) with the same decks and
       nothing else of the project running
   * - 74139d4, again
     - 2026-12-24
     - 25 min 50 s
     - exit 0, pa_core PASS, powtank OPEN, the same figures; the same
       commit in time on a second fresh clone
   * - 0b21185
     - 2026-12-25
     - 23 min 56 s
     - exit 0, 283 passed and 1 expected failure, pa_core PASS (core_pout
       8.18 dBm at ss_hot), powtank OPEN (24 of 28 spec items, goals met,
       faults 2 of 2); every supply through the chip's routing, the IP's
       own decoupling, X of +4 ohm, ripple rows, and out_of_reach records
       on three own rows. The idle deck's time-out was raised from 2 to 6
       minutes and the release deck's from 20 to 30, after a whole
       ``signoff run`` beside other runs of the same design timed the
       idle deck out at tt; in this run the release deck at ff_hot with
       vdd25 at 2.6 V was the longest job, about 15 minutes
   * - dbef510
     - 2026-12-25
     - 24 min 34 s
     - exit 0, 283 passed and 1 expected failure, pa_core PASS, powtank
       OPEN (24 of 28 spec items, faults 2 of 2); the records of 0b21185
       and its release runs, with every figure of signoff's values equal
       to those of 0b21185
   * - 61bca4c
     - 2026-12-25
     - 30 min 9 s
     - exit 0, pa_core PASS, powtank OPEN, every figure of signoff's
       values equal to those of 0b21185, but over 30 minutes: every
       check ran slower than in the run of dbef510 (DRC 23 against 22 s,
       the powtank spec check 1630 against 1328 s, its faults 170
       against 136 s) with the same decks and nothing else of the
       project running
   * - eca078b
     - 2026-12-25
     - 30 min 30 s
     - exit 0, 283 passed and 1 expected failure, pa_core PASS (core_pout
       8.18 dBm at ss_hot), powtank OPEN (24 of 28 spec items, goals met,
       faults 2 of 2); the release bench's pd pulse case and shunt, and
       the predriver's pd_slow lift (doc/failures.rst, note 34). The
       powtank spec check took 1568 s and its faults 249 s, over the
       30-minute aim by 30 s
   * - 9cb6b9d
     - 2026-12-25
     - 21 min 47 s
     - exit 0, 291 passed and 1 expected failure, pa_core PASS (core_pout
       8.38 dBm at ss_hot), powtank OPEN (25 of 29 spec items, goals met,
       faults 2 of 2); the settled bench and its row, and C2 taking the
       match's series arm (doc/failures.rst, note 35). The powtank spec
       check took 1127 s and its faults 172 s, with the settled bench's
       five runs added, while one settled run of the previous design
       finished beside it
   * - 63530e7
     - 2026-12-25
     - 23 min 20 s
     - exit 0, 291 passed and 1 expected failure, pa_core PASS, powtank
       OPEN (25 of 29 spec items, goals met, faults 2 of 2); the records
       of 9cb6b9d, the datasheet's packet rules and a clean-up of the
       network reader, with all 140 figures of signoff's values equal to
       those of 9cb6b9d

2. Release runs
===============

``signoff run signoff/powtank.toml --release`` was first run on commit
ad0e62d (2026-12-23, extracted core, 28 min on 8 cores). It ended in
SIGNOFF FAIL with exit status 1 on the four rows then pending
(drain_eff, overall_eff, gate_rise and gate_fall, at ss_hot), with the
same figures as the CI run of that design.

On commit 0b21185 (2026-12-25) both configurations were run with
``--release`` in the fresh clone of that commit's CI run, side by side,
after the CI run had ended.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Time
     - Verdict
     - Open items
   * - signoff/pa_core.toml
     - 2 min 35 s
     - SIGNOFF PASS
     - none: DRC, LVS, extraction, core_pout at its three corners and
       the strap-cut fault all passed
   * - signoff/powtank.toml
     - 23 min 39 s
     - SIGNOFF FAIL, exit status 1 (spec: 24 of 28 items passed, the
       same figures as the CI run)
     - overall_eff, reported as an error: "out_of_reach of overall_eff:
       there is no file final driver at 0.8 ...". signoff reads each
       out_of_reach entry as the path of a record file, and the locked
       row gives its three records as text, so the row cannot stand at
       the release although the locked limits grant it out of reach.
       gate_rise, gate_fall and start_excess_lv failed, and report.json
       marks each as an item that may stand (printed as "unmet and
       recorded as out of reach"), each with its three records under
       doc/attempts/. The crossing cases and the unbuilt power-control
       cells of signoff/pending are the project's own rows, which the
       verdict did not name.

The IP is therefore not released. The pending row of overall_eff starts
with 'tool:' and says why.

Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and
the plan, and a second reading of the plan followed. Each finding below was worked as a
concrete failing case. The table gives the fix taken and the bench, row or test that
covers it. Rows are those of ``signoff/thrush_ring.toml``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Staircase levels stepped at the sampling instant, so a 60 mV step through
       5 kOhm and 2.4 pF moved the sample by up to 1 LSB with the clock delay.
     - Serious
     - Each level changes a quarter period after the falling edge that sampled the
       previous one, and sits at a code centre. The ideal code comes from the level
       index in integer arithmetic.
     - Staircase bench and its post script, with the script's tests; rows
       staircase_typical, staircase, staircase_10msps
   * - R2
     - The accuracy budget covered stage 1 only and left out the dead zone; level 12
       read 158 instead of 160 with the plan's own numbers.
     - Serious
     - Six-stage budget with a dead-zone line. The stability bench prints the dead
       zone of the stage-1, stage-2 and stage-6 amplifiers at every corner.
     - Stability bench (deadzone_mv); staircase rows
   * - R3
     - Comparator kickback landed in the sample and in the settling window.
     - Serious
     - Comparators decide after the summing node floats (now from the early phase, see
       case 2-1), and the comparator cancels most of its kickback. Settling and ringing
       are read up to the next stage's early sampling edge.
     - Settling and stability benches; strongarm_timing bench
   * - R4
     - The noise bench had no valid operating point, so the amplifier's share read near
       zero.
     - Serious
     - A bench-only 1 TOhm path from the output to the amplifier's gate node (a path to
       the summing node cannot reach it through C_AZ), 15 nA drawn from the output so
       one output device conducts as at the edge of its dead zone, noise integrated from
       10 kHz to 10 GHz, and kT/C of sampling and auto-zero from the MIM unit measured at
       the corner.
     - Noise bench, which prints amplifier_uv apart; a goal in the configuration holds
       amplifier_uv above 10 uV
   * - R5
     - The start-up count could not pass as written and the bench had no logic.
     - Serious
     - Cycles are counted from the first rising clock edge after the supply is within
       1 % of its final value. The correction logic runs through d_cosim with its reset
       released 1 ns after that edge, and every node starts at 0 V.
     - Startup bench and its post script, with the script's tests; row startup
   * - R6
     - CI would have taken 164 CPU-minutes before faults.
     - Serious
     - The comparator offset is found by bisection in one run a sample. Faults are to
       aim at short rows. Each bench's CPU time is recorded.
     - The CPU-time record
   * - R7
     - Four staircase levels sat on code edges, where floor() of a float misreads.
     - Minor
     - Levels at code centres, ideal codes in integer arithmetic.
     - Tests of the staircase post script
   * - R8
     - The ladder current used up the reference drop budget at ff_cold.
     - Minor
     - Eight 90 um segments of res_high_po keep the ladder under 5 uA at ff_cold.
     - Ladder design note; staircase row at ff_cold
   * - R9
     - The power figure left out the correction logic and the comparator pin loads.
     - Minor
     - Each decision drives a 2 fF logic pin load in the converter benches. The logic's
       own power is to come from the flow's report, which is not built yet.
     - Power row; the datasheet

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Id
     - Failing case
     - Result
     - Fix
     - Covered by
   * - 2-1
     - Clocked by ps_n, the comparators of stages 2 to 6 and the flash start on the same
       edge that opens the feedback of the stage ahead, so their input can move during the
       decision.
     - Did not fail here
     - Comparators are clocked by pse_n through two inverters, so they decide while the
       stage ahead is still in feedback. With them on ps_n instead, the staircase at tt
       still gave 0 LSB at 5 MS/s and 1 LSB at 10 MS/s, because the ring amplifier's output
       stage is disabled as its feedback opens and its output holds until the reset after
       the gap. The early clock was kept, because it leaves the gap plus the early lead
       (2.9 ns at ff_cold) before that reset, not the gap alone (1.7 ns).
     - Staircase rows; no row of its own, since the case did not fail
   * - 2-2
     - With the auto-zero on the late phase, the sample is fixed when the input switches
       open, and their charge enters it.
     - Held
     - The ring amplifier's auto-zero is driven by the early phase, together with the
       summing-node switch. With the auto-zero on the late phase, the spread of the stage-1
       residue error over the four settling inputs at tt was 5.16 mV, against 1.97 mV on
       the early phase (first-cut amplifier, first settling bench).
     - Settling bench (spread_mv); project row residue_spread, at most 4 mV
   * - 2-3
     - The stability bench never tested stage 2, which has its own capacitors and
       amplifier size.
     - Handled
     - The stability bench runs stage 2 loaded by stage 3, and ringing_mv is the largest
       of the stage-1, stage-2 and stage-6 loops.
     - Row stability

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

Review of the first cut
-----------------------

The first cut that converted was reviewed with its netlists, its settling waveforms at
ss_hot, a sweep of each ring amplifier's rest point and the mismatch rows run on it. The
crossed corners of case C5 were run once on a copy. Figures in the fix column come from the
whole run that ``make test`` made on 2026-12-20, with stage 1 extracted, unless a line calls
them schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - C1
     - The auto-zero stores only the input inverter's trip point, so the loop rests
       -1.75 mV (sigma 2.29 mV) from its auto-zero level at ss_hot, and every staircase
       code reads one low at both ss corners.
     - Serious
     - Three changes of design were tried (attempts record): higher first-stage gain,
       auto-zero around the whole amplifier, auto-zero of the second stage. Each removed
       the offset and broke stability. The kept design moves the rest point with a wider
       second stage and a high-threshold output PMOS, and the stage deck prints it for
       every stage. The offset target of 0.5 mV at the summing node is not met (1.5 mV to
       3.9 mV), and every staircase code still reads one low at tt, ss_hot and ff_cold,
       exact at ss_cold.
     - Stage deck (stage*_rest_mv, summing_offset_mv); project row stage_offset (pending);
       rows staircase and staircase_mismatch
   * - C2
     - Settling at ss_hot is a slow tail with an 18 ns time constant, 3.2 mV at 40 ns.
     - Serious
     - The tail is the output NMOS in weak inversion near 0.3 V. A high-threshold output
       PMOS keeps the dead zone with a 1 um bias NMOS instead of 1.5 um, so vcn rises
       further, and the wider second stage returns vcp and vcn sooner. The schematic
       settles to 0.82 mV at ss_hot.
     - Rows settling, settling_mismatch, stage1 settling (stage1 configuration)
   * - C3
     - No figure holds a residue against its ideal value; a -0.5 % gain error at ff_cold
       passed every row.
     - Serious
     - The stage deck prints each stage's gain error, offset, rest point and dead zone
       against 2 VIN - VDAC, with 0.300 V and 1.500 V among its inputs. The high-threshold
       output PMOS halves the gain error at ff.
     - Stage deck; project rows stage_gain_error and stage_offset
   * - C4
     - Under mismatch at ss_cold the stage-6 loop rings (5.9 mV and 13.7 mV).
     - Serious
     - Stage 6 is loaded with two MIM units like stages 3 to 5, which cured stage 6 in
       the samples run.
     - Row stability_mismatch
   * - C5
     - Off the locked corners the staircase reads 2 LSB (ff and sf at 85 C and 1.7 V), and
       the dead zone closes at fs, 0 C and 1.9 V.
     - Serious
     - ``make crossed`` runs the short benches at fourteen crossings and records them in
       the crossed-corner record. Crossings that miss are kept as rows of
       ``signoff/crossed.toml``.
     - Crossed-corner record; configuration crossed
   * - C6
     - The ring amplifier's inner nodes carry no wire loads, and the plate of C_AZ on g was
       not chosen.
     - Minor
     - The inner nodes are ports with estimated loads in the schematic stages. The top
       plate of C_AZ faces g, with the reason in the netlist. Stage 1 carries its
       extracted capacitances.
     - Every bench; LVS of stage 1
   * - C7
     - No bench drives a residue to the ends of the range.
     - Minor
     - The settling bench and the stage deck include 0.300 V and 1.500 V.
     - Settling bench; stage deck
   * - C8
     - Documents disagree with the results.
     - Minor
     - The README, the datasheet and the ring amplifier's note follow the last whole run.
     - This record and the README
   * - C9
     - Power is stated at tt only, while it is 1.80 mW at ff_cold.
     - Minor
     - The datasheet states power at every locked corner, from the staircase runs.
     - Datasheet

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - D1
     - Auto-zero around the whole amplifier oscillates while sampling.
     - Serious
     - Confirmed here: 250 mV at 4.5 ns at tt, also with four MIM units on the output
       while sampling. Not used.
     - Attempts record (rows b and b2); design-failure note
   * - D2
     - The drawn stage 1 fails LVS on ideal capacitors inside shared cells.
     - Serious
     - The ring amplifier's inner nodes are ports, and the estimated loads sit in the
       schematic stages 2 and 3. Stage 1 and the bootstrap switch hold no ideal element.
     - LVS of stage 1
   * - D3
     - The dead zone is measured on separate amplifier instances.
     - Minor
     - The stage deck takes each stage's rest point and dead zone from its own loop, with
       a charge ramp into its summing node. The stability bench no longer holds separate
       instances.
     - Stage deck and its post script's tests
   * - D4
     - Capacitor mismatch alone breaks the 0.2 % gain line.
     - Wrong
     - The kit's MIM unit mismatch is 0.097 %, so no change; the model is to carry it.
     - None needed
   * - D5
     - CI time overruns the budget.
     - Minor
     - Crossed rows use the short benches only, faults aim at the stability row and at
       LVS, and the CPU-time record follows the measured runs.
     - CPU-time record

Review of the finished first version
------------------------------------

The finished first version was reviewed with its whole run and with runs outside CI at the
crossed corners. Only the cases that concern the ring amplifier's bias and the stage-1 row
are listed here. Figures in the fix column name their run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - E3
     - The stage-1-alone settling row drove stage 1 with ideal phases at tt timing, ideal
       thresholds and a reduced stage 2, and ran no ss_cold, so it flattered stage 1.
     - Serious
     - ``benches/stage1_settling.sp`` now holds clock_gen, the ladder and a schematic
       stage 2 around the extracted stage 1 (the converter's settling deck), and
       ``signoff/stage1.toml`` runs it at the four locked corners: 0.09 mV to 0.46 mV in
       the ``make test`` of 2026-12-21 on commit 6995d8f.
     - Row settling of ``signoff/stage1.toml``
   * - E5
     - The converter missed its staircase at ff and fs, 85 C, 1.7 V (2 LSB and 3 LSB).
     - Serious
     - Open. The staircase is a row of ``signoff/crossed.toml`` at those two crossings and
       stands in ``signoff/pending``. The amplifier change below did not land.
     - Row staircase of ``signoff/crossed.toml``
   * - E6
     - One fixed bias pair cannot hold the dead zone over process, temperature and mismatch.
     - Serious
     - In part. The settling misses came from the next stage's summing switch, which is now
       four times wider in stages 2 to 6: settling reads 0.09 mV to 0.46 mV at the four
       corners and 0.05 mV to 0.58 mV over the five seeds in the ``make test`` of
       2026-12-21 on commit 6995d8f. stability_mismatch reads 0.21 mV to 0.89 mV there,
       met since stage 1's amplifier changed (G1); it read 1.39 mV before. Three changes of
       the bias were built (attempts record, candidates A to C). Candidate A, a replica chain
       whose current follows the output stage's headroom, met stability_mismatch (0.46 mV to
       0.65 mV) with stage 1 redrawn, but moved the converter's offset so that the locked
       staircase rows read 2 LSB at ss_cold, so the first cut's amplifier stays.
     - Rows settling, settling_mismatch and stability_mismatch; attempts record;
       design-failure notes

Review of the ring amplifier bias plan
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - F1
     - A fixed reference current fails over the supply (the rest current rises 14 to 25
       times from 1.7 V to 1.9 V) and falls into triode at ss, 0 C, 1.7 V.
     - Serious
     - No candidate used a fixed reference for the pair. In candidate A the pair current
       follows the headroom through a replica chain, its source keeps 61 mV of saturation
       margin at ss, 0 C, 1.7 V, and the rest current spans 0.15 uA to 0.92 uA over nine
       corners (DC harness). The stage deck prints each stage's rest current, and the
       candidates were screened at ss, 0 C, 1.9 V and ff, 85 C, 1.9 V too.
     - Stage deck (stageK_rest_ua); attempts record
   * - F4
     - A stage-1 row with its neighbours could not run in ``signoff/stage1.toml``, whose
       empty cells fail any deck that reaches them.
     - Serious
     - stage1's [[cell]] lists its own schematic files, the four empty cells are gone and
       ss_cold is added. The first cut has no shared bias to add.
     - ``signoff/stage1.toml``
   * - F5
     - 50 clean seeds cannot show a factor of three at 3 sigma, and no bench printed a rest
       current.
     - Serious
     - ``make mismatch`` runs the stage deck with 50 seeds at ss_cold and ss_hot and fits
       the log of each stage's rest current. It has not been run yet, because no changed
       amplifier has landed.
     - ``scripts/mismatch_record.py`` and its tests
   * - F6
     - Output-stage degeneration and an auto-zero around the amplifier or its second stage
       were already closed as mismatch remedies.
     - Minor
     - Struck. Candidate A instead draws its output devices at 0.25 um and at least 1 um
       wide, which gave exp(3 sigma) of the rest current of 1.4 to 2.0 in the DC harness.
     - Attempts record

Faults found in the finished design
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Drawn stage 1 rang at ss_cold, mid-range residues: 1.61 mV at 40 ns (extracted, 16beeb8).
     - Serious
     - Stage 1's second stage 1.5 times, bias NMOS twice as wide; redrawn.
     - Mid-range settling inputs; settling rows
   * - G2
     - Drawn stage 1 crept near 0.3 V at ff, 85 C, 1.9 V: 1.43 mV at 40 ns (extracted, 16beeb8 sizes).
     - Serious
     - The same widening as G1; 0.26 mV (b4a92b7).
     - Settling row at ff_hot_high in crossed.toml
   * - G3
     - At tt, 85 C, 1.7 V, levels just above code edges read two codes low (16beeb8 sizes).
     - Minor
     - Stage 1's auto-zero NMOS 0.7 um; stage-1 offset -4.3 to -1.5 mV at tt. Missed still at ff, 85 C, 1.7 V.
     - Row staircase_edges in crossed.toml
   * - G4
     - The model's block decks ran at 1.8 V at every corner: the bench's own .param vdd came after the corner's.
     - Serious
     - Corner's supply set after the bench's lines, checked within 0.5 %; references read at sampling instants.
     - Supply tests of the characterisation
   * - G5
     - Documents said the staircase and settling rows held at every corner without saying for which levels and inputs, and left out the 85 C, 1.7 V misses.
     - Minor
     - Each sentence names the code-centre levels or the settling inputs, and the crossings that miss.
     - Datasheet, README

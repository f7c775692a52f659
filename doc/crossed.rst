Crossed corners
===============

This file is written by ``scripts/crossed_record.py`` from the run of ``make crossed`` of
2026-12-20, which simulates stage 1 extracted and the other blocks from their schematics.
Each short bench runs once at each crossing, without mismatch. A row is marked missed where
its figure lies outside the limit of the row of the same name in
``signoff/thrush_ring.toml``, and failed where the bench printed no figure.

settling (settling.error_mv, at most 1.2)
-----------------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Value
     - Result
   * - ss_cold_high
     - 0.2575
     - met
   * - ff_hot_low
     - 0.8386
     - met
   * - tt_rc_high
     - 0.03746
     - met
   * - tt_rc_low
     - 0.03551
     - met
   * - ss_rc_low
     - 0.4631
     - met
   * - ff_rc_high
     - 0.06079
     - met
   * - sf_hot_low
     - 0.04198
     - met
   * - sf_cold_high
     - 2.883
     - missed
   * - sf_cold_low
     - 6.87
     - missed
   * - sf_hot_high
     - 0.141
     - met
   * - fs_hot_low
     - 8.906
     - missed
   * - fs_cold_high
     - 0.06944
     - met
   * - fs_cold_low
     - 4.002
     - missed
   * - fs_hot_high
     - 6.172
     - missed

stability (stability.ringing_mv, at most 1)
-------------------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Value
     - Result
   * - ss_cold_high
     - 0.4442
     - met
   * - ff_hot_low
     - 0.0808
     - met
   * - tt_rc_high
     - 0.09374
     - met
   * - tt_rc_low
     - 0.09208
     - met
   * - ss_rc_low
     - 0.1356
     - met
   * - ff_rc_high
     - 0.06706
     - met
   * - sf_hot_low
     - 0.2853
     - met
   * - sf_cold_high
     - 0.09768
     - met
   * - sf_cold_low
     - 0.2475
     - met
   * - sf_hot_high
     - 0.1017
     - met
   * - fs_hot_low
     - 1.652
     - missed
   * - fs_cold_high
     - 0.9814
     - met
   * - fs_cold_low
     - 1.407
     - missed
   * - fs_hot_high
     - 1.291
     - missed

residue_spread (settling.spread_mv, at most 4)
----------------------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Value
     - Result
   * - ss_cold_high
     - 0.5516
     - met
   * - ff_hot_low
     - 7.475
     - missed
   * - tt_rc_high
     - 1.46
     - met
   * - tt_rc_low
     - 1.656
     - met
   * - ss_rc_low
     - 0.9067
     - met
   * - ff_rc_high
     - 3.016
     - met
   * - sf_hot_low
     - 1.631
     - met
   * - sf_cold_high
     - 1.248
     - met
   * - sf_cold_low
     - 1.215
     - met
   * - sf_hot_high
     - 1.921
     - met
   * - fs_hot_low
     - 9.848
     - missed
   * - fs_cold_high
     - 2.183
     - met
   * - fs_cold_low
     - 2.513
     - met
   * - fs_hot_high
     - 7.656
     - missed

stage_gain_error (stage.gain_error_pct, at most 0.2)
----------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Value
     - Result
   * - ss_cold_high
     - 0.09747
     - met
   * - ff_hot_low
     - 0.69
     - missed
   * - tt_rc_high
     - 0.125
     - met
   * - tt_rc_low
     - 0.1376
     - met
   * - ss_rc_low
     - 0.08766
     - met
   * - ff_rc_high
     - 0.2602
     - missed
   * - sf_hot_low
     - 0.1819
     - met
   * - sf_cold_high
     - 0.4327
     - missed
   * - sf_cold_low
     - 0.3704
     - missed
   * - sf_hot_high
     - 0.3251
     - missed
   * - fs_hot_low
     - 1.632
     - missed
   * - fs_cold_high
     - 0.2488
     - missed
   * - fs_cold_low
     - 0.4853
     - missed
   * - fs_hot_high
     - 1.022
     - missed

stage_offset (stage.summing_offset_mv, at most 0.5)
---------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Value
     - Result
   * - ss_cold_high
     - 1.496
     - missed
   * - ff_hot_low
     - 4.827
     - missed
   * - tt_rc_high
     - 2.482
     - missed
   * - tt_rc_low
     - 2.519
     - missed
   * - ss_rc_low
     - 2.158
     - missed
   * - ff_rc_high
     - 3.729
     - missed
   * - sf_hot_low
     - 3.533
     - missed
   * - sf_cold_high
     - 5.817
     - missed
   * - sf_cold_low
     - 4.721
     - missed
   * - sf_hot_high
     - 4.261
     - missed
   * - fs_hot_low
     - 7.434
     - missed
   * - fs_cold_high
     - 6.778
     - missed
   * - fs_cold_low
     - 6.765
     - missed
   * - fs_hot_high
     - 7.112
     - missed

stage_deadzone (stage.deadzone_max_mv, at most 1)
-------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Value
     - Result
   * - ss_cold_high
     - 0.5002
     - met
   * - ff_hot_low
     - 0.6038
     - met
   * - tt_rc_high
     - 0.2109
     - met
   * - tt_rc_low
     - 0.2449
     - met
   * - ss_rc_low
     - 
     - failed: figure not printed
   * - ff_rc_high
     - 0.2596
     - met
   * - sf_hot_low
     - 0.2608
     - met
   * - sf_cold_high
     - 0.4451
     - met
   * - sf_cold_low
     - 0.3794
     - met
   * - sf_hot_high
     - 0.4122
     - met
   * - fs_hot_low
     - 
     - failed: figure not printed
   * - fs_cold_high
     - 
     - failed: figure not printed
   * - fs_cold_low
     - 
     - failed: figure not printed
   * - fs_hot_high
     - 
     - failed: figure not printed

stage_recovery (stage.recovery_mv, at most 0.5)
-----------------------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Value
     - Result
   * - ss_cold_high
     - 0.4451
     - met
   * - ff_hot_low
     - 6.647
     - missed
   * - tt_rc_high
     - 0.342
     - met
   * - tt_rc_low
     - 0.11
     - met
   * - ss_rc_low
     - 0.1362
     - met
   * - ff_rc_high
     - 0.3181
     - met
   * - sf_hot_low
     - 0.08882
     - met
   * - sf_cold_high
     - 0.1847
     - met
   * - sf_cold_low
     - 0.2827
     - met
   * - sf_hot_high
     - 0.01069
     - met
   * - fs_hot_low
     - 17.08
     - missed
   * - fs_cold_high
     - 1.681
     - missed
   * - fs_cold_low
     - 3.282
     - missed
   * - fs_hot_high
     - 12.6
     - missed

clock_gap (clock_check.gap_ns, at least 1.5 and at most 4)
----------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Value
     - Result
   * - ss_cold_high
     - 2.286
     - met
   * - ff_hot_low
     - 2.235
     - met
   * - tt_rc_high
     - 2.254
     - met
   * - tt_rc_low
     - 2.254
     - met
   * - ss_rc_low
     - 3.073
     - met
   * - ff_rc_high
     - 1.728
     - met
   * - sf_hot_low
     - 2.759
     - met
   * - sf_cold_high
     - 2.115
     - met
   * - sf_cold_low
     - 2.815
     - met
   * - sf_hot_high
     - 2.208
     - met
   * - fs_hot_low
     - 2.449
     - met
   * - fs_cold_high
     - 1.864
     - met
   * - fs_cold_low
     - 2.381
     - met
   * - fs_hot_high
     - 2.01
     - met

clock_early_lead_min (clock_check.early_min_ns, at least 1)
-----------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Value
     - Result
   * - ss_cold_high
     - 1.554
     - met
   * - ff_hot_low
     - 1.587
     - met
   * - tt_rc_high
     - 1.563
     - met
   * - tt_rc_low
     - 1.563
     - met
   * - ss_rc_low
     - 2.168
     - met
   * - ff_rc_high
     - 1.162
     - met
   * - sf_hot_low
     - 1.953
     - met
   * - sf_cold_high
     - 1.441
     - met
   * - sf_cold_low
     - 1.933
     - met
   * - sf_hot_high
     - 1.556
     - met
   * - fs_hot_low
     - 1.738
     - met
   * - fs_cold_high
     - 1.278
     - met
   * - fs_cold_low
     - 1.631
     - met
   * - fs_hot_high
     - 1.428
     - met

clock_early_lead_max (clock_check.early_max_ns, at most 2.5)
------------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Value
     - Result
   * - ss_cold_high
     - 1.555
     - met
   * - ff_hot_low
     - 1.587
     - met
   * - tt_rc_high
     - 1.563
     - met
   * - tt_rc_low
     - 1.563
     - met
   * - ss_rc_low
     - 2.169
     - met
   * - ff_rc_high
     - 1.162
     - met
   * - sf_hot_low
     - 1.954
     - met
   * - sf_cold_high
     - 1.441
     - met
   * - sf_cold_low
     - 1.934
     - met
   * - sf_hot_high
     - 1.556
     - met
   * - fs_hot_low
     - 1.738
     - met
   * - fs_cold_high
     - 1.278
     - met
   * - fs_cold_low
     - 1.631
     - met
   * - fs_hot_high
     - 1.428
     - met

clock_edges (clock_check.edge_ns, at most 1)
--------------------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Value
     - Result
   * - ss_cold_high
     - 0.5148
     - met
   * - ff_hot_low
     - 0.4896
     - met
   * - tt_rc_high
     - 0.4971
     - met
   * - tt_rc_low
     - 0.4971
     - met
   * - ss_rc_low
     - 0.5918
     - met
   * - ff_rc_high
     - 0.4212
     - met
   * - sf_hot_low
     - 0.5808
     - met
   * - sf_cold_high
     - 0.5128
     - met
   * - sf_cold_low
     - 0.6208
     - met
   * - sf_hot_high
     - 0.5024
     - met
   * - fs_hot_low
     - 0.4933
     - met
   * - fs_cold_high
     - 0.4242
     - met
   * - fs_cold_low
     - 0.4959
     - met
   * - fs_hot_high
     - 0.4346
     - met

clock_power (clock_check.power_uw, at most 100)
-----------------------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Value
     - Result
   * - ss_cold_high
     - 65.26
     - met
   * - ff_hot_low
     - 54.97
     - met
   * - tt_rc_high
     - 58.69
     - met
   * - tt_rc_low
     - 58.69
     - met
   * - ss_rc_low
     - 52.47
     - met
   * - ff_rc_high
     - 65.57
     - met
   * - sf_hot_low
     - 52.52
     - met
   * - sf_cold_high
     - 65.22
     - met
   * - sf_cold_low
     - 52.02
     - met
   * - sf_hot_high
     - 65.98
     - met
   * - fs_hot_low
     - 53.41
     - met
   * - fs_cold_high
     - 65.46
     - met
   * - fs_cold_low
     - 52.22
     - met
   * - fs_hot_high
     - 67.25
     - met

bootstrap_ron (bootstrap_check.ron_max_ohm, at most 500)
--------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Value
     - Result
   * - ss_cold_high
     - 193.6
     - met
   * - ff_hot_low
     - 273
     - met
   * - tt_rc_high
     - 199.8
     - met
   * - tt_rc_low
     - 208.8
     - met
   * - ss_rc_low
     - 303.2
     - met
   * - ff_rc_high
     - 131.3
     - met
   * - sf_hot_low
     - 242.1
     - met
   * - sf_cold_high
     - 164.5
     - met
   * - sf_cold_low
     - 189.6
     - met
   * - sf_hot_high
     - 209.8
     - met
   * - fs_hot_low
     - 280
     - met
   * - fs_cold_high
     - 185.2
     - met
   * - fs_cold_low
     - 220.5
     - met
   * - fs_hot_high
     - 235.1
     - met

comparator_decision (strongarm_timing.decision_ns, at most 3)
-------------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Value
     - Result
   * - ss_cold_high
     - 2.315
     - met
   * - ff_hot_low
     - 0.685
     - met
   * - tt_rc_high
     - 1.195
     - met
   * - tt_rc_low
     - 1.195
     - met
   * - ss_rc_low
     - 1.36
     - met
   * - ff_rc_high
     - 0.91
     - met
   * - sf_hot_low
     - 0.675
     - met
   * - sf_cold_high
     - 0.865
     - met
   * - sf_cold_low
     - 0.905
     - met
   * - sf_hot_high
     - 0.665
     - met
   * - fs_hot_low
     - 1.4
     - met
   * - fs_cold_high
     - 2.505
     - met
   * - fs_cold_low
     - 2.575
     - met
   * - fs_hot_high
     - 1.39
     - met

comparator_kickback (strongarm_timing.kickback_net_fc, at most 1)
-----------------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Value
     - Result
   * - ss_cold_high
     - 0.891
     - met
   * - ff_hot_low
     - 0.8032
     - met
   * - tt_rc_high
     - 0.8626
     - met
   * - tt_rc_low
     - 0.8617
     - met
   * - ss_rc_low
     - 0.7805
     - met
   * - ff_rc_high
     - 0.9122
     - met
   * - sf_hot_low
     - 0.8117
     - met
   * - sf_cold_high
     - 0.9257
     - met
   * - sf_cold_low
     - 0.8842
     - met
   * - sf_hot_high
     - 0.8396
     - met
   * - fs_hot_low
     - 0.8207
     - met
   * - fs_cold_high
     - 0.9202
     - met
   * - fs_cold_low
     - 0.795
     - met
   * - fs_hot_high
     - 0.9368
     - met

ladder_current (strongarm_timing.ladder_ua, at most 5)
------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Value
     - Result
   * - ss_cold_high
     - 3.158
     - met
   * - ff_hot_low
     - 3.902
     - met
   * - tt_rc_high
     - 3.069
     - met
   * - tt_rc_low
     - 4.097
     - met
   * - ss_rc_low
     - 4.029
     - met
   * - ff_rc_high
     - 3.059
     - met
   * - sf_hot_low
     - 3.381
     - met
   * - sf_cold_high
     - 3.538
     - met
   * - sf_cold_low
     - 3.538
     - met
   * - sf_hot_high
     - 3.381
     - met
   * - fs_hot_low
     - 3.381
     - met
   * - fs_cold_high
     - 3.538
     - met
   * - fs_cold_low
     - 3.538
     - met
   * - fs_hot_high
     - 3.381
     - met

Misses
------

- settling at sf_cold_high: missed 2.883
- settling at sf_cold_low: missed 6.87
- settling at fs_hot_low: missed 8.906
- settling at fs_cold_low: missed 4.002
- settling at fs_hot_high: missed 6.172
- stability at fs_hot_low: missed 1.652
- stability at fs_cold_low: missed 1.407
- stability at fs_hot_high: missed 1.291
- residue_spread at ff_hot_low: missed 7.475
- residue_spread at fs_hot_low: missed 9.848
- residue_spread at fs_hot_high: missed 7.656
- stage_gain_error at ff_hot_low: missed 0.69
- stage_gain_error at ff_rc_high: missed 0.2602
- stage_gain_error at sf_cold_high: missed 0.4327
- stage_gain_error at sf_cold_low: missed 0.3704
- stage_gain_error at sf_hot_high: missed 0.3251
- stage_gain_error at fs_hot_low: missed 1.632
- stage_gain_error at fs_cold_high: missed 0.2488
- stage_gain_error at fs_cold_low: missed 0.4853
- stage_gain_error at fs_hot_high: missed 1.022
- stage_offset at ss_cold_high: missed 1.496
- stage_offset at ff_hot_low: missed 4.827
- stage_offset at tt_rc_high: missed 2.482
- stage_offset at tt_rc_low: missed 2.519
- stage_offset at ss_rc_low: missed 2.158
- stage_offset at ff_rc_high: missed 3.729
- stage_offset at sf_hot_low: missed 3.533
- stage_offset at sf_cold_high: missed 5.817
- stage_offset at sf_cold_low: missed 4.721
- stage_offset at sf_hot_high: missed 4.261
- stage_offset at fs_hot_low: missed 7.434
- stage_offset at fs_cold_high: missed 6.778
- stage_offset at fs_cold_low: missed 6.765
- stage_offset at fs_hot_high: missed 7.112
- stage_deadzone at ss_rc_low: failed: figure not printed
- stage_deadzone at fs_hot_low: failed: figure not printed
- stage_deadzone at fs_cold_high: failed: figure not printed
- stage_deadzone at fs_cold_low: failed: figure not printed
- stage_deadzone at fs_hot_high: failed: figure not printed
- stage_recovery at ff_hot_low: missed 6.647
- stage_recovery at fs_hot_low: missed 17.08
- stage_recovery at fs_cold_high: missed 1.681
- stage_recovery at fs_cold_low: missed 3.282
- stage_recovery at fs_hot_high: missed 12.6

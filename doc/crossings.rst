Corner crossings
================

The sign-off corners pair slow devices with low supply, cold and high passives, and fast devices with high
supply, heat and low passives. The crossings below take the other pairings that the specification's ranges
allow. They run outside CI with ``make crossings``, which writes ``build/crossings.toml`` from the benches of
``signoff/weir.toml`` and the corners of ``bench/crossings.toml``, without the locked limits and without
mismatch samples. No row is judged there, so each figure below is compared with its limit by hand.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - supply
     - temperature
     - res and cap
   * - slow_hot
     - ss
     - 1.62 V
     - 105 C
     - high
   * - fast_hot_low
     - ff
     - 1.62 V
     - 105 C
     - low
   * - slow_passives_low
     - ss
     - 1.62 V
     - -40 C
     - low
   * - fast_passives_high
     - ff
     - 1.98 V
     - 105 C
     - high
   * - slow_cold_high
     - ss
     - 1.98 V
     - -40 C
     - high

Results
-------

Runs of 2026-12-24. The cdac, c2, pd_current and offset runs simulated the comparator core as a schematic
(commits 575464d for cdac and 0b61726 for the others), and the az_loop and noise runs its extracted layout
(commit e9902cf, before the dummy switch of the core was resized). The levels and vx_swing runs simulated the
extracted core at commit 8230b6c, levels at the reltol of 3e-4 that its deck sets.

.. list-table::
   :header-rows: 1

   * - figure (limit)
     - slow_hot
     - fast_hot_low
     - slow_passives_low
     - fast_passives_high
     - slow_cold_high
   * - c1_ff (64)
     - 59.84
     - 34.77
     - 34.77
     - 59.84
     - 59.84
   * - bridge node, V
     - 0.138 to 1.658
     - 0.151 to 1.657
     - 0.142 to 1.650
     - 0.138 to 1.655
     - 0.134 to 1.650
   * - trial_settle_lsb
     - 0.031
     - **0.857**
     - 0.004
     - 0.013
     - 0.002
   * - tg_r_max_kohm
     - 1.45
     - 0.93
     - 2.66
     - 0.64
     - 0.89
   * - c2_ff (50)
     - 46.06
     - 33.75
     - 33.76
     - 46.05
     - 46.07
   * - pd_current ivdda_ua (2)
     - 0.085
     - 0.528
     - 0.017
     - 0.992
     - 0.079
   * - offset_lsb, no mismatch (4)
     - 0.48
     - 0.80
     - 0.16
     - 0.80
     - 0.16
   * - az_loop pm_deg (60)
     - 87.2
     - 87.1
     - 62.7
     - 87.7
     - 86.3
   * - noise vn_uv (300), at the crossing's temperature
     - 183.9
     - 228.7
     - 165.8
     - 160.8
     - 111.3
   * - levels code_error_max_lsb (5.5)
     - 0.102
     - 1.102
     - 0.101
     - 0.103
     - 0.101
   * - levels inl_max_lsb (1.5)
     - 0.000
     - 0.001
     - 0.000
     - 0.000
     - 0.000
   * - VX in levels, V
     - 0.218 to 1.591
     - 0.309 to 1.570
     - 0.211 to 1.439
     - 0.398 to **2.174**
     - 0.320 to **1.993**
   * - VX in vx_swing, V
     - 0.151 to **1.734**
     - 0.247 to **1.691**
     - 0.129 to 1.567
     - 0.302 to **2.362**
     - 0.158 to **2.264**

Findings
--------

CDAC at ff, 1.62 V and 105 C
   XT moves by 0.86 LSB between 25 ns after a trial edge and the end of the trial, against 0.03 LSB or less
   elsewhere. The bridge node rises to 1.657 V, above the 1.62 V supply. The leak has not been traced to a
   device yet; the bridge reset PMOS, whose well sits at VDDA, is the first suspect. The case is listed in
   signoff/pending.

Levels at reltol 1e-3
   At reltol 1e-3 the levels deck at fast_hot_low cut the second frame short by four clocks and converted
   0.62 V to 255, and at slow_hot and fast_passives_high it moved single codes by a code (inl 0.73 and 0.71
   LSB). At 3e-4 and at 1e-4 every level converts, with the same codes at fast_hot_low for both.

VX above VDDA
   VX rises above VDDA in the levels bench at fast_passives_high and slow_cold_high, the crossings at 1.98 V,
   and vx_swing, which adds a 20 mV step at the sample, takes it above VDDA at every crossing but
   slow_passives_low. The case is listed in signoff/pending (dr3_vx_swing).

Autozero loop at ss, -40 C with res and cap low
   The margin falls to 62.7 degrees against the 60 of the row, the least of any corner or crossing. The
   PHI1 switch is at its slowest there while C1 is at its smallest.

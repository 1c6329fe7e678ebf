Corner crossings
================

The sign-off corners pair slow devices with low supply, cold and high passives, and fast devices with high
supply, heat and low passives. The crossings below take the other pairings that the specification's ranges
allow. They run outside CI with ``make -j2 crossings``, which writes ``build/crossings.toml`` from the benches
of ``signoff/weir.toml`` and the corners of ``bench/crossings.toml``, without the locked limits and without
mismatch samples, and runs every bench of the column at every crossing. No row is judged there, so each
figure below is compared with its limit by hand.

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
   * - fast_cold_low
     - ff
     - 1.62 V
     - -40 C
     - low

Results
-------

Runs of 2026-12-25 with the circuits, benches and layout of b995cbc, each bench run at every crossing by
``signoff sim`` with ``--samples 0`` on the extracted core, as ``make crossings`` runs it, two benches at a
time. The model bench ran again at three crossings with the mend of 303bdad (see below). The findings below
name each figure that breaks its limit or the plan. The power row holds at tt only, and no row judges the
falling step or VX.

.. list-table::
   :header-rows: 1

   * - figure (limit)
     - slow_hot
     - fast_hot_low
     - slow_passives_low
     - fast_passives_high
     - slow_cold_high
     - fast_cold_low
   * - levels code_error_max_lsb (5.5)
     - 0.113
     - 0.988
     - 0.114
     - 0.107
     - 0.107
     - 0.991
   * - levels inl_max_lsb (1.5)
     - 0.001
     - 0.405
     - 0.001
     - 0.000
     - 0.000
     - 0.405
   * - step capture_pct (95)
     - 96.68
     - 103.52
     - 98.63
     - 103.52
     - 99.61
     - 99.61
   * - step_falling capture_pct
     - failed
     - 97.66
     - 99.61
     - 94.73
     - 97.66
     - 99.61
   * - wake wakeup_us (2)
     - 0.954
     - 0.954
     - 0.954
     - 0.954
     - 0.954
     - 0.954
   * - power p_uw (200 at tt)
     - 136.2
     - 154.5
     - 146.2
     - 206.2
     - 189.7
     - 142.9
   * - model match_max_lsb (1)
     - 0
     - 1
     - 0
     - 0
     - 0
     - 0
   * - model_sndr sndr_db (56, stretch)
     - 59.33
     - 58.77
     - 59.58
     - 59.68
     - 60.43
     - 59.78
   * - noise vn_uv (300), at the crossing's temperature
     - 182.4
     - 227.5
     - 163.2
     - 159.8
     - 109.8
     - 154.7
   * - offset_lsb, no mismatch (4)
     - 0.03
     - 0.46
     - 0.17
     - 0.11
     - 0.03
     - 0.48
   * - offset xt_drift_mv_us
     - -0.0434
     - -0.0587
     - -0.0272
     - -0.0404
     - -0.0188
     - -0.0229
   * - offset pedestal_mv
     - 1.7
     - 0.5
     - 4.5
     - -1.6
     - 1.7
     - 2.1
   * - offset latch_ns
     - 3.04
     - 2.38
     - 6.14
     - 1.23
     - 1.46
     - 3.43
   * - cdac c1_ff (64)
     - 59.84
     - 34.77
     - 34.77
     - 59.84
     - 59.84
     - 34.77
   * - cdac trial_settle_lsb
     - 0.031
     - 0.857
     - 0.004
     - 0.013
     - 0.002
     - 0.004
   * - cdac bridge_max_v
     - 1.658
     - 1.657
     - 1.650
     - 1.655
     - 1.650
     - 1.652
   * - c2 c2_ff (50)
     - 47.89
     - 36.04
     - 36.06
     - 47.89
     - 47.91
     - 36.07
   * - az_loop pm_deg (60)
     - 86.1
     - 86.9
     - 58.8
     - 87.5
     - 85.6
     - 85.6
   * - pd_current ivdda_ua (2)
     - 0.082
     - 0.432
     - 0.017
     - 0.992
     - 0.079
     - 0.081
   * - VX in levels, highest (V)
     - 1.611
     - 1.596
     - 1.507
     - 2.173
     - 2.047
     - 1.568
   * - VX in vx_swing, highest (V)
     - 1.784
     - 1.725
     - 1.668
     - 2.374
     - 2.351
     - 1.739

Findings
--------

Operating point at ff, 1.62 V, -40 C
   Every bench reaches a converged operating point at fast_cold_low and at every other crossing, and no
   run's log shows ngspice's transient fallback. levels there gives a code error of 0.991 LSB and an INL of
   0.405 LSB, wake-up is 0.954 us and the step capture 99.61%.

Step downward at slow_hot
   The falling-step deck stops at slow_hot on its own check that the pedestals lie a quarter LSB apart: the
   first two read 0.97320 and 0.97367 V, 0.47 mV apart where 0.195 mV is set. The plain frame that follows a
   stepped one comes out about 0.28 mV high, so the column has not returned to its level after the 20 mV
   move back up. The cause is not traced. At fast_passives_high the falling step reads 94.73%. No row judges
   the falling step, and the rising step reads 103.52% there.

Power at fast_passives_high
   The column draws 206.2 uW at ff, 1.98 V and 105 C, above the 200 uW that the specification sets at the
   typical corner, where it draws about 168 uW with the converting VCM divider.

Autozero loop at ss, -40 C with res and cap low
   The margin is 58.8 degrees against the 60 of the row, the least of any corner or crossing (62.7 in the
   earlier record, on a core whose PHI1 switch was one finger with a dummy switch on XT). The PHI1 switch is
   at its slowest there while C1 is at its smallest.

CDAC at ff, 1.62 V and 105 C
   XT moves by 0.86 LSB between 25 ns after a trial edge and the end of the trial, against 0.03 LSB or less
   elsewhere, and the bridge node rises to 1.657 V, above the 1.62 V supply. The leak has not been traced to
   a device yet. The bridge reset PMOS, whose well sits at VDDA, is the first suspect.

XT droop
   With the PHI1 switch's single middle diffusion on XT the held top plate droops 0.019 to 0.059 mV/us at the
   crossings, the most at fast_hot_low, within the 0.1 mV/us of the plan.

VX above VDDA
   VX rises above VDDA in the levels bench at fast_passives_high (2.173 V) and slow_cold_high (2.047 V), and
   vx_swing, which adds a 20 mV step at the sample, takes it above VDDA at every crossing. The case is listed
   in signoff/pending (dr3_vx_swing).

Model bench at three crossings
   The first run of the model bench stopped at fast_hot_low, slow_passives_low and slow_cold_high on a
   dynamic gmin stepping that true gmin stepping followed in its own levels deck. Those three were run again
   after the bench's failure words were mended (design notes, Model bench refusing a converged operating
   point).

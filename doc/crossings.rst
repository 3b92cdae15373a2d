Crossing runs
=============

The project's corners pair each process with the matching ends of the ranges. ss_cold has slow
devices at 1.7 V and -20 C with res and cap high, and ff_hot has fast devices at 1.9 V and 85 C
with res and cap low. The ranges (supply 1.7 to 1.9 V, -20 to 85 C) also allow the crossings
below, so the shortest bench of each block was run once at each of them, outside CI.
benches/crossings.toml includes signoff/citrine.toml with patience 100 and adds the four corners.
Every run was made from the project root as ``signoff sim benches/crossings.toml BENCH --corner C``,
one run each, and the offset bench with ``--samples 0``, which gives one nominal run without
mismatch. Every figure in this note is from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 25 10 10 10 15 30

   * - crossing
     - process
     - vdd (V)
     - temp (C)
     - res and cap
     - crosses
   * - ff_hot_low
     - ff
     - 1.7
     - 85
     - low
     - fast and hot at low supply
   * - ss_cold_low_rc
     - ss
     - 1.7
     - -20
     - low
     - slow devices against low passives
   * - ff_hot_high_rc
     - ff
     - 1.9
     - 85
     - high
     - fast devices against high passives
   * - ss_cold_high_supply
     - ss
     - 1.9
     - -20
     - high
     - slow and cold at high supply

Summary
-------

- az_stability, ctrl_phases and ctrl_codes are met at every crossing.
- ladder_taps was missed at every crossing, with 4.58 to 5.33 mV against 3 mV. After the ladder
  was mended (see Misses) every crossing is within 2.75 mV.
- The slice bench, which carries no row, makes wrong decisions at every crossing, as it does at
  the project's own corners.
- offset_sigma is a sigma over 30 fixed-seed samples at tt, so one nominal run carries no
  verdict. The nominal offsets are given instead.

Each bench took from about a second (ladder, az_loop) to about 100 CPU seconds (slice) a
crossing.

Results
-------

Ladder
~~~~~~

Tap error is the largest distance of any tap from its ideal level, at each reference impedance.
The string current is read at 5 Ohm.

.. list-table::
   :header-rows: 1
   :widths: 44 9 9 9 11 18

   * - run
     - 3 Ohm (mV)
     - 5 Ohm (mV)
     - 6 Ohm (mV)
     - string (uA)
     - ladder_taps (max 3 mV)
   * - ``signoff sim benches/crossings.toml ladder --corner ff_hot_low``
     - 1.96
     - 3.56
     - 4.89
     - 1507.6
     - missed, 4.89 mV
   * - ``signoff sim benches/crossings.toml ladder --corner ss_cold_low_rc``
     - 1.89
     - 3.95
     - 5.33
     - 1562.5
     - missed, 5.33 mV
   * - ``signoff sim benches/crossings.toml ladder --corner ff_hot_high_rc``
     - 4.58
     - 2.51
     - 1.49
     - 1157.5
     - missed, 4.58 mV
   * - ``signoff sim benches/crossings.toml ladder --corner ss_cold_high_supply``
     - 4.78
     - 2.63
     - 1.57
     - 1201.2
     - missed, 4.78 mV

In power-down the string draws 1.30 to 1.35 pA and tap 1 rests at 1.3 V at every crossing.

Auto-zero loops
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 44 20 18 18

   * - run
     - smallest margin (deg)
     - smallest switch overdrive (V)
     - az_stability (min 60 deg)
   * - ``signoff sim benches/crossings.toml az_loop --corner ff_hot_low``
     - 67.8 (s2, fast)
     - 0.315
     - met
   * - ``signoff sim benches/crossings.toml az_loop --corner ss_cold_low_rc``
     - 75.0 (s1, fast)
     - 0.191
     - met
   * - ``signoff sim benches/crossings.toml az_loop --corner ff_hot_high_rc``
     - 70.8 (s2, fast)
     - 0.436
     - met
   * - ``signoff sim benches/crossings.toml az_loop --corner ss_cold_high_supply``
     - 72.4 (s1, fast)
     - 0.309
     - met

Sampling gate
~~~~~~~~~~~~~

Neither sampler bench carries a row. The on-resistance budget is 3 kOhm ("Design review",
section "First review", R2).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - run
     - ron_max_kohm
     - at input (V)
   * - ``signoff sim benches/crossings.toml sampler_ron --corner ff_hot_low``
     - 0.895
     - 1.10
   * - ``signoff sim benches/crossings.toml sampler_ron --corner ss_cold_low_rc``
     - 1.940
     - 0.95
   * - ``signoff sim benches/crossings.toml sampler_ron --corner ff_hot_high_rc``
     - 0.712
     - 1.30
   * - ``signoff sim benches/crossings.toml sampler_ron --corner ss_cold_high_supply``
     - 1.096
     - 1.15

.. list-table::
   :header-rows: 1
   :widths: 40 12 16 12 10 10

   * - run
     - plate_step_spread_mv
     - largest step (mV at V)
     - track_error_max_mv
     - edge_skew_ps
     - open_after_cmp_ps
   * - ``signoff sim benches/crossings.toml sampler_step --corner ff_hot_low``
     - 3.97
     - 3.35 at 1.25
     - 0.13
     - 6.5
     - 360
   * - ``signoff sim benches/crossings.toml sampler_step --corner ss_cold_low_rc``
     - 2.77
     - -1.73 at 1.25
     - 3.14
     - 5.5
     - 463
   * - ``signoff sim benches/crossings.toml sampler_step --corner ff_hot_high_rc``
     - 1.93
     - 2.42 at 1.25
     - 0.17
     - 2.6
     - 309
   * - ``signoff sim benches/crossings.toml sampler_step --corner ss_cold_high_supply``
     - 1.60
     - 1.53 at 0.95
     - 1.01
     - 0.4
     - 373

Controller
~~~~~~~~~~

The slowest edge is the latest of the buffered phases after its CLK edge in fast mode.

.. list-table::
   :header-rows: 1
   :widths: 44 12 12 12 10 10

   * - run
     - phase_errors
     - code_errors
     - slowest edge (ns)
     - ctrl_phases (max 0)
     - ctrl_codes (max 0)
   * - ``signoff sim benches/crossings.toml ctrl --corner ff_hot_low``
     - 0
     - 0
     - 1.15
     - met
     - met
   * - ``signoff sim benches/crossings.toml ctrl --corner ss_cold_low_rc``
     - 0
     - 0
     - 1.31
     - met
     - met
   * - ``signoff sim benches/crossings.toml ctrl --corner ff_hot_high_rc``
     - 0
     - 0
     - 0.58
     - met
     - met
   * - ``signoff sim benches/crossings.toml ctrl --corner ss_cold_high_supply``
     - 0
     - 0
     - 0.66
     - met
     - met

Comparator slice
~~~~~~~~~~~~~~~~

The slice bench makes nine conversions a mode, at 2.5 mV above or below taps at 0.55, 0.9 and
1.25 V. Conversions 0 to 2 are at 0.55 V, 3 to 5 at 0.9 V and 6 to 8 at 1.25 V, and conversions
1, 4 and 7 must decide low. The swing is that of stage 3 at LAT, signed positive toward the
right decision.

.. list-table::
   :header-rows: 1
   :widths: 42 10 20 10 9 9

   * - run
     - wrong_decisions
     - wrong conversions
     - x3_swing_min_mv
     - iaz_fast_ua
     - iaz_slow_ua
   * - ``signoff sim benches/crossings.toml slice --corner ff_hot_low``
     - 2
     - 7 fast, 7 slow
     - -454.9
     - 572.1
     - 197.4
   * - ``signoff sim benches/crossings.toml slice --corner ss_cold_low_rc``
     - 4
     - 0, 2, 5, 7 fast
     - 66.7
     - 95.5
     - 32.7
   * - ``signoff sim benches/crossings.toml slice --corner ff_hot_high_rc``
     - 2
     - 7 fast, 7 slow
     - -495.3
     - 1027.4
     - 350.9
   * - ``signoff sim benches/crossings.toml slice --corner ss_cold_high_supply``
     - 1
     - 7 fast
     - 170.0
     - 350.8
     - 118.7

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - run
     - offset_mv
     - offset_sigma
   * - ``signoff sim benches/crossings.toml offset --corner ff_hot_low --samples 0``
     - -1.27
     - not judged
   * - ``signoff sim benches/crossings.toml offset --corner ss_cold_low_rc --samples 0``
     - +3.54
     - not judged
   * - ``signoff sim benches/crossings.toml offset --corner ff_hot_high_rc --samples 0``
     - -1.78
     - not judged
   * - ``signoff sim benches/crossings.toml offset --corner ss_cold_high_supply --samples 0``
     - -1.54
     - not judged

Reference runs at the project's corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

To tell what the crossings add, the slice, offset and sampler_step benches were also run at tt,
ss_cold and ff_hot through the same file
(``signoff sim benches/crossings.toml slice --corner tt,ss_cold,ff_hot``, likewise for
sampler_step, and for offset with ``--samples 0``).

.. list-table::
   :header-rows: 1
   :widths: 12 14 26 14 14 20

   * - corner
     - wrong_decisions
     - wrong conversions
     - x3_swing_min_mv
     - offset_mv
     - plate_step_spread_mv
   * - tt
     - 1
     - 7 fast
     - -91.4
     - -1.31
     - 2.10
   * - ss_cold
     - 5
     - 0, 2, 3, 5, 7 fast
     - -3.5
     - +2.99
     - 2.49
   * - ff_hot
     - 2
     - 7 fast, 7 slow
     - -273.1
     - -2.25
     - 2.37

Misses
------

Ladder taps at every crossing
   The worst tap is tap 1 at every crossing, so the error is in the bottom segment. That segment
   is 37.5 Ohm less the reference and the power-down switch, and holds its share only while the
   switch and the res_high_po string move together. The project's corners pair the weak switch
   (ss, 1.7 V) with high res and the strong switch (ff, 1.9 V) with low res, and stay within
   2.7 mV. The crossings undo that pairing. The switch's gate drive is vdd less REFN (1.2 V at
   1.7 V, 1.4 V at 1.9 V), so the supply alone moves it by 1.6 to 1.9 Ohm.

   The table below comes from a copy of the ladder deck that signoff generated for each corner,
   run directly in ngspice with the same settings and extended to print the resistances at the
   5 Ohm reference. It reproduces the bench's tap errors exactly. The bottom end is the
   reference (5 Ohm), the switch and the bottom poly piece, and should equal one inner segment.

   .. list-table::
      :header-rows: 1
      :widths: 28 14 18 14 13 13

      * - corner
        - switch (Ohm)
        - bottom poly (Ohm)
        - inner segment (Ohm)
        - bottom end less segment (Ohm)
        - tap 1 error (mV)
      * - tt
        - 6.73
        - 25.61
        - 37.42
        - -0.08
        - -0.11
      * - ss_cold
        - 7.73
        - 28.61
        - 41.81
        - -0.47
        - -0.49
      * - ff_hot
        - 6.35
        - 22.56
        - 32.96
        - +0.95
        - +1.28
      * - ff_hot_low
        - 7.97
        - 22.56
        - 32.96
        - +2.57
        - +3.56
      * - ss_cold_low_rc
        - 7.79
        - 21.74
        - 31.78
        - +2.75
        - +3.95
      * - ff_hot_high_rc
        - 6.32
        - 29.70
        - 43.39
        - -2.37
        - -2.51
      * - ss_cold_high_supply
        - 5.83
        - 28.61
        - 41.81
        - -2.37
        - -2.63

   With low res at 1.7 V the bottom end is 2.6 to 2.8 Ohm long, and the 6 Ohm reference adds
   1 Ohm more (4.89 and 5.33 mV). With high res at 1.9 V it is 2.4 Ohm short, and the 3 Ohm
   reference takes 2 Ohm more off (4.58 and 4.78 mV). The top segment has no transistor, and
   tap 15 stays within 2.6 mV at every crossing.

   The ladder was mended: the switch is now 640 um wide (1.7 Ohm at tt), the bottom segment five
   154 Ohm pieces, and the reference impedance allowed at each pin 3.5 to 5.5 Ohm. Rerun, the
   worst tap error is 2.13 mV at ff_hot_low, 2.41 mV at ss_cold_low_rc, 2.75 mV at ff_hot_high_rc
   and 2.71 mV at ss_cold_high_supply, against 1.80, 2.19 and 1.57 mV at tt, ss_cold and ff_hot
   (``signoff sim benches/crossings.toml ladder --corner C``). The case is kept in the project's
   own configuration: the row ladder_taps now runs at 1.7 and 1.9 V at every corner. The tables
   above are from the first switch.

Slice decisions at every crossing (no row)
   At ff_hot_low and ff_hot_high_rc conversion 7 (1.2475 V against the 1.25 V tap) decides high
   in both modes, and stage 3 swings 455 and 495 mV the wrong way in fast mode (248 and 209 mV
   in slow mode). The trip point at 1.25 V is therefore more than 2.5 mV low, which is the
   level-dependent charge of the sampling gate that "Design failures", section "Circuits", lists
   as open. ff_hot fails the same conversion in both modes. sampler_step at ff_hot_low shows the largest spread of any run (3.97 mV, of which
   3.35 mV is the step at 1.25 V), against 2.10 to 2.49 mV at the project's corners.

   At ss_cold_low_rc four conversions in fast mode are wrong, at all three levels and in both
   directions, while slow mode decides all nine right. Stage 3 had moved the right way by at
   least 67 mV at LAT in each of them. The decision seems to be lost after stage 3, in the latch
   and its input inverters, which at ss, -20 C and 1.7 V do not resolve so small a swing within
   the fast slot. ss_cold shows much the same pattern with five wrong conversions, so the low
   passives do not cause it. At ss_cold_high_supply the same devices at 1.9 V miss only
   conversion 7 in fast mode, as tt does.

Offset at ss_cold_low_rc
   The nominal trip point at 0.9 V is +3.54 mV, the largest of the crossings and 0.55 mV above
   ss_cold. The offset bench reads D, so this figure includes the slow latch described above.

Controller delays
-----------------

The controller deck (benches/controller.spice) takes its Liberty clock-to-output delays of
sky130_fd_sc_hd__dfrtp_1 from vdd alone. Below 1.75 V it takes those of ss_cold, above 1.85 V
those of ff_hot. The kit buffers after it follow the crossing's own devices.

.. list-table::
   :header-rows: 1
   :widths: 24 8 34 34

   * - crossing
     - vdd (V)
     - delays taken
     - against the crossing's devices
   * - ff_hot_low
     - 1.7
     - ss_cold (ss_n40C_1v60, rise 747 ps, fall 805 ps)
     - later than fast devices would switch
   * - ss_cold_low_rc
     - 1.7
     - ss_cold (ss_n40C_1v60, rise 747 ps, fall 805 ps)
     - matching
   * - ff_hot_high_rc
     - 1.9
     - ff_hot (ff_100C_1v95, rise 248 ps, fall 267 ps)
     - matching
   * - ss_cold_high_supply
     - 1.9
     - ff_hot (ff_100C_1v95, rise 248 ps, fall 267 ps)
     - earlier than slow devices would switch

Note that the ss_cold_high_supply run therefore does not show a slow controller at 1.9 V, and
the ff_hot_low run does not show a fast one at 1.7 V. The kit has nearer Liberty corners for
both (ss_n40C_1v76 and ff_100C_1v65), which the deck could take if it knew the process. Both
rows hold as run. The slowest buffered edge, 1.31 ns at ss_cold_low_rc, is read 1.5 ns after
its CLK edge (60 % of the 2.5 ns slot), which leaves 0.19 ns.

Crossings
=========

The short benches were run once at the crossings of the specification's ranges by
``make crossings``, on the whole IP with the extracted fb_core and the other blocks
as schematics. Each case names the command that made its figures. A row that
missed is listed as missed, with its figure. Note that function_typical holds the
typical corner alone to 10 mV; away from it, function_corners (30 mV) is the row
that applies, and it is listed too.

slow and cold at 3.6 V
----------------------

.. list-table::
   :header-rows: 1
   :widths: 14 24 20 10 32

   * - Bench
     - Row
     - Figure
     - Status
     - Run
   * - top
     - function_typical
     - 5.546 mV (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml top --corner ss_m40c_3v0 --at vdd=3.6 --at vddd=1.32``
   * - top
     - function_corners
     - 5.546 mV (at most 30)
     - met
     - ``signoff sim crossings/flaband_crossings.toml top --corner ss_m40c_3v0 --at vdd=3.6 --at vddd=1.32``
   * - top
     - ready_time
     - 8.62051 us (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml top --corner ss_m40c_3v0 --at vdd=3.6 --at vddd=1.32``
   * - top
     - ready_settled
     - 0 mV (at most 1.2)
     - met
     - ``signoff sim crossings/flaband_crossings.toml top --corner ss_m40c_3v0 --at vdd=3.6 --at vddd=1.32``
   * - top
     - vce_min
     - 0.689435 V (at least 0.4)
     - met
     - ``signoff sim crossings/flaband_crossings.toml top --corner ss_m40c_3v0 --at vdd=3.6 --at vddd=1.32``
   * - trim
     - trim_step
     - 5.86 mV (at most 6)
     - met
     - ``signoff sim crossings/flaband_crossings.toml trim --corner ss_m40c_3v0 --at vdd=3.6 --at vddd=1.32``
   * - trim
     - trim_range
     - 40 mV (at least 25)
     - met
     - ``signoff sim crossings/flaband_crossings.toml trim --corner ss_m40c_3v0 --at vdd=3.6 --at vddd=1.32``
   * - rejection
     - rejection
     - 62.2787 dB (at least 38)
     - met
     - ``signoff sim crossings/flaband_crossings.toml rejection --corner ss_m40c_3v0 --at vdd=3.6 --at vddd=1.32``
   * - rejection
     - rejection_20meg
     - 59.7834 dB (at least 30)
     - met
     - ``signoff sim crossings/flaband_crossings.toml rejection --corner ss_m40c_3v0 --at vdd=3.6 --at vddd=1.32``
   * - loop
     - loop_stability
     - 92.0068 deg (at least 45)
     - met
     - ``signoff sim crossings/flaband_crossings.toml loop --corner ss_m40c_3v0 --at vdd=3.6 --at vddd=1.32``
   * - cout
     - output_cap
     - 16.6001 pF (at most 20)
     - met
     - ``signoff sim crossings/flaband_crossings.toml cout --corner ss_m40c_3v0``
   * - cc_sizing
     - pole_zero
     - 1.101 (at least 0.8,
     - met
     - ``signoff sim crossings/flaband_crossings.toml cc_sizing --corner ss_m40c_3v0 --at vdd=3.6 --at vddd=1.32``
   * - ramp_1us
     - settle_ramp_1us
     - 3.17597 us (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner ss_m40c_3v0 --at vdd=3.6 --at vddd=1.32``
   * - ramp_1us
     - hbt_vce
     - 1.11523 V (at most 1.5)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner ss_m40c_3v0 --at vdd=3.6 --at vddd=1.32``
   * - ramp_1us
     - ramp_vce
     - 1.11523 V (at most 1.5)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner ss_m40c_3v0 --at vdd=3.6 --at vddd=1.32``
   * - ramp_1us
     - release_1us
     - 1.18986 V (at least 0.85)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner ss_m40c_3v0 --at vdd=3.6 --at vddd=1.32``
   * - ramp_1us
     - mg_peak_1us
     - 2.23419e-18 V (at most 0.2)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner ss_m40c_3v0 --at vdd=3.6 --at vddd=1.32``
   * - ramp_1us
     - vref_peak_1us
     - 0.000283895 mV (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner ss_m40c_3v0 --at vdd=3.6 --at vddd=1.32``
   * - ramp_1us
     - core_ok_early_1us
     - 0 (at most 0)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner ss_m40c_3v0 --at vdd=3.6 --at vddd=1.32``
   * - ramp_10us
     - release_10us
     - 1.18013 V (at least 0.85)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_10us --corner ss_m40c_3v0 --at vdd=3.6 --at vddd=1.32``
   * - ramp_10us
     - mg_peak_10us
     - 2.23419e-18 V (at most 0.2)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_10us --corner ss_m40c_3v0 --at vdd=3.6 --at vddd=1.32``
   * - ramp_10us
     - vref_peak_10us
     - 0.000363456 mV (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_10us --corner ss_m40c_3v0 --at vdd=3.6 --at vddd=1.32``
   * - ramp_10us
     - core_ok_early_10us
     - 0 (at most 0)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_10us --corner ss_m40c_3v0 --at vdd=3.6 --at vddd=1.32``
   * - ramp_10us
     - settle_10us
     - 0.529156 us (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_10us --corner ss_m40c_3v0 --at vdd=3.6 --at vddd=1.32``
   * - wake
     - settle_enable
     - 3.53955 us (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml wake --corner ss_m40c_3v0 --at vdd=3.6 --at vddd=1.32``
   * - wake
     - wake_vce
     - 1.13087 V (at most 1.5)
     - met
     - ``signoff sim crossings/flaband_crossings.toml wake --corner ss_m40c_3v0 --at vdd=3.6 --at vddd=1.32``
   * - wake
     - release_wake
     - 1.19011 V (at least 0.85)
     - met
     - ``signoff sim crossings/flaband_crossings.toml wake --corner ss_m40c_3v0 --at vdd=3.6 --at vddd=1.32``
   * - wake
     - mg_peak_wake
     - 0.0346059 V (at most 0.2)
     - met
     - ``signoff sim crossings/flaband_crossings.toml wake --corner ss_m40c_3v0 --at vdd=3.6 --at vddd=1.32``
   * - wake
     - vref_peak_wake
     - 0.000278445 mV (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml wake --corner ss_m40c_3v0 --at vdd=3.6 --at vddd=1.32``
   * - current
     - supply_current
     - 27.3953 uA (at most 60)
     - met
     - ``signoff sim crossings/flaband_crossings.toml current --corner ss_m40c_3v0 --at vdd=3.6 --at vddd=1.32``
   * - current
     - powerdown_current
     - 1.4492 nA (at most 200)
     - met
     - ``signoff sim crossings/flaband_crossings.toml current --corner ss_m40c_3v0 --at vdd=3.6 --at vddd=1.32``
   * - current
     - powerdown_no_vddd
     - 0.827361 nA (at most 200)
     - met
     - ``signoff sim crossings/flaband_crossings.toml current --corner ss_m40c_3v0 --at vdd=3.6 --at vddd=1.32``
   * - fb_ls_tb
     - shifter_delay
     - 15.813 ns (at most 50)
     - met
     - ``signoff sim crossings/flaband_crossings.toml fb_ls_tb --corner ss_m40c_3v0 --at vdd=3.6 --at vddd=1.32``
   * - dok_trip
     - dok_trip
     - 2.881051 V (at least 2.5,
     - met
     - ``signoff sim crossings/flaband_crossings.toml dok_trip --corner ss_m40c_3v0 --at vdd=3.6``

fast and hot at 3.0 V
---------------------

.. list-table::
   :header-rows: 1
   :widths: 14 24 20 10 32

   * - Bench
     - Row
     - Figure
     - Status
     - Run
   * - top
     - function_typical
     - 5.796 mV (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml top --corner ff_85c_3v6 --at vdd=3.0 --at vddd=1.08``
   * - top
     - function_corners
     - 5.796 mV (at most 30)
     - met
     - ``signoff sim crossings/flaband_crossings.toml top --corner ff_85c_3v6 --at vdd=3.0 --at vddd=1.08``
   * - top
     - ready_time
     - 7.36118 us (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml top --corner ff_85c_3v6 --at vdd=3.0 --at vddd=1.08``
   * - top
     - ready_settled
     - 0 mV (at most 1.2)
     - met
     - ``signoff sim crossings/flaband_crossings.toml top --corner ff_85c_3v6 --at vdd=3.0 --at vddd=1.08``
   * - top
     - vce_min
     - 0.404817 V (at least 0.4)
     - met
     - ``signoff sim crossings/flaband_crossings.toml top --corner ff_85c_3v6 --at vdd=3.0 --at vddd=1.08``
   * - trim
     - trim_step
     - 5.66 mV (at most 6)
     - met
     - ``signoff sim crossings/flaband_crossings.toml trim --corner ff_85c_3v6 --at vdd=3.0 --at vddd=1.08``
   * - trim
     - trim_range
     - 38.42 mV (at least 25)
     - met
     - ``signoff sim crossings/flaband_crossings.toml trim --corner ff_85c_3v6 --at vdd=3.0 --at vddd=1.08``
   * - rejection
     - rejection
     - 50.1488 dB (at least 38)
     - met
     - ``signoff sim crossings/flaband_crossings.toml rejection --corner ff_85c_3v6 --at vdd=3.0 --at vddd=1.08``
   * - rejection
     - rejection_20meg
     - 52.4561 dB (at least 30)
     - met
     - ``signoff sim crossings/flaband_crossings.toml rejection --corner ff_85c_3v6 --at vdd=3.0 --at vddd=1.08``
   * - loop
     - loop_stability
     - 91.945 deg (at least 45)
     - met
     - ``signoff sim crossings/flaband_crossings.toml loop --corner ff_85c_3v6 --at vdd=3.0 --at vddd=1.08``
   * - cout
     - output_cap
     - 13.6317 pF (at most 20)
     - met
     - ``signoff sim crossings/flaband_crossings.toml cout --corner ff_85c_3v6``
   * - cc_sizing
     - pole_zero
     - 1.834 (at least 0.8,
     - missed
     - ``signoff sim crossings/flaband_crossings.toml cc_sizing --corner ff_85c_3v6 --at vdd=3.0 --at vddd=1.08``
   * - ramp_1us
     - settle_ramp_1us
     - 1.82009 us (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner ff_85c_3v6 --at vdd=3.0 --at vddd=1.08``
   * - ramp_1us
     - hbt_vce
     - 0.94436 V (at most 1.5)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner ff_85c_3v6 --at vdd=3.0 --at vddd=1.08``
   * - ramp_1us
     - ramp_vce
     - 0.94436 V (at most 1.5)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner ff_85c_3v6 --at vdd=3.0 --at vddd=1.08``
   * - ramp_1us
     - release_1us
     - 1.15923 V (at least 0.85)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner ff_85c_3v6 --at vdd=3.0 --at vddd=1.08``
   * - ramp_1us
     - mg_peak_1us
     - 5.66104e-11 V (at most 0.2)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner ff_85c_3v6 --at vdd=3.0 --at vddd=1.08``
   * - ramp_1us
     - vref_peak_1us
     - 0.000545242 mV (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner ff_85c_3v6 --at vdd=3.0 --at vddd=1.08``
   * - ramp_1us
     - core_ok_early_1us
     - 0 (at most 0)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner ff_85c_3v6 --at vdd=3.0 --at vddd=1.08``
   * - ramp_10us
     - release_10us
     - 1.19434 V (at least 0.85)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_10us --corner ff_85c_3v6 --at vdd=3.0 --at vddd=1.08``
   * - ramp_10us
     - mg_peak_10us
     - 5.66104e-11 V (at most 0.2)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_10us --corner ff_85c_3v6 --at vdd=3.0 --at vddd=1.08``
   * - ramp_10us
     - vref_peak_10us
     - 0.306027 mV (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_10us --corner ff_85c_3v6 --at vdd=3.0 --at vddd=1.08``
   * - ramp_10us
     - core_ok_early_10us
     - 0 (at most 0)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_10us --corner ff_85c_3v6 --at vdd=3.0 --at vddd=1.08``
   * - ramp_10us
     - settle_10us
     - 0 us (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_10us --corner ff_85c_3v6 --at vdd=3.0 --at vddd=1.08``
   * - wake
     - settle_enable
     - 2.18985 us (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml wake --corner ff_85c_3v6 --at vdd=3.0 --at vddd=1.08``
   * - wake
     - wake_vce
     - 0.981945 V (at most 1.5)
     - met
     - ``signoff sim crossings/flaband_crossings.toml wake --corner ff_85c_3v6 --at vdd=3.0 --at vddd=1.08``
   * - wake
     - release_wake
     - 1.15926 V (at least 0.85)
     - met
     - ``signoff sim crossings/flaband_crossings.toml wake --corner ff_85c_3v6 --at vdd=3.0 --at vddd=1.08``
   * - wake
     - mg_peak_wake
     - 0.031123 V (at most 0.2)
     - met
     - ``signoff sim crossings/flaband_crossings.toml wake --corner ff_85c_3v6 --at vdd=3.0 --at vddd=1.08``
   * - wake
     - vref_peak_wake
     - 0.000542565 mV (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml wake --corner ff_85c_3v6 --at vdd=3.0 --at vddd=1.08``
   * - current
     - supply_current
     - 49.7733 uA (at most 60)
     - met
     - ``signoff sim crossings/flaband_crossings.toml current --corner ff_85c_3v6 --at vdd=3.0 --at vddd=1.08``
   * - current
     - powerdown_current
     - 12.0783 nA (at most 200)
     - met
     - ``signoff sim crossings/flaband_crossings.toml current --corner ff_85c_3v6 --at vdd=3.0 --at vddd=1.08``
   * - current
     - powerdown_no_vddd
     - 0.865636 nA (at most 200)
     - met
     - ``signoff sim crossings/flaband_crossings.toml current --corner ff_85c_3v6 --at vdd=3.0 --at vddd=1.08``
   * - fb_ls_tb
     - shifter_delay
     - 29.707 ns (at most 50)
     - met
     - ``signoff sim crossings/flaband_crossings.toml fb_ls_tb --corner ff_85c_3v6 --at vdd=3.0 --at vddd=1.08``
   * - dok_trip
     - dok_trip
     - 2.900978 V (at least 2.5,
     - met
     - ``signoff sim crossings/flaband_crossings.toml dok_trip --corner ff_85c_3v6 --at vdd=3.0``

slow and hot
------------

.. list-table::
   :header-rows: 1
   :widths: 14 24 20 10 32

   * - Bench
     - Row
     - Figure
     - Status
     - Run
   * - top
     - function_typical
     - 10.232 mV (at most 10)
     - missed
     - ``signoff sim crossings/flaband_crossings.toml top --corner ss_m40c_3v0 --at temp=85``
   * - top
     - function_corners
     - 10.232 mV (at most 30)
     - met
     - ``signoff sim crossings/flaband_crossings.toml top --corner ss_m40c_3v0 --at temp=85``
   * - top
     - ready_time
     - 8.82058 us (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml top --corner ss_m40c_3v0 --at temp=85``
   * - top
     - ready_settled
     - 0 mV (at most 1.2)
     - met
     - ``signoff sim crossings/flaband_crossings.toml top --corner ss_m40c_3v0 --at temp=85``
   * - top
     - vce_min
     - 0.410204 V (at least 0.4)
     - met
     - ``signoff sim crossings/flaband_crossings.toml top --corner ss_m40c_3v0 --at temp=85``
   * - trim
     - trim_step
     - 5.71 mV (at most 6)
     - met
     - ``signoff sim crossings/flaband_crossings.toml trim --corner ss_m40c_3v0``
   * - trim
     - trim_range
     - 38.65 mV (at least 25)
     - met
     - ``signoff sim crossings/flaband_crossings.toml trim --corner ss_m40c_3v0``
   * - rejection
     - rejection
     - 49.3162 dB (at least 38)
     - met
     - ``signoff sim crossings/flaband_crossings.toml rejection --corner ss_m40c_3v0 --at temp=85``
   * - rejection
     - rejection_20meg
     - 53.0115 dB (at least 30)
     - met
     - ``signoff sim crossings/flaband_crossings.toml rejection --corner ss_m40c_3v0 --at temp=85``
   * - loop
     - loop_stability
     - 92.2197 deg (at least 45)
     - met
     - ``signoff sim crossings/flaband_crossings.toml loop --corner ss_m40c_3v0 --at temp=85``
   * - cout
     - output_cap
     - 16.6084 pF (at most 20)
     - met
     - ``signoff sim crossings/flaband_crossings.toml cout --corner ss_m40c_3v0 --at temp=85``
   * - cc_sizing
     - pole_zero
     - 1.973 (at least 0.8,
     - missed
     - ``signoff sim crossings/flaband_crossings.toml cc_sizing --corner ss_m40c_3v0 --at temp=85``
   * - ramp_1us
     - settle_ramp_1us
     - 3.53156 us (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner ss_m40c_3v0 --at temp=85``
   * - ramp_1us
     - hbt_vce
     - 0.944895 V (at most 1.5)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner ss_m40c_3v0 --at temp=85``
   * - ramp_1us
     - ramp_vce
     - 0.978675 V (at most 1.5)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner ss_m40c_3v0 --at temp=85``
   * - ramp_1us
     - release_1us
     - 1.18648 V (at least 0.85)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner ss_m40c_3v0 --at temp=85``
   * - ramp_1us
     - mg_peak_1us
     - 2.19223e-12 V (at most 0.2)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner ss_m40c_3v0 --at temp=85``
   * - ramp_1us
     - vref_peak_1us
     - 0.000437504 mV (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner ss_m40c_3v0 --at temp=85``
   * - ramp_1us
     - core_ok_early_1us
     - 0 (at most 0)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner ss_m40c_3v0 --at temp=85``
   * - ramp_10us
     - release_10us
     - 1.17621 V (at least 0.85)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_10us --corner ss_m40c_3v0 --at temp=85``
   * - ramp_10us
     - mg_peak_10us
     - 2.19223e-12 V (at most 0.2)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_10us --corner ss_m40c_3v0 --at temp=85``
   * - ramp_10us
     - vref_peak_10us
     - 0.000543913 mV (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_10us --corner ss_m40c_3v0 --at temp=85``
   * - ramp_10us
     - core_ok_early_10us
     - 0 (at most 0)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_10us --corner ss_m40c_3v0 --at temp=85``
   * - ramp_10us
     - settle_10us
     - 0.729098 us (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_10us --corner ss_m40c_3v0 --at temp=85``
   * - wake
     - settle_enable
     - 3.88901 us (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml wake --corner ss_m40c_3v0 --at temp=85``
   * - wake
     - wake_vce
     - 1.01133 V (at most 1.5)
     - met
     - ``signoff sim crossings/flaband_crossings.toml wake --corner ss_m40c_3v0 --at temp=85``
   * - wake
     - release_wake
     - 1.18649 V (at least 0.85)
     - met
     - ``signoff sim crossings/flaband_crossings.toml wake --corner ss_m40c_3v0 --at temp=85``
   * - wake
     - mg_peak_wake
     - 0.0274107 V (at most 0.2)
     - met
     - ``signoff sim crossings/flaband_crossings.toml wake --corner ss_m40c_3v0 --at temp=85``
   * - wake
     - vref_peak_wake
     - 0.000432182 mV (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml wake --corner ss_m40c_3v0 --at temp=85``
   * - current
     - supply_current
     - 39.9545 uA (at most 60)
     - met
     - ``signoff sim crossings/flaband_crossings.toml current --corner ss_m40c_3v0 --at temp=85``
   * - current
     - powerdown_current
     - 1.13777 nA (at most 200)
     - met
     - ``signoff sim crossings/flaband_crossings.toml current --corner ss_m40c_3v0 --at temp=85``
   * - current
     - powerdown_no_vddd
     - 0.702451 nA (at most 200)
     - met
     - ``signoff sim crossings/flaband_crossings.toml current --corner ss_m40c_3v0 --at temp=85``
   * - fb_ls_tb
     - shifter_delay
     - 30.506 ns (at most 50)
     - met
     - ``signoff sim crossings/flaband_crossings.toml fb_ls_tb --corner ss_m40c_3v0 --at temp=85``
   * - dok_trip
     - dok_trip
     - 2.896998 V (at least 2.5,
     - met
     - ``signoff sim crossings/flaband_crossings.toml dok_trip --corner ss_m40c_3v0 --at temp=85``

fast and cold
-------------

.. list-table::
   :header-rows: 1
   :widths: 14 24 20 10 32

   * - Bench
     - Row
     - Figure
     - Status
     - Run
   * - top
     - function_typical
     - 3.356 mV (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml top --corner ff_85c_3v6 --at temp=-40``
   * - top
     - function_corners
     - 3.356 mV (at most 30)
     - met
     - ``signoff sim crossings/flaband_crossings.toml top --corner ff_85c_3v6 --at temp=-40``
   * - top
     - ready_time
     - 7.22046 us (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml top --corner ff_85c_3v6 --at temp=-40``
   * - top
     - ready_settled
     - 0 mV (at most 1.2)
     - met
     - ``signoff sim crossings/flaband_crossings.toml top --corner ff_85c_3v6 --at temp=-40``
   * - top
     - vce_min
     - 0.6850318 V (at least 0.4)
     - met
     - ``signoff sim crossings/flaband_crossings.toml top --corner ff_85c_3v6 --at temp=-40``
   * - trim
     - trim_step
     - 5.77 mV (at most 6)
     - met
     - ``signoff sim crossings/flaband_crossings.toml trim --corner ff_85c_3v6``
   * - trim
     - trim_range
     - 39.48 mV (at least 25)
     - met
     - ``signoff sim crossings/flaband_crossings.toml trim --corner ff_85c_3v6``
   * - rejection
     - rejection
     - 61.4338 dB (at least 38)
     - met
     - ``signoff sim crossings/flaband_crossings.toml rejection --corner ff_85c_3v6 --at temp=-40``
   * - rejection
     - rejection_20meg
     - 58.9328 dB (at least 30)
     - met
     - ``signoff sim crossings/flaband_crossings.toml rejection --corner ff_85c_3v6 --at temp=-40``
   * - loop
     - loop_stability
     - 91.866 deg (at least 45)
     - met
     - ``signoff sim crossings/flaband_crossings.toml loop --corner ff_85c_3v6 --at temp=-40``
   * - cout
     - output_cap
     - 13.6248 pF (at most 20)
     - met
     - ``signoff sim crossings/flaband_crossings.toml cout --corner ff_85c_3v6 --at temp=-40``
   * - cc_sizing
     - pole_zero
     - 1.269 (at least 0.8,
     - missed
     - ``signoff sim crossings/flaband_crossings.toml cc_sizing --corner ff_85c_3v6 --at temp=-40``
   * - ramp_1us
     - settle_ramp_1us
     - 1.64855 us (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner ff_85c_3v6 --at temp=-40``
   * - ramp_1us
     - hbt_vce
     - 1.17548 V (at most 1.5)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner ff_85c_3v6 --at temp=-40``
   * - ramp_1us
     - ramp_vce
     - 1.17548 V (at most 1.5)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner ff_85c_3v6 --at temp=-40``
   * - ramp_1us
     - release_1us
     - 1.1663 V (at least 0.85)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner ff_85c_3v6 --at temp=-40``
   * - ramp_1us
     - mg_peak_1us
     - 3.03418e-17 V (at most 0.2)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner ff_85c_3v6 --at temp=-40``
   * - ramp_1us
     - vref_peak_1us
     - 0.000363163 mV (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner ff_85c_3v6 --at temp=-40``
   * - ramp_1us
     - core_ok_early_1us
     - 0 (at most 0)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner ff_85c_3v6 --at temp=-40``
   * - ramp_10us
     - release_10us
     - 1.19568 V (at least 0.85)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_10us --corner ff_85c_3v6 --at temp=-40``
   * - ramp_10us
     - mg_peak_10us
     - 3.03418e-17 V (at most 0.2)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_10us --corner ff_85c_3v6 --at temp=-40``
   * - ramp_10us
     - vref_peak_10us
     - 0.0184985 mV (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_10us --corner ff_85c_3v6 --at temp=-40``
   * - ramp_10us
     - core_ok_early_10us
     - 0 (at most 0)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_10us --corner ff_85c_3v6 --at temp=-40``
   * - ramp_10us
     - settle_10us
     - 0 us (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_10us --corner ff_85c_3v6 --at temp=-40``
   * - wake
     - settle_enable
     - 2.02515 us (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml wake --corner ff_85c_3v6 --at temp=-40``
   * - wake
     - wake_vce
     - 1.12119 V (at most 1.5)
     - met
     - ``signoff sim crossings/flaband_crossings.toml wake --corner ff_85c_3v6 --at temp=-40``
   * - wake
     - release_wake
     - 1.16702 V (at least 0.85)
     - met
     - ``signoff sim crossings/flaband_crossings.toml wake --corner ff_85c_3v6 --at temp=-40``
   * - wake
     - mg_peak_wake
     - 0.0386963 V (at most 0.2)
     - met
     - ``signoff sim crossings/flaband_crossings.toml wake --corner ff_85c_3v6 --at temp=-40``
   * - wake
     - vref_peak_wake
     - 0.000357442 mV (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml wake --corner ff_85c_3v6 --at temp=-40``
   * - current
     - supply_current
     - 34.3917 uA (at most 60)
     - met
     - ``signoff sim crossings/flaband_crossings.toml current --corner ff_85c_3v6 --at temp=-40``
   * - current
     - powerdown_current
     - 9.59045 nA (at most 200)
     - met
     - ``signoff sim crossings/flaband_crossings.toml current --corner ff_85c_3v6 --at temp=-40``
   * - current
     - powerdown_no_vddd
     - 0.838421 nA (at most 200)
     - met
     - ``signoff sim crossings/flaband_crossings.toml current --corner ff_85c_3v6 --at temp=-40``
   * - fb_ls_tb
     - shifter_delay
     - 15.515 ns (at most 50)
     - met
     - ``signoff sim crossings/flaband_crossings.toml fb_ls_tb --corner ff_85c_3v6 --at temp=-40``
   * - dok_trip
     - dok_trip
     - 2.881349 V (at least 2.5,
     - met
     - ``signoff sim crossings/flaband_crossings.toml dok_trip --corner ff_85c_3v6 --at temp=-40``

typical MOS, bcs passives, wcs HBTs
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 24 20 10 32

   * - Bench
     - Row
     - Figure
     - Status
     - Run
   * - top
     - function_typical
     - 16.053 mV (at most 10)
     - missed
     - ``signoff sim crossings/flaband_crossings.toml top --corner tt_passives_bcs_hbt_wcs``
   * - top
     - function_corners
     - 16.053 mV (at most 30)
     - met
     - ``signoff sim crossings/flaband_crossings.toml top --corner tt_passives_bcs_hbt_wcs``
   * - top
     - ready_time
     - 7.46051 us (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml top --corner tt_passives_bcs_hbt_wcs``
   * - top
     - ready_settled
     - 0 mV (at most 1.2)
     - met
     - ``signoff sim crossings/flaband_crossings.toml top --corner tt_passives_bcs_hbt_wcs``
   * - top
     - vce_min
     - 0.5627948 V (at least 0.4)
     - met
     - ``signoff sim crossings/flaband_crossings.toml top --corner tt_passives_bcs_hbt_wcs``
   * - trim
     - trim_step
     - 5.71 mV (at most 6)
     - met
     - ``signoff sim crossings/flaband_crossings.toml trim --corner tt_passives_bcs_hbt_wcs``
   * - trim
     - trim_range
     - 38.93 mV (at least 25)
     - met
     - ``signoff sim crossings/flaband_crossings.toml trim --corner tt_passives_bcs_hbt_wcs``
   * - rejection
     - rejection
     - 58.1295 dB (at least 38)
     - met
     - ``signoff sim crossings/flaband_crossings.toml rejection --corner tt_passives_bcs_hbt_wcs``
   * - rejection
     - rejection_20meg
     - 57.3851 dB (at least 30)
     - met
     - ``signoff sim crossings/flaband_crossings.toml rejection --corner tt_passives_bcs_hbt_wcs``
   * - loop
     - loop_stability
     - 92.0213 deg (at least 45)
     - met
     - ``signoff sim crossings/flaband_crossings.toml loop --corner tt_passives_bcs_hbt_wcs``
   * - cout
     - output_cap
     - 13.6342 pF (at most 20)
     - met
     - ``signoff sim crossings/flaband_crossings.toml cout --corner tt_passives_bcs_hbt_wcs``
   * - cc_sizing
     - pole_zero
     - 1.129 (at least 0.8,
     - met
     - ``signoff sim crossings/flaband_crossings.toml cc_sizing --corner tt_passives_bcs_hbt_wcs``
   * - ramp_1us
     - settle_ramp_1us
     - 1.8559 us (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner tt_passives_bcs_hbt_wcs``
   * - ramp_1us
     - hbt_vce
     - 1.08918 V (at most 1.5)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner tt_passives_bcs_hbt_wcs``
   * - ramp_1us
     - ramp_vce
     - 1.09518 V (at most 1.5)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner tt_passives_bcs_hbt_wcs``
   * - ramp_1us
     - release_1us
     - 1.19173 V (at least 0.85)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner tt_passives_bcs_hbt_wcs``
   * - ramp_1us
     - mg_peak_1us
     - 1.04266e-14 V (at most 0.2)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner tt_passives_bcs_hbt_wcs``
   * - ramp_1us
     - vref_peak_1us
     - 0.000494058 mV (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner tt_passives_bcs_hbt_wcs``
   * - ramp_1us
     - core_ok_early_1us
     - 0 (at most 0)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner tt_passives_bcs_hbt_wcs``
   * - ramp_10us
     - release_10us
     - 1.21576 V (at least 0.85)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_10us --corner tt_passives_bcs_hbt_wcs``
   * - ramp_10us
     - mg_peak_10us
     - 1.04266e-14 V (at most 0.2)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_10us --corner tt_passives_bcs_hbt_wcs``
   * - ramp_10us
     - vref_peak_10us
     - 0.0251965 mV (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_10us --corner tt_passives_bcs_hbt_wcs``
   * - ramp_10us
     - core_ok_early_10us
     - 0 (at most 0)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_10us --corner tt_passives_bcs_hbt_wcs``
   * - ramp_10us
     - settle_10us
     - 0 us (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_10us --corner tt_passives_bcs_hbt_wcs``
   * - wake
     - settle_enable
     - 2.21534 us (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml wake --corner tt_passives_bcs_hbt_wcs``
   * - wake
     - wake_vce
     - 1.11282 V (at most 1.5)
     - met
     - ``signoff sim crossings/flaband_crossings.toml wake --corner tt_passives_bcs_hbt_wcs``
   * - wake
     - release_wake
     - 1.19175 V (at least 0.85)
     - met
     - ``signoff sim crossings/flaband_crossings.toml wake --corner tt_passives_bcs_hbt_wcs``
   * - wake
     - mg_peak_wake
     - 0.0330045 V (at most 0.2)
     - met
     - ``signoff sim crossings/flaband_crossings.toml wake --corner tt_passives_bcs_hbt_wcs``
   * - wake
     - vref_peak_wake
     - 0.000487518 mV (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml wake --corner tt_passives_bcs_hbt_wcs``
   * - current
     - supply_current
     - 42.5039 uA (at most 60)
     - met
     - ``signoff sim crossings/flaband_crossings.toml current --corner tt_passives_bcs_hbt_wcs``
   * - current
     - powerdown_current
     - 2.77751 nA (at most 200)
     - met
     - ``signoff sim crossings/flaband_crossings.toml current --corner tt_passives_bcs_hbt_wcs``
   * - current
     - powerdown_no_vddd
     - 0.761548 nA (at most 200)
     - met
     - ``signoff sim crossings/flaband_crossings.toml current --corner tt_passives_bcs_hbt_wcs``
   * - fb_ls_tb
     - shifter_delay
     - 21.644 ns (at most 50)
     - met
     - ``signoff sim crossings/flaband_crossings.toml fb_ls_tb --corner tt_passives_bcs_hbt_wcs``
   * - dok_trip
     - dok_trip
     - 2.895004 V (at least 2.5,
     - met
     - ``signoff sim crossings/flaband_crossings.toml dok_trip --corner tt_passives_bcs_hbt_wcs``

slow MOS, bcs passives, wcs HBTs
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 24 20 10 32

   * - Bench
     - Row
     - Figure
     - Status
     - Run
   * - top
     - function_typical
     - 11.913 mV (at most 10)
     - missed
     - ``signoff sim crossings/flaband_crossings.toml top --corner ss_passives_bcs_hbt_wcs``
   * - top
     - function_corners
     - 11.913 mV (at most 30)
     - met
     - ``signoff sim crossings/flaband_crossings.toml top --corner ss_passives_bcs_hbt_wcs``
   * - top
     - ready_time
     - 7.84058 us (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml top --corner ss_passives_bcs_hbt_wcs``
   * - top
     - ready_settled
     - 0 mV (at most 1.2)
     - met
     - ``signoff sim crossings/flaband_crossings.toml top --corner ss_passives_bcs_hbt_wcs``
   * - top
     - vce_min
     - 0.670518 V (at least 0.4)
     - met
     - ``signoff sim crossings/flaband_crossings.toml top --corner ss_passives_bcs_hbt_wcs``
   * - trim
     - trim_step
     - 5.6 mV (at most 6)
     - met
     - ``signoff sim crossings/flaband_crossings.toml trim --corner ss_passives_bcs_hbt_wcs``
   * - trim
     - trim_range
     - 37.78 mV (at least 25)
     - met
     - ``signoff sim crossings/flaband_crossings.toml trim --corner ss_passives_bcs_hbt_wcs``
   * - rejection
     - rejection
     - 57.9161 dB (at least 38)
     - met
     - ``signoff sim crossings/flaband_crossings.toml rejection --corner ss_passives_bcs_hbt_wcs``
   * - rejection
     - rejection_20meg
     - 57.161 dB (at least 30)
     - met
     - ``signoff sim crossings/flaband_crossings.toml rejection --corner ss_passives_bcs_hbt_wcs``
   * - loop
     - loop_stability
     - 92.0425 deg (at least 45)
     - met
     - ``signoff sim crossings/flaband_crossings.toml loop --corner ss_passives_bcs_hbt_wcs``
   * - cout
     - output_cap
     - 13.6308 pF (at most 20)
     - met
     - ``signoff sim crossings/flaband_crossings.toml cout --corner ss_passives_bcs_hbt_wcs``
   * - cc_sizing
     - pole_zero
     - 1.356 (at least 0.8,
     - missed
     - ``signoff sim crossings/flaband_crossings.toml cc_sizing --corner ss_passives_bcs_hbt_wcs``
   * - ramp_1us
     - settle_ramp_1us
     - 2.24469 us (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner ss_passives_bcs_hbt_wcs``
   * - ramp_1us
     - hbt_vce
     - 1.21394 V (at most 1.5)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner ss_passives_bcs_hbt_wcs``
   * - ramp_1us
     - ramp_vce
     - 1.22773 V (at most 1.5)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner ss_passives_bcs_hbt_wcs``
   * - ramp_1us
     - release_1us
     - 1.18963 V (at least 0.85)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner ss_passives_bcs_hbt_wcs``
   * - ramp_1us
     - mg_peak_1us
     - 6.68156e-19 V (at most 0.2)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner ss_passives_bcs_hbt_wcs``
   * - ramp_1us
     - vref_peak_1us
     - 0.000369967 mV (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner ss_passives_bcs_hbt_wcs``
   * - ramp_1us
     - core_ok_early_1us
     - 0 (at most 0)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner ss_passives_bcs_hbt_wcs``
   * - ramp_10us
     - release_10us
     - 1.21136 V (at least 0.85)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_10us --corner ss_passives_bcs_hbt_wcs``
   * - ramp_10us
     - mg_peak_10us
     - 6.68156e-19 V (at most 0.2)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_10us --corner ss_passives_bcs_hbt_wcs``
   * - ramp_10us
     - vref_peak_10us
     - 0.000572824 mV (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_10us --corner ss_passives_bcs_hbt_wcs``
   * - ramp_10us
     - core_ok_early_10us
     - 0 (at most 0)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_10us --corner ss_passives_bcs_hbt_wcs``
   * - ramp_10us
     - settle_10us
     - 0 us (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_10us --corner ss_passives_bcs_hbt_wcs``
   * - wake
     - settle_enable
     - 2.58 us (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml wake --corner ss_passives_bcs_hbt_wcs``
   * - wake
     - wake_vce
     - 1.18195 V (at most 1.5)
     - met
     - ``signoff sim crossings/flaband_crossings.toml wake --corner ss_passives_bcs_hbt_wcs``
   * - wake
     - release_wake
     - 1.18964 V (at least 0.85)
     - met
     - ``signoff sim crossings/flaband_crossings.toml wake --corner ss_passives_bcs_hbt_wcs``
   * - wake
     - mg_peak_wake
     - 0.0280371 V (at most 0.2)
     - met
     - ``signoff sim crossings/flaband_crossings.toml wake --corner ss_passives_bcs_hbt_wcs``
   * - wake
     - vref_peak_wake
     - 0.000368343 mV (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml wake --corner ss_passives_bcs_hbt_wcs``
   * - current
     - supply_current
     - 32.8497 uA (at most 60)
     - met
     - ``signoff sim crossings/flaband_crossings.toml current --corner ss_passives_bcs_hbt_wcs``
   * - current
     - powerdown_current
     - 0.879553 nA (at most 200)
     - met
     - ``signoff sim crossings/flaband_crossings.toml current --corner ss_passives_bcs_hbt_wcs``
   * - current
     - powerdown_no_vddd
     - 0.688646 nA (at most 200)
     - met
     - ``signoff sim crossings/flaband_crossings.toml current --corner ss_passives_bcs_hbt_wcs``
   * - fb_ls_tb
     - shifter_delay
     - 17.186 ns (at most 50)
     - met
     - ``signoff sim crossings/flaband_crossings.toml fb_ls_tb --corner ss_passives_bcs_hbt_wcs``
   * - dok_trip
     - dok_trip
     - 2.890969 V (at least 2.5,
     - met
     - ``signoff sim crossings/flaband_crossings.toml dok_trip --corner ss_passives_bcs_hbt_wcs``

fast MOS, wcs passives and HBTs
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 24 20 10 32

   * - Bench
     - Row
     - Figure
     - Status
     - Run
   * - top
     - function_typical
     - 9.726 mV (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml top --corner ff_passives_wcs``
   * - top
     - function_corners
     - 9.726 mV (at most 30)
     - met
     - ``signoff sim crossings/flaband_crossings.toml top --corner ff_passives_wcs``
   * - top
     - ready_time
     - 7.96046 us (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml top --corner ff_passives_wcs``
   * - top
     - ready_settled
     - 0 mV (at most 1.2)
     - met
     - ``signoff sim crossings/flaband_crossings.toml top --corner ff_passives_wcs``
   * - top
     - vce_min
     - 0.468302 V (at least 0.4)
     - met
     - ``signoff sim crossings/flaband_crossings.toml top --corner ff_passives_wcs``
   * - trim
     - trim_step
     - 5.86 mV (at most 6)
     - met
     - ``signoff sim crossings/flaband_crossings.toml trim --corner ff_passives_wcs``
   * - trim
     - trim_range
     - 40.07 mV (at least 25)
     - met
     - ``signoff sim crossings/flaband_crossings.toml trim --corner ff_passives_wcs``
   * - rejection
     - rejection
     - 58.8002 dB (at least 38)
     - met
     - ``signoff sim crossings/flaband_crossings.toml rejection --corner ff_passives_wcs``
   * - rejection
     - rejection_20meg
     - 59.2653 dB (at least 30)
     - met
     - ``signoff sim crossings/flaband_crossings.toml rejection --corner ff_passives_wcs``
   * - loop
     - loop_stability
     - 92.0768 deg (at least 45)
     - met
     - ``signoff sim crossings/flaband_crossings.toml loop --corner ff_passives_wcs``
   * - cout
     - output_cap
     - 16.6081 pF (at most 20)
     - met
     - ``signoff sim crossings/flaband_crossings.toml cout --corner ff_passives_wcs``
   * - cc_sizing
     - pole_zero
     - 0.7921 (at least 0.8,
     - missed
     - ``signoff sim crossings/flaband_crossings.toml cc_sizing --corner ff_passives_wcs``
   * - ramp_1us
     - settle_ramp_1us
     - 2.73818 us (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner ff_passives_wcs``
   * - ramp_1us
     - hbt_vce
     - 0.94019 V (at most 1.5)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner ff_passives_wcs``
   * - ramp_1us
     - ramp_vce
     - 0.94019 V (at most 1.5)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner ff_passives_wcs``
   * - ramp_1us
     - release_1us
     - 1.17796 V (at least 0.85)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner ff_passives_wcs``
   * - ramp_1us
     - mg_peak_1us
     - 1.01013e-10 V (at most 0.2)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner ff_passives_wcs``
   * - ramp_1us
     - vref_peak_1us
     - 0.000412892 mV (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner ff_passives_wcs``
   * - ramp_1us
     - core_ok_early_1us
     - 0 (at most 0)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_1us --corner ff_passives_wcs``
   * - ramp_10us
     - release_10us
     - 1.20107 V (at least 0.85)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_10us --corner ff_passives_wcs``
   * - ramp_10us
     - mg_peak_10us
     - 1.01013e-10 V (at most 0.2)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_10us --corner ff_passives_wcs``
   * - ramp_10us
     - vref_peak_10us
     - 0.000848353 mV (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_10us --corner ff_passives_wcs``
   * - ramp_10us
     - core_ok_early_10us
     - 0 (at most 0)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_10us --corner ff_passives_wcs``
   * - ramp_10us
     - settle_10us
     - 0 us (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml ramp_10us --corner ff_passives_wcs``
   * - wake
     - settle_enable
     - 3.12881 us (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml wake --corner ff_passives_wcs``
   * - wake
     - wake_vce
     - 0.985186 V (at most 1.5)
     - met
     - ``signoff sim crossings/flaband_crossings.toml wake --corner ff_passives_wcs``
   * - wake
     - release_wake
     - 1.17795 V (at least 0.85)
     - met
     - ``signoff sim crossings/flaband_crossings.toml wake --corner ff_passives_wcs``
   * - wake
     - mg_peak_wake
     - 0.0374128 V (at most 0.2)
     - met
     - ``signoff sim crossings/flaband_crossings.toml wake --corner ff_passives_wcs``
   * - wake
     - vref_peak_wake
     - 0.000409755 mV (at most 10)
     - met
     - ``signoff sim crossings/flaband_crossings.toml wake --corner ff_passives_wcs``
   * - current
     - supply_current
     - 41.1976 uA (at most 60)
     - met
     - ``signoff sim crossings/flaband_crossings.toml current --corner ff_passives_wcs``
   * - current
     - powerdown_current
     - 27.0219 nA (at most 200)
     - met
     - ``signoff sim crossings/flaband_crossings.toml current --corner ff_passives_wcs``
   * - current
     - powerdown_no_vddd
     - 1.06868 nA (at most 200)
     - met
     - ``signoff sim crossings/flaband_crossings.toml current --corner ff_passives_wcs``
   * - fb_ls_tb
     - shifter_delay
     - 27.449 ns (at most 50)
     - met
     - ``signoff sim crossings/flaband_crossings.toml fb_ls_tb --corner ff_passives_wcs``
   * - dok_trip
     - dok_trip
     - 2.888929 V (at least 2.5,
     - met
     - ``signoff sim crossings/flaband_crossings.toml dok_trip --corner ff_passives_wcs``


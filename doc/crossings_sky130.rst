Crossings run on SKY130
=======================

Run: ``signoff sim studies/crossings_sky130.toml osc startup hold --schematic --samples 0 --corner ss_cold_low,ff_hot_low,ss_fast_passives_cold,ss_fast_passives_hot,ff_slow_passives_cold,ff_slow_passives_hot,sf,fs -j 6 --out build/crossings/sky130`` and ``signoff sim studies/crossings_sky130.toml hold --schematic --corner ff_slow_passives_hot -j 6 --out build/crossings/sky130/mismatch`` at commit 4b36705, written by ``python3 studies/crossings.py``. The benches are those of sign-off on the schematic netlist; the corners combine the ranges of the specification (process, -40 to 125 C, 1.62 to 1.98 V, resistor and capacitor corners) beyond its three sign-off corners. The freq and idd rows are set at tt and 27 C only, so their figures here are for information.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - Temperature (C)
     - Supply (V)
     - Resistor and capacitor
   * - ss_cold_low
     - ss
     - -40
     - 1.62
     - high
   * - ff_hot_low
     - ff
     - 125
     - 1.62
     - low
   * - ss_fast_passives_cold
     - ss
     - -40
     - 1.8
     - low
   * - ss_fast_passives_hot
     - ss
     - 125
     - 1.8
     - low
   * - ff_slow_passives_cold
     - ff
     - -40
     - 1.8
     - high
   * - ff_slow_passives_hot
     - ff
     - 125
     - 1.8
     - high
   * - sf
     - sf
     - 27
     - 1.8
     - typical
   * - fs
     - fs
     - 27
     - 1.8
     - typical

.. list-table:: osc bench
   :header-rows: 1

   * - Corner
     - Frequency (kHz)
     - Duty (%)
     - Supply current (uA)
     - Charging current (nA)
   * - ss_cold_low
     - 78.13
     - 49.99
     - 0.801
     - 55.2
   * - ff_hot_low
     - 116.22
     - 49.99
     - 0.606
     - 38.4
   * - ss_fast_passives_cold
     - 132.79
     - 49.99
     - 1.108
     - 75.1
   * - ss_fast_passives_hot
     - 127.90
     - 49.99
     - 0.704
     - 44.7
   * - ff_slow_passives_cold
     - 74.81
     - 49.99
     - 0.733
     - 50.1
   * - ff_slow_passives_hot
     - 70.70
     - 49.97
     - 0.470
     - 27.2
   * - sf
     - 98.30
     - 49.98
     - 0.699
     - 46.7
   * - fs
     - 91.20
     - 50.00
     - 0.791
     - 53.5

.. list-table:: startup bench, first edge / reference settling / settled period (us)
   :header-rows: 1

   * - Corner
     - Supply (V)
     - Ramp 1 us
     - Ramp 100 us
   * - ss_cold_low
     - 1.62
     - 38.05 / 32.28 / 12.80
     - 10.86 / 4.79 / 12.80
   * - ss_cold_low
     - 1.98
     - 37.98 / 29.50 / 12.88
     - 6.35 / 0.00 / 12.88
   * - ff_hot_low
     - 1.62
     - 32.68 / 38.07 / 8.60
     - 3.59 / 6.45 / 8.60
   * - ff_hot_low
     - 1.98
     - 30.05 / 17.57 / 8.76
     - 0.03 / 5.81 / 8.76
   * - ss_fast_passives_cold
     - 1.62
     - 28.52 / 24.25 / 7.50
     - 0.87 / 0.00 / 7.50
   * - ss_fast_passives_cold
     - 1.98
     - 28.07 / 21.79 / 7.56
     - 0.39 / 0.00 / 7.56
   * - ss_fast_passives_hot
     - 1.62
     - 35.10 / 38.15 / 7.75
     - 1.98 / 0.00 / 7.75
   * - ss_fast_passives_hot
     - 1.98
     - 32.65 / 27.20 / 7.89
     - 3.02 / 4.13 / 7.89
   * - ff_slow_passives_cold
     - 1.62
     - 34.85 / 29.47 / 13.32
     - 0.70 / 0.00 / 13.32
   * - ff_slow_passives_cold
     - 1.98
     - 36.72 / 28.40 / 13.40
     - 4.04 / 0.00 / 13.41
   * - ff_slow_passives_hot
     - 1.62
     - 43.79 / 48.62 / 14.06
     - 4.25 / 11.32 / 14.03
   * - ff_slow_passives_hot
     - 1.98
     - 34.96 / 34.21 / 14.26
     - 2.15 / 11.53 / 14.26
   * - sf
     - 1.62
     - 38.59 / 35.71 / 10.12
     - 3.27 / 0.00 / 10.12
   * - sf
     - 1.98
     - 39.35 / 33.72 / 10.23
     - 4.94 / 0.00 / 10.23
   * - fs
     - 1.62
     - 31.33 / 28.82 / 10.91
     - 2.09 / 0.00 / 10.92
   * - fs
     - 1.98
     - 32.73 / 27.72 / 11.04
     - 4.27 / 0.00 / 11.04

.. list-table:: startup bench at the points of startup_between, first edge / reference settling / settled period (us)
   :header-rows: 1

   * - Corner
     - Supply (V)
     - Ramp 1 us
   * - ss_cold_low
     - 1.7
     - 37.67 / 31.29 / 12.82
   * - ss_cold_low
     - 1.8
     - 37.55 / 30.39 / 12.84
   * - ss_cold_low
     - 1.86
     - 37.68 / 30.07 / 12.85
   * - ss_cold_low
     - 1.9
     - 37.79 / 29.86 / 12.86
   * - ss_cold_low
     - 1.94
     - 37.89 / 29.69 / 12.87
   * - ff_hot_low
     - 1.7
     - 33.38 / 38.17 / 8.65
   * - ff_hot_low
     - 1.8
     - 34.31 / 38.03 / 8.69
   * - ff_hot_low
     - 1.86
     - 34.89 / 37.96 / 8.72
   * - ff_hot_low
     - 1.9
     - 35.27 / 37.91 / 8.73
   * - ff_hot_low
     - 1.94
     - 33.48 / 34.76 / 8.75
   * - ss_fast_passives_cold
     - 1.7
     - 28.10 / 23.39 / 7.51
   * - ss_fast_passives_cold
     - 1.8
     - 27.88 / 22.59 / 7.53
   * - ss_fast_passives_cold
     - 1.86
     - 27.89 / 22.25 / 7.54
   * - ss_fast_passives_cold
     - 1.9
     - 27.94 / 22.09 / 7.55
   * - ss_fast_passives_cold
     - 1.94
     - 28.01 / 21.95 / 7.56
   * - ss_fast_passives_hot
     - 1.7
     - 35.52 / 37.79 / 7.78
   * - ss_fast_passives_hot
     - 1.8
     - 36.20 / 37.60 / 7.82
   * - ss_fast_passives_hot
     - 1.86
     - 36.65 / 37.62 / 7.84
   * - ss_fast_passives_hot
     - 1.9
     - 36.97 / 37.66 / 7.86
   * - ss_fast_passives_hot
     - 1.94
     - 37.05 / 37.46 / 7.87
   * - ff_slow_passives_cold
     - 1.7
     - 35.17 / 29.09 / 13.34
   * - ff_slow_passives_cold
     - 1.8
     - 35.79 / 28.89 / 13.37
   * - ff_slow_passives_cold
     - 1.86
     - 36.17 / 28.78 / 13.38
   * - ff_slow_passives_cold
     - 1.9
     - 36.38 / 28.68 / 13.39
   * - ff_slow_passives_cold
     - 1.94
     - 36.57 / 28.56 / 13.40
   * - ff_slow_passives_hot
     - 1.7
     - 44.82 / 48.44 / 14.08
   * - ff_slow_passives_hot
     - 1.8
     - 46.18 / 48.39 / 14.14
   * - ff_slow_passives_hot
     - 1.86
     - 38.87 / 23.51 / 14.18
   * - ff_slow_passives_hot
     - 1.9
     - 36.85 / 30.83 / 14.21
   * - ff_slow_passives_hot
     - 1.94
     - 35.75 / 32.96 / 14.22
   * - sf
     - 1.7
     - 38.63 / 35.07 / 10.14
   * - sf
     - 1.8
     - 38.60 / 34.46 / 10.18
   * - sf
     - 1.86
     - 38.71 / 34.13 / 10.19
   * - sf
     - 1.9
     - 38.88 / 33.95 / 10.21
   * - sf
     - 1.94
     - 39.10 / 33.83 / 10.22
   * - fs
     - 1.7
     - 31.59 / 28.46 / 10.93
   * - fs
     - 1.8
     - 31.98 / 28.04 / 10.98
   * - fs
     - 1.86
     - 32.18 / 27.96 / 10.98
   * - fs
     - 1.9
     - 32.36 / 27.92 / 11.02
   * - fs
     - 1.94
     - 32.54 / 27.83 / 11.03

.. list-table:: hold bench, SU (V) / least H (%) / late edges
   :header-rows: 1

   * - Corner
     - 1.62 V, 1 us ramp
     - 1.98 V, 1 us ramp
   * - ss_cold_low
     - 0.0000 / 99.96 / 31
     - 0.0000 / 99.97 / 31
   * - ff_hot_low
     - 0.0011 / 99.95 / 46
     - 0.0106 / 99.96 / 45
   * - ss_fast_passives_cold
     - 0.0000 / 99.95 / 54
     - 0.0000 / 99.96 / 54
   * - ss_fast_passives_hot
     - 0.0002 / 99.95 / 51
     - 0.0046 / 99.96 / 51
   * - ff_slow_passives_cold
     - 0.0000 / 99.96 / 30
     - 0.0000 / 99.97 / 30
   * - ff_slow_passives_hot
     - 0.0021 / 99.95 / 29
     - 0.0167 / 99.96 / 28
   * - sf
     - 0.0000 / 99.96 / 40
     - 0.0003 / 99.97 / 39
   * - fs
     - 0.0000 / 99.94 / 36
     - 0.0002 / 99.95 / 36

The frequency ranges from 70.705 to 132.79 kHz over these corners.
The supply current ranges from 0.4696 to 1.1078 uA over these corners.
The latest first edge that meets the row is 43.79 us, at ff_slow_passives_hot, 1.62 V, 1 us ramp.
The startup rows of studies/crossings_sky130.toml (startup_between) are the project's, not the specification's.
The latest first edge that meets the startup_between row is 46.18 us, at ff_slow_passives_hot, 1.8 V, 1 us ramp.
The hold bench and its rows (hold_su, hold_h, hold_edges, hold_su_mc, hold_h_mc, hold_edges_mc) are those of studies/crossings_sky130.toml, not of the specification.
Over 30 mismatch samples at ff_slow_passives_hot, 1.98 V and a 1 us ramp, the ranges are: SU 0.015548 to 0.017958 V, least H 99.96 to 99.961 %, late edges 27 to 30.

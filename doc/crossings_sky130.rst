Crossings run on SKY130
=======================

Run: ``signoff sim studies/crossings_sky130.toml osc startup hold --schematic --samples 0 --corner ss_cold_low,ff_hot_low,ss_fast_passives_cold,ss_fast_passives_hot,ff_slow_passives_cold,ff_slow_passives_hot,sf,fs -j 8 --out build/crossings/sky130`` and ``signoff sim studies/crossings_sky130.toml hold --schematic --corner ff_slow_passives_hot -j 8 --out build/crossings/sky130/mismatch`` at commit 8fad5e1, written by ``python3 studies/crossings.py``. The benches are those of sign-off on the schematic netlist; the corners combine the ranges of the specification (process, -40 to 125 C, 1.62 to 1.98 V, resistor and capacitor corners) beyond its three sign-off corners. The freq and idd rows are set at tt and 27 C only, so their figures here are for information.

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
     - 116.19
     - 50.00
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
     - 70.67
     - 49.97
     - 0.470
     - 27.2
   * - sf
     - 98.28
     - 49.99
     - 0.700
     - 46.7
   * - fs
     - 91.20
     - 50.03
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
     - 38.30 / 32.54 / 12.80
     - 11.55 / 5.51 / 12.80
   * - ss_cold_low
     - 1.98
     - 37.98 / 29.51 / 12.88
     - 0.65 / 0.00 / 12.88
   * - ff_hot_low
     - 1.62
     - 32.69 / 38.09 / 8.60
     - 3.65 / 6.47 / 8.60
   * - ff_hot_low
     - 1.98
     - 37.83 / 38.37 / 8.76
     - 0.04 / 5.80 / 8.76
   * - ss_fast_passives_cold
     - 1.62
     - 28.83 / 24.56 / 7.50
     - 1.55 / 0.00 / 7.50
   * - ss_fast_passives_cold
     - 1.98
     - 28.07 / 21.79 / 7.56
     - 1.03 / 0.00 / 7.56
   * - ss_fast_passives_hot
     - 1.62
     - 35.11 / 38.20 / 7.74
     - 1.99 / 0.00 / 7.75
   * - ss_fast_passives_hot
     - 1.98
     - 37.89 / 37.76 / 7.89
     - 3.01 / 4.15 / 7.89
   * - ff_slow_passives_cold
     - 1.62
     - 34.83 / 29.45 / 13.32
     - 1.41 / 0.00 / 13.32
   * - ff_slow_passives_cold
     - 1.98
     - 36.73 / 28.44 / 13.41
     - 4.71 / 0.00 / 13.41
   * - ff_slow_passives_hot
     - 1.62
     - 43.78 / 48.63 / 14.03
     - 4.24 / 11.31 / 14.03
   * - ff_slow_passives_hot
     - 1.98
     - 47.74 / 31.80 / 14.27
     - 2.17 / 11.53 / 14.25
   * - sf
     - 1.62
     - 38.60 / 35.73 / 10.12
     - 3.71 / 0.00 / 10.12
   * - sf
     - 1.98
     - 39.37 / 33.73 / 10.23
     - 0.21 / 0.00 / 10.22
   * - fs
     - 1.62
     - 31.33 / 28.84 / 10.91
     - 2.48 / 0.00 / 10.91
   * - fs
     - 1.98
     - 32.74 / 27.73 / 11.04
     - 4.65 / 0.00 / 11.04

.. list-table:: hold bench, SU (V) / least H (%) / late edges
   :header-rows: 1

   * - Corner
     - 1.62 V, 1 us ramp
     - 1.98 V, 1 us ramp
   * - ss_cold_low
     - 0.0000 / 99.96 / 31
     - 0.0000 / 99.97 / 31
   * - ff_hot_low
     - 0.0011 / 99.95 / 47
     - 0.0106 / 99.95 / 46
   * - ss_fast_passives_cold
     - 0.0000 / 99.95 / 54
     - 0.0000 / 99.96 / 54
   * - ss_fast_passives_hot
     - 0.0002 / 99.95 / 52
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

The frequency ranges from 70.672 to 132.79 kHz over these corners.
The supply current ranges from 0.47013 to 1.1078 uA over these corners.
The latest first edge that meets the row is 47.74 us, at ff_slow_passives_hot, 1.98 V, 1 us ramp.
The hold bench and its rows (hold_su, hold_h, hold_edges, hold_su_mc, hold_h_mc, hold_edges_mc) are those of studies/crossings_sky130.toml, not of the specification.
Over 30 mismatch samples at ff_slow_passives_hot, 1.98 V and a 1 us ramp, the ranges are: SU 0.015548 to 0.017963 V, least H 99.959 to 99.961 %, late edges 27 to 29.

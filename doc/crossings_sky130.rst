Crossings run on SKY130
=======================

Run: ``signoff sim studies/crossings_sky130.toml osc startup --schematic --samples 0 --corner ss_cold_low,ff_hot_low,ss_fast_passives_cold,ss_fast_passives_hot,ff_slow_passives_cold,ff_slow_passives_hot,sf,fs -j 3 --out build/crossings/sky130`` at commit 67478dc, written by ``python3 studies/crossings.py``. The benches are those of sign-off on the schematic netlist; the corners combine the ranges of the specification (process, -40 to 125 C, 1.62 to 1.98 V, resistor and capacitor corners) beyond its three sign-off corners. The freq and idd rows are set at tt and 27 C only, so their figures here are for information.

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
     - 116.11
     - 49.98
     - 0.607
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
     - 70.72
     - 50.00
     - 0.469
     - 27.2
   * - sf
     - 98.32
     - 49.98
     - 0.699
     - 46.7
   * - fs
     - 91.35
     - 50.00
     - 0.787
     - 53.5

.. list-table:: startup bench, first edge / reference settling / settled period (us)
   :header-rows: 1

   * - Corner
     - Supply (V)
     - Ramp 1 us
     - Ramp 100 us
   * - ss_cold_low
     - 1.62
     - 38.37 / 32.62 / 12.80
     - 11.69 / 5.67 / 12.80
   * - ss_cold_low
     - 1.98
     - 38.13 / 29.67 / 12.88
     - 0.81 / 0.00 / 12.88
   * - ff_hot_low
     - 1.62
     - 32.81 / 38.28 / 8.61
     - 3.75 / 6.45 / 8.60
   * - ff_hot_low
     - 1.98
     - 33.33 / 36.98 / 8.76
     - 0.20 / 5.84 / 8.77
   * - ss_fast_passives_cold
     - 1.62
     - 28.91 / 24.66 / 7.50
     - 1.66 / 0.00 / 7.50
   * - ss_fast_passives_cold
     - 1.98
     - 28.19 / 21.93 / 7.56
     - 1.15 / 0.00 / 7.56
   * - ss_fast_passives_hot
     - 1.62
     - 35.21 / 38.43 / 7.73
     - 2.14 / 0.00 / 7.75
   * - ss_fast_passives_hot
     - 1.98
     - 38.93 / 25.32 / 7.88
     - 3.14 / 4.17 / 7.88
   * - ff_slow_passives_cold
     - 1.62
     - 34.97 / 29.62 / 13.32
     - 1.58 / 0.00 / 13.32
   * - ff_slow_passives_cold
     - 1.98
     - 36.87 / 28.59 / 13.41
     - 4.89 / 0.00 / 13.41
   * - ff_slow_passives_hot
     - 1.62
     - 44.02 / 48.90 / 14.04
     - 4.46 / 11.33 / 14.03
   * - ff_slow_passives_hot
     - 1.98
     - 36.58 / 49.92 / 14.25
     - 2.41 / 11.76 / 14.25
   * - sf
     - 1.62
     - 38.74 / 35.92 / 10.12
     - 3.82 / 0.00 / 10.12
   * - sf
     - 1.98
     - 39.44 / 33.83 / 10.23
     - 0.33 / 0.00 / 10.23
   * - fs
     - 1.62
     - 31.49 / 28.99 / 10.90
     - 2.62 / 0.00 / 10.91
   * - fs
     - 1.98
     - 32.86 / 27.88 / 11.04
     - 4.80 / 0.00 / 11.03

The frequency ranges from 70.718 to 132.79 kHz over these corners.
The supply current ranges from 0.46873 to 1.1078 uA over these corners.
The latest first edge that meets the row is 44.02 us, at ff_slow_passives_hot, 1.62 V, 1 us ramp.

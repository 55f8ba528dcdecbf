Crossings run on SKY130
=======================

Run: ``signoff sim studies/crossings_sky130.toml osc startup --schematic --samples 0 --corner ss_cold_low,ff_hot_low,ss_fast_passives_cold,ss_fast_passives_hot,ff_slow_passives_cold,ff_slow_passives_hot,sf,fs -j 3 --out build/crossings/sky130`` at commit fe9739c, written by ``python3 studies/crossings.py``. The benches are those of sign-off on the schematic netlist; the corners combine the ranges of the specification (process, -40 to 125 C, 1.62 to 1.98 V, resistor and capacitor corners) beyond its three sign-off corners. The freq and idd rows are set at tt and 27 C only, so their figures here are for information.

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
     - 77.99
     - 49.99
     - 0.801
     - 55.2
   * - ff_hot_low
     - 116.08
     - 50.01
     - 0.605
     - 38.4
   * - ss_fast_passives_cold
     - 132.56
     - 49.99
     - 1.107
     - 75.1
   * - ss_fast_passives_hot
     - 127.70
     - 49.99
     - 0.704
     - 44.7
   * - ff_slow_passives_cold
     - 74.71
     - 49.97
     - 0.732
     - 50.1
   * - ff_slow_passives_hot
     - 70.62
     - 50.01
     - 0.468
     - 27.2
   * - sf
     - 98.12
     - 49.99
     - 0.699
     - 46.7
   * - fs
     - 90.97
     - 49.98
     - 0.793
     - 53.5

.. list-table:: startup bench, first edge / reference settling / settled period (us)
   :header-rows: 1

   * - Corner
     - Supply (V)
     - Ramp 1 us
     - Ramp 100 us
   * - ss_cold_low
     - 1.62
     - 38.39 / 32.65 / 12.82
     - 11.71 / 5.70 / 12.82
   * - ss_cold_low
     - 1.98
     - 38.15 / 29.69 / 12.90
     - 0.83 / 0.00 / 12.90
   * - ff_hot_low
     - 1.62
     - 32.82 / 38.30 / 8.61
     - 3.83 / 6.47 / 8.61
   * - ff_hot_low
     - 1.98
     - 33.35 / 37.00 / 8.77
     - 0.27 / 5.85 / 8.78
   * - ss_fast_passives_cold
     - 1.62
     - 28.92 / 24.66 / 7.51
     - 1.68 / 0.00 / 7.51
   * - ss_fast_passives_cold
     - 1.98
     - 28.20 / 21.95 / 7.58
     - 1.19 / 0.00 / 7.58
   * - ss_fast_passives_hot
     - 1.62
     - 35.22 / 38.40 / 7.76
     - 2.16 / 0.00 / 7.76
   * - ss_fast_passives_hot
     - 1.98
     - 38.94 / 25.32 / 7.90
     - 3.21 / 4.18 / 7.90
   * - ff_slow_passives_cold
     - 1.62
     - 34.98 / 29.63 / 13.35
     - 1.60 / 0.00 / 13.35
   * - ff_slow_passives_cold
     - 1.98
     - 36.89 / 28.61 / 13.43
     - 4.94 / 0.00 / 13.44
   * - ff_slow_passives_hot
     - 1.62
     - 44.05 / 48.92 / 14.06
     - 4.51 / 11.34 / 14.05
   * - ff_slow_passives_hot
     - 1.98
     - 36.58 / 49.91 / 14.27
     - 2.48 / 11.77 / 14.27
   * - sf
     - 1.62
     - 38.76 / 35.94 / 10.13
     - 3.85 / 0.00 / 10.13
   * - sf
     - 1.98
     - 39.46 / 33.85 / 10.24
     - 0.37 / 0.00 / 10.24
   * - fs
     - 1.62
     - 31.50 / 29.02 / 10.92
     - 2.65 / 0.00 / 10.95
   * - fs
     - 1.98
     - 32.88 / 27.89 / 11.05
     - 4.87 / 0.00 / 11.05

The frequency ranges from 70.622 to 132.56 kHz over these corners.
The supply current ranges from 0.46814 to 1.1074 uA over these corners.
The latest first edge that meets the row is 44.05 us, at ff_slow_passives_hot, 1.62 V, 1 us ramp.

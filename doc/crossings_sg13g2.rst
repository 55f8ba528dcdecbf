Crossings run on SG13G2
=======================

Run: ``signoff sim studies/crossings_sg13g2.toml osc startup --schematic --samples 0 --corner ss_cold_low,ff_hot_low,ss_fast_passives_cold,ss_fast_passives_hot,ff_slow_passives_cold,ff_slow_passives_hot,sf,fs,tt_hot_high -j 6 --out build/crossings/sg13g2`` at commit 4b36705, written by ``python3 studies/crossings.py --kit sg13g2``. The benches are those of sign-off on the schematic netlist; the corners combine the ranges of the specification (process, -40 to 125 C, 1.08 to 1.32 V, resistor and capacitor corners) beyond its three sign-off corners. The freq and idd rows are set at tt and 27 C only, so their figures here are for information.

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
     - 1.08
     - wcs
   * - ff_hot_low
     - ff
     - 125
     - 1.08
     - bcs
   * - ss_fast_passives_cold
     - ss
     - -40
     - 1.2
     - bcs
   * - ss_fast_passives_hot
     - ss
     - 125
     - 1.2
     - bcs
   * - ff_slow_passives_cold
     - ff
     - -40
     - 1.2
     - wcs
   * - ff_slow_passives_hot
     - ff
     - 125
     - 1.2
     - wcs
   * - sf
     - sf
     - 27
     - 1.2
     - typical
   * - fs
     - fs
     - 27
     - 1.2
     - typical
   * - tt_hot_high
     - tt
     - 125
     - 1.32
     - typical

.. list-table:: osc bench
   :header-rows: 1

   * - Corner
     - Frequency (kHz)
     - Duty (%)
     - Supply current (uA)
     - Charging current (nA)
   * - ss_cold_low
     - 73.72
     - 49.99
     - 0.418
     - 44.7
   * - ff_hot_low
     - 134.49
     - 49.99
     - 0.833
     - 47.4
   * - ss_fast_passives_cold
     - 142.47
     - 49.99
     - 0.764
     - 80.8
   * - ss_fast_passives_hot
     - 155.99
     - 49.99
     - 0.919
     - 93.4
   * - ff_slow_passives_cold
     - 72.26
     - 50.00
     - 0.404
     - 31.1
   * - ff_slow_passives_hot
     - 68.27
     - 49.99
     - 0.995
     - 17.8
   * - sf
     - 102.84
     - 49.99
     - 0.565
     - 55.2
   * - fs
     - 100.65
     - 49.99
     - 0.494
     - 44.4
   * - tt_hot_high
     - 101.08
     - 49.99
     - 0.654
     - 45.8

.. list-table:: startup bench, first edge / reference settling / settled period (us)
   :header-rows: 1

   * - Corner
     - Supply (V)
     - Ramp 1 us
     - Ramp 100 us
   * - ss_cold_low
     - 1.08
     - 31.18 / 27.12 / 13.56
     - 4.58 / 0.00 / 13.56
   * - ss_cold_low
     - 1.32
     - 23.82 / 18.90 / 13.59
     - 4.14 / 0.00 / 13.59
   * - ff_hot_low
     - 1.08
     - 30.36 / 65.23 / 7.44
     - 3.28 / 4.85 / 7.44
   * - ff_hot_low
     - 1.32
     - 30.35 / 38.13 / 7.37
     - 2.14 / 7.84 / 7.37
   * - ss_fast_passives_cold
     - 1.08
     - 24.45 / 25.56 / 7.00
     - 1.47 / 0.00 / 7.00
   * - ss_fast_passives_cold
     - 1.32
     - 16.79 / 13.30 / 7.03
     - 1.23 / 0.00 / 7.03
   * - ss_fast_passives_hot
     - 1.08
     - 26.73 / 37.29 / 6.38
     - 2.40 / 0.00 / 6.38
   * - ss_fast_passives_hot
     - 1.32
     - 23.00 / 28.58 / 6.43
     - 3.04 / 1.99 / 6.43
   * - ff_slow_passives_cold
     - 1.08
     - 26.20 / 20.61 / 13.83
     - 5.89 / 5.01 / 13.83
   * - ff_slow_passives_cold
     - 1.32
     - 25.88 / 23.73 / 13.84
     - 1.78 / 6.88 / 13.84
   * - ff_slow_passives_hot
     - 1.08
     - 41.53 / 85.53 / 15.03
     - 17.54 / 51.97 / 15.03
   * - ff_slow_passives_hot
     - 1.32
     - 44.40 / 68.12 / 14.29
     - 20.88 / 19.16 / 14.31
   * - sf
     - 1.08
     - 25.41 / 26.31 / 9.70
     - 2.24 / 0.00 / 9.70
   * - sf
     - 1.32
     - 23.73 / 18.00 / 9.74
     - 3.30 / 2.63 / 9.74
   * - fs
     - 1.08
     - 24.50 / 25.25 / 9.92
     - 2.37 / 2.95 / 9.92
   * - fs
     - 1.32
     - 22.91 / 13.61 / 9.95
     - 1.04 / 5.60 / 9.95
   * - tt_hot_high
     - 1.08
     - 31.77 / 43.24 / 9.88
     - 4.32 / 1.69 / 9.88
   * - tt_hot_high
     - 1.32
     - 30.92 / 33.55 / 9.89
     - 0.73 / 8.53 / 9.89

The frequency ranges from 68.265 to 155.99 kHz over these corners.
The supply current ranges from 0.40423 to 0.99471 uA over these corners.
The latest first edge that meets the row is 44.40 us, at ff_slow_passives_hot, 1.32 V, 1 us ramp.

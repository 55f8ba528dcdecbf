Monte Carlo over 300 samples (SKY130 schematic)
===============================================

Run: ``signoff sim signoff/wakeosc_sky130.toml osc --schematic --corner tt --samples 300 -j 6 --out build/mc_full/sky130`` at commit 4b36705, written by ``make mc-full`` (studies/mc_full.py). Each sample is one of sign-off's fixed-seed mismatch draws on the osc bench at tt, 1.8 V and 27 C; the samples of the mc row are the first 30 of these.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Samples run
     - 300
   * - Mean frequency
     - 96.837 kHz
   * - Sigma
     - 1.253 kHz
   * - Sigma / mean
     - 1.294 % (the mc row allows 3 %)
   * - Sample farthest from the mean
     - sample 218, 100.125 kHz (+3.40 %)
   * - Samples that did not oscillate
     - 0 (none)
   * - Sigma / mean of samples 1 to 30 alone
     - 1.264 %, to compare with the mc row of sign-off

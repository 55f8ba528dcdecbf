Monte Carlo over 300 samples (SG13G2 schematic)
===============================================

Run: ``signoff sim signoff/wakeosc_sg13g2.toml osc --schematic --corner tt --samples 300 -j 6 --out build/mc_full/sg13g2`` at commit 4b36705, written by ``make mc-full KIT=sg13g2`` (studies/mc_full.py). Each sample is one of sign-off's fixed-seed mismatch draws on the osc bench at tt, 1.2 V and 27 C; the samples of the mc row are the first 30 of these.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Samples run
     - 300
   * - Mean frequency
     - 101.375 kHz
   * - Sigma
     - 1.218 kHz
   * - Sigma / mean
     - 1.202 % (the mc row allows 3 %)
   * - Sample farthest from the mean
     - sample 111, 97.728 kHz (-3.60 %)
   * - Samples that did not oscillate
     - 0 (none)
   * - Sigma / mean of samples 1 to 30 alone
     - 1.102 %, to compare with the mc row of sign-off

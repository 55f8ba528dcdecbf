CI time
=======

CI must end within 60 minutes on 2 cores, and the plan holds it under 45 minutes. Every step of ``.ci/run`` is timed below on this machine, from a clean clone of main with an empty HOME, pinned to 2 cores with ``taskset -c 0,1`` (the machine has 8). The run is ``.ci/run`` at commit 9861d1b, the first with the SG13G2 schematic and its benches. It printed ``SIGNOFF OPEN`` for both kits and took 1351 s in all, 23 minutes.

.. list-table::
   :header-rows: 1

   * - Step
     - What runs
     - Time (s)
   * - environment and tests
     - ``python3.11 -m venv .venv`` and ``pip install -e '.[test]'`` (numpy, scipy, klayout, pytest), then ``pytest -q``: 960 tests and 5 listed misses in 123 s, among them Magic extraction of the primitive cells on both kits, Magic DRC of every primitive, the guard-ring and LU.b rules on damaged layouts, the ngspice runs of the timing resistors and capacitors against hand values, the gate-charge, leakage, delay and settling checks against transients, the measurements of every bench on hand-placed waveforms, and the xschem netlisting of the schematic and the benches
     - 138
   * - sizes
     - ``make sizes-check``: the operating-point, leakage and gate-charge sweeps of both kits (two workers), the fits, the solver and its gates, and the comparison with the committed sizes and reports
     - 96
   * - build
     - ``python -m hawkwake.build`` for both kits (26 cells each) and both schematic netlists
     - 14
   * - rules
     - ``make rules``: the guard-ring rule on every built cell of both kits and LU.b on every SG13G2 cell
     - 1
   * - sign-off SKY130
     - ``signoff run signoff/wakeosc_sky130.toml``: lock, DRC, LVS and extraction of 26 cells, the specification table on the schematic (379 s, below), the goals, and the ``ring_deleted`` fault in a copy of the project (11 s)
     - 391
   * - sign-off SG13G2
     - ``signoff run signoff/wakeosc_sg13g2.toml``: lock, DRC (the kit's KLayout deck), LVS and extraction of 26 cells, the specification table on the schematic (700 s, below), the goals, and the ``ring_deleted`` fault (11 s)
     - 711
   * - total
     -
     - 1351

The SKY130 specification table makes 53 bench runs on the schematic. Sign-off spreads them over both cores, so the table took 379 s against about 740 s of one-core time. The one-core times below come from ``signoff sim signoff/wakeosc_sky130.toml BENCH --schematic -j 1 --samples 0 --corner tt`` on one otherwise idle core, measured at commit fe60740 and not again since.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in the table
     - One run on one core (s)
     - One-core total (s)
   * - osc (freq, idd, duty, ich)
     - 3
     - 8.7
     - 26
   * - osc, mismatch samples (mc)
     - 30
     - 8.7
     - 261
   * - startup, 1 us ramp
     - 6
     - 11.9
     - 71
   * - startup, 100 us ramp
     - 6
     - 15.4
     - 92
   * - startup_cases, five forced starts each
     - 3
     - 51.9 (measured when the fifth case was added, at commit 3ad421d)
     - 156
   * - line, three supplies each
     - 3
     - 15.2 (earlier measurement)
     - 46
   * - temp, five temperatures
     - 1
     - 25.4 (earlier measurement)
     - 25
   * - other_res, temp with the other resistor model
     - 1
     - 82.6 (earlier measurement)
     - 83

The line, temp and other_res times were measured the same way before the start-up hold was added and were not measured again.

The SG13G2 table makes 54 bench runs, with the tighter option set of that kit. It took 700 s on both cores against about 1390 s of one-core time, so SG13G2 is now the larger share of CI. The one-core times come from ``signoff sim signoff/wakeosc_sg13g2.toml BENCH --schematic -j 1 --samples 0 --corner tt`` at commit 7589540, five benches at once on an otherwise idle machine of eight cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in the table
     - One run on one core (s)
     - One-core total (s)
   * - osc (freq, idd, duty, ich)
     - 3
     - 16.8
     - 50
   * - osc, mismatch samples (mc)
     - 30
     - 16.8
     - 504
   * - startup, both ramps and supplies
     - 12
     - 26.5 (the mean of four)
     - 318
   * - startup_cases, five forced starts each
     - 3
     - 108.0
     - 324
   * - line, three supplies each
     - 3
     - 41.6
     - 125
   * - temp, five temperatures
     - 1
     - 66.3
     - 66

With both kits CI takes 23 minutes on 2 cores, inside the plan's 45. The mismatch samples are the largest single item, and they are the first to shorten if CI nears 45 minutes. The first whole-block layout must also measure the short form of one osc run on its extracted netlist, which the plan bounds at 30 s on one core.

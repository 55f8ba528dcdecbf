CI time
=======

CI must end within 60 minutes on 2 cores, and the plan holds it under 45 minutes. Every step of ``.ci/run`` is timed below on this machine, from a clean clone of main with an empty HOME, pinned to 2 cores with ``taskset -c 0,1`` (the machine has 8). The run is ``.ci/run`` at commit f6cff67, after the tests of the second mutation audit and the refit of the SKY130 sizes. It printed ``SIGNOFF OPEN`` for both kits and took 623 s in all.

.. list-table::
   :header-rows: 1

   * - Step
     - What runs
     - Time (s)
   * - environment and tests
     - ``python3.11 -m venv .venv`` and ``pip install -e '.[test]'`` (numpy, scipy, klayout, pytest), then ``pytest -q``: 858 tests and 5 listed misses in 105 s, among them Magic extraction of the primitive cells on both kits, Magic DRC of every primitive, the guard-ring and LU.b rules on damaged layouts, the ngspice runs of the timing resistors and capacitors against hand values, the gate-charge, leakage, delay and settling checks against transients, the measurements of every bench on hand-placed waveforms, and the xschem netlisting of the schematic and the benches
     - 120
   * - sizes
     - ``make sizes-check``: the operating-point, leakage and gate-charge sweeps of both kits (two workers), the fits, the solver and its gates, and the comparison with the committed sizes and reports
     - 98
   * - build
     - ``python -m hawkwake.build`` for both kits (24 cells on SKY130, 6 on SG13G2) and the SKY130 schematic netlist
     - 10
   * - rules
     - ``make rules``: the guard-ring rule on every built cell of both kits and LU.b on every SG13G2 cell
     - 1
   * - sign-off SKY130
     - ``signoff run signoff/wakeosc_sky130.toml``: lock, DRC, LVS and extraction of 24 cells, the specification table on the schematic (370 s, below), the goals, and the ``ring_deleted`` fault in a copy of the project (10 s)
     - 380
   * - sign-off SG13G2
     - ``signoff run signoff/wakeosc_sg13g2.toml`` on six cells: lock, DRC (the kit's KLayout deck), LVS, extraction, the ``ring_deleted`` fault (5 s), and the specification table, whose rows have no bench yet
     - 14
   * - total
     -
     - 623

The SKY130 specification table makes 53 bench runs on the schematic. Sign-off spreads them over both cores, so the table took 370 s against about 740 s of one-core time. The one-core times below come from ``signoff sim signoff/wakeosc_sky130.toml BENCH --schematic -j 1 --samples 0 --corner tt`` on one otherwise idle core, measured at commit fe60740 and not again since.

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
   * - startup_cases, four forced starts each
     - 3
     - 44.3
     - 133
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

The line, temp and other_res times were measured the same way before the start-up hold was added and were not measured again. The first whole-block layout must also measure the short form of one osc run on its extracted netlist, which the plan bounds at 30 s on one core.

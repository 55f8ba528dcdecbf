CI time
=======

CI must end within 60 minutes on 2 cores, and the plan holds it under 45 minutes. Every step of ``.ci/run`` is timed below on this machine, from a clean clone of main with an empty HOME, pinned to 2 cores with ``taskset -c 0,1`` (the machine has 8). The run is ``.ci/run`` at the commit that put the SG13G2 reference pair into sign-off, which printed ``SIGNOFF OPEN`` for both kits and took 240 s in all.

.. list-table::
   :header-rows: 1

   * - Step
     - What runs
     - Time (s)
   * - environment and tests
     - ``python3.11 -m venv .venv`` and ``pip install -e '.[test]'`` (numpy, scipy, klayout, pytest), then ``pytest -q``: 592 tests and 3 listed misses in 94 s, among them Magic extraction of thirty-two primitive cells on both kits, Magic DRC of every primitive, the guard-ring and LU.b rules on damaged layouts, the ngspice runs of the timing resistors and capacitors against hand values, the gate-charge, leakage, delay and settling checks against transients, and fresh operating points against the sizing fits on both kits
     - 114
   * - sizes
     - ``make sizes-check``: the operating-point, leakage and gate-charge sweeps of both kits (two workers), the fits, the solver and its gates, and the comparison with the committed sizes and reports
     - 93
   * - build
     - ``python -m hawkwake.build`` for both kits: Tcl, subcircuits, Magic layouts and GDS of six cells on each kit, with the SG13G2 GDS step
     - 5
   * - rules
     - ``make rules``: the guard-ring rule on every built cell of both kits and LU.b on every SG13G2 cell
     - 1
   * - sign-off SKY130
     - ``signoff run signoff/wakeosc_sky130.toml`` on six cells: lock, DRC (KLayout deck and Magic's full rules), LVS, extraction, the ``ring_deleted`` fault in a copy of the project (6 s), and the specification table, whose rows are all open
     - 12
   * - sign-off SG13G2
     - ``signoff run signoff/wakeosc_sg13g2.toml`` on six cells: lock, DRC (the kit's KLayout deck, 9 s), LVS, extraction, the ``ring_deleted`` fault (6 s), and the specification table
     - 15
   * - total
     -
     - 240

The spec rows have no bench yet, so the table does not show the cost of simulation. The locked table will ask for about 50 bench runs per kit, and each later step adds its measured rows here. The first whole-block layout must also measure the short form of one osc run on its extracted netlist, which the plan bounds at 30 s on one core.

CI time
=======

CI must end within 60 minutes on 2 cores, and the plan holds it under 45 minutes. Every step of ``.ci/run`` is timed below on this machine, from a clean clone of main with an empty HOME, pinned to 2 cores with ``taskset -c 0,1`` (the machine has 8). The run is ``.ci/run`` at the commit that added the guard ring, its rule and the ``ring_deleted`` fault, which printed ``SIGNOFF OPEN`` and took 228 s in all.

.. list-table::
   :header-rows: 1

   * - Step
     - What runs
     - Time (s)
   * - environment and tests
     - ``python3.11 -m venv .venv`` and ``pip install -e '.[test]'`` (numpy, scipy, klayout, pytest), then ``pytest -q``: 472 tests and 3 listed misses in 100 s, among them Magic extraction of fifteen primitive cells, Magic DRC of every primitive, the guard-ring rule on damaged GDS copies, the ngspice runs of the timing resistor and capacitors, the gate-charge, leakage, delay and settling checks against transients, and fresh operating points against the sizing fits on both kits
     - 118
   * - sizes
     - ``make sizes-check``: the operating-point, leakage and gate-charge sweeps of both kits (two workers), the fits, the solver and its gates, and the comparison with the committed sizes and reports
     - 93
   * - build
     - ``python -m hawkwake.build sky130``: Tcl, subcircuits, Magic layouts and GDS of the six SKY130 cells
     - 3
   * - rules
     - ``make rules``: the guard-ring rule on every built cell
     - 1
   * - sign-off
     - ``signoff run signoff/wakeosc_sky130.toml`` on the six cells: lock, DRC (KLayout deck and Magic's full rules, 6 s), LVS (3 s), extraction (3 s), the ``ring_deleted`` fault in a copy of the project (7 s), and the specification table, whose rows are all open
     - 13
   * - total
     -
     - 228

The spec rows have no bench yet, so the table does not show the cost of simulation. The locked table will ask for about 50 bench runs per kit, and each later step adds its measured rows here. The first whole-block layout must also measure the short form of one osc run on its extracted netlist, which the plan bounds at 30 s on one core.

Oscillator schematic on SG13G2
==============================

The SG13G2 oscillator is the schematic of SKY130, ``design/wakeosc.sch``, drawn from the cells of ``design/sg13g2/sizes.toml``. Every cell keeps its name and ports on both kits, and only its devices and sizes differ. ``make sg13g2`` netlists the schematic with xschem and joins it with the SG13G2 cells into ``build/sg13g2/spice/wakeosc.spice`` (``python -m hawkwake.netlist sg13g2``), with the same refusals as on SKY130. ``doc/schematic_sky130.rst`` describes the circuit, and ``doc/startup_sg13g2.rst`` the start-up leg and the hold on this kit.

.. list-table:: Ports of ``wakeosc``
   :header-rows: 1

   * - Port
     - Description
   * - VDD
     - supply, 1.2 V nominal
   * - VSS
     - ground and substrate
   * - CLK
     - clock output, buffered latch output Q

Cells
-----

The sizing code writes every cell into ``design/sg13g2/sizes.toml``. The primitive cells and the follower, injector, load and logic take their sizes from the sizing (``doc/sizing_sg13g2.rst``). The other device rows are set in the ``[cells]`` table of ``design/sg13g2/sizing.toml``, each with its reason there. The bias mirror has one input unit, so the resistor leg carries one unit of 50 nA, against four on SKY130.

.. list-table:: Device rows that differ from SKY130 in kind, not only in size
   :header-rows: 1

   * - Cell
     - Device
     - Size (um)
     - Reason
   * - reset_switch
     - sg13_hv_nmos
     - 0.3 / 1, 2 in series
     - an lv switch leaks 2 to 10 nA at 125 C against a unit of 50 nA (design review, finding 14)
   * - startup_injector
     - sg13_hv_nmos
     - 0.3 / 1, 2 in series
     - the gate line leaks through the injector at 125 C (finding 29)
   * - hold_discharge
     - sg13_hv_nmos
     - 0.3 / 1
     - an lv discharge leaked 9.5 nA at ff and 125 C and stretched the hold (finding 29)
   * - hold_source
     - sg13_lv_pmos
     - 4 / 10, 2 in series
     - the kit has no low-threshold pMOS, so two of the mirror's own units in series give half a unit (finding 30)
   * - hold_cap
     - sg13_lv_pmos
     - 5 / 5, 6 fingers
     - the hold must outlast the reference's slow settling at ff and 125 C (finding 28)
   * - hold_inv_p, hold_inv_n
     - sg13_lv_pmos, sg13_lv_nmos
     - 1.2 / 0.5 against 0.3 / 1
     - the hold's first inverter trips near half the supply (finding 28); on SKY130 these cells keep the logic sizes
   * - stage_n
     - sg13_lv_nmos
     - 0.5 / 1
     - a 1 / 0.5 stage leaked 44 nA hot against its 100 nA pull-up (finding 29)
   * - comparator_load
     - sg13_lv_nmos
     - 0.6 / 10, 1:1
     - the mirror draws two fingers a side, and each must take a diffusion contact (0.3 um)

Every one of the 26 cells passes DRC, LVS and extraction in ``signoff run signoff/wakeosc_sg13g2.toml``.

Simulation options
------------------

Every SG13G2 bench takes ``method=gear reltol=1e-5 abstol=1e-14 vntol=1e-7`` from ``[spice]`` of ``signoff/wakeosc_sg13g2.toml``. The set was chosen by running every bench at every corner with both kits' sets (``signoff sim CONFIG osc line temp startup startup_cases --schematic --samples 0``, the SKY130 set from a copy of the configuration with only its ``[spice]`` line changed). With the SKY130 set (reltol 1e-4, abstol 1e-13, vntol 1e-6) the line bench at tt stopped with a too small step at the gate line GL, 14.7 us into a run, so the line row gave no figure, as design review finding 32 found on 100 us ramps. With the tighter set every run completed. Where both sets gave figures they agree within 0.1 % in frequency and 0.1 us in first edge, except the supply current at ff_hot (0.904 against 0.935 uA). These comparisons were made at commit ba07c7b, with the start-up pull-up of four devices.

Rows
----

The figures come from ``signoff run signoff/wakeosc_sg13g2.toml`` at commit 4b36705, on the schematic netlist. The predictions are those of Sizing on ihp-sg13g2, sections Predicted rows and Corners.

.. list-table:: Corners at 1.2 V
   :header-rows: 1

   * - Corner
     - Frequency (kHz), simulated / predicted
     - Supply current (uA)
     - Charging current (nA)
     - Duty (%)
   * - tt, 27 C
     - 102.02 / 99.94
     - 0.526
     - 49.8
     - 49.99
   * - ss_cold
     - 73.63 / 72.86
     - 0.427
     - 44.8
     - 50.00
   * - ff_hot
     - 134.88 / 134.80
     - 0.949
     - 48.0
     - 49.99

.. list-table:: Rows
   :header-rows: 1

   * - Row
     - Simulated
     - Limit
   * - freq, tt
     - 102.0 kHz
     - 90 to 110 kHz
   * - idd, tt
     - 0.526 uA
     - at most 1.0 uA
   * - mc, tt
     - 1.10 % sigma/mean over 30 samples
     - at most 3 %
   * - line, tt
     - +0.20 % at 1.08 V, -0.11 % at 1.32 V
     - at most 3 %
   * - line, ss_cold
     - +0.12 % at 1.08 V, -0.05 % at 1.32 V
     - at most 3 %
   * - line, ff_hot
     - -0.29 % at 1.08 V, +0.54 % at 1.32 V
     - at most 3 %
   * - temp, tt
     - -3.73 / -1.53 / +0.57 / -0.93 % at -40 / 0 / 85 / 125 C
     - within 8 %
   * - startup
     - at most 31.2 us (ss_cold, 1.08 V, 1 us ramp)
     - at most 50 us

Every row holds at schematic level. The frequency lies 2.1 % above its prediction at tt and within 1.1 % at the other two corners. The temperature shift is largest at -40 C (-3.73 %), where the sizing predicted a period 3.52 % longer, or -3.40 % in frequency. The rhigh resistor falls by about 2300 ppm/K, and the densities of M1 and M2 cancel it to within the curvature of rhigh and of V_GS1 in weak inversion (``signoff/pending``, row ``sizing:sg13g2``). At ff_hot the supply current is 0.949 uA, which the 1.0 uA row, set at tt only, does not bound. Of it, 50 nA is gate current of the start-up limit, whose thin-oxide gates sit at VDD, and 28 nA is leakage of the two inverters that drive the hold discharge (a probe of the osc deck at ff_hot with the two branches measured, outside the repository). At tt the two add 7.7 nA. At 0 C the DC operating point of the temp bench does not converge on this netlist, and the transient operating point that ngspice falls back to leaves H at 0.27 V, so the hold runs again in the first 10 us of the run and the periods of the window spread by about 1 %. The -1.53 % at 0 C therefore lies 0.34 % below the -1.19 % of a converged start (the same bench on the schematic of commit 6df77ae). The row's figure is set at -40 C. The line shift is largest at ff_hot. It was 0.27 % there with the start-up pull-up of four devices (commit ba07c7b) and is 0.54 % with eight, so the start-up sense, which now rests a little further from VSS, is part of it. The idd row holds at tt only.

Design review
=============

The plan was reviewed twice before design work. The first review found the eleven cases numbered 1 to 11, and the second review found the three cases numbered R1 to R3. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A row is marked covered only when its test runs in CI. Where the test belongs to a later step of the work, the row says so, and the item stays in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 1
     - The NOR latch powers up with S = R = 1, both capacitors are released and charge above the threshold, and the loop holds CLK low for ever. This is the only DC operating point, so a bench started from ``.op`` begins locked.
     - high
     - Reset switch A is driven by the inverse of Q̄ and reset switch B by the inverse of Q, so S = R = 1 resets both capacitors and the latch resolves. Benches start from a supply ramp or an initial condition.
     - The osc, line and temp benches start from an initial condition that sets the latch and discharges one capacitor, and ``tests/test_netlist.py`` fails with the two reset switches' drives swapped. In ``signoff run signoff/wakeosc_sky130.toml`` the ``startup_cases`` bench holds both capacitors at the supply until a 1 us ramp ends, and the block starts with a first edge of 34.6, 37.6 and 34.3 us at tt, ss_cold and ff_hot (goal 50 us, commit 4b36705). The hold now resets both capacitors until the reference is near its final current (``doc/startup_sky130.rst``).
   * - 2
     - Schematic and extracted runs of a free-running oscillator never compare, because the edges drift apart by more than half a step and inner nets are renamed.
     - high
     - Port vectors only, compared per cycle and over one period aligned on its first edge.
     - Not covered yet. The comparator test with a 1 % frequency offset belongs to the comparator step (``compare:tool``).
   * - 3
     - The waveform comparator reports only the largest error, so it cannot read a -3 dB point, and an RC 10 % off passes.
     - medium
     - Interpolated level-crossing reads.
     - Not covered yet (``compare:rc_lowpass``).
   * - 4
     - On SKY130 a threshold of 0.65 V over a gate-source voltage of 0.55 V moves the period by -3.6 % and +6.6 % over temperature, and the comparator delay adds 1 to 3 %.
     - high
     - The plan made ``M2`` a copy of ``M1`` on SKY130 because the resistor was flat in the simulated library. R3 moved the timing resistor to res_high_po_0p69, which rises by about 500 ppm/K in both libraries, so on both kits the sizing code now chooses the densities of ``M1`` and ``M2`` by fitting the drift, with the drift of ``t_d`` included. With ``M2`` a copy of ``M1`` the predicted shift would be 10.1 %.
     - The sizing part is covered in CI by ``make sizes-check``, whose drift gate holds at 1.57 % on SKY130 and 3.47 % on SG13G2 with the comparator's gate charge, its delay and the switch leakage in the timing (``doc/sizing_sky130.rst``, ``doc/sizing_sg13g2.rst``). The temp bench belongs to the schematic step (``wakeosc_sky130:spec:temp``).
   * - 5
     - The comparator's pMOS pair has no headroom at 1.62 V, ss and -40 C.
     - high
     - Low threshold, pair well tied to its source, and a 50 mV headroom gate in the sizing code, which covers the reference leg of R1 too. The comparator pair is pfet_01v8_lvt, because a trial of the sizing code with a pfet_01v8 pair of 4/2 left the tail below saturation at ss and -40 C.
     - The headroom gate runs in CI in ``make sizes-check`` and takes the least margin over every corner of the limits file, 61 mV (the comparator pair at ff_hot) on SKY130 and 114 mV on SG13G2. The line and startup rows belong to the schematic step.
   * - 6
     - SKY130 mirrors of 20 um² in weak inversion put the period 3.2 to 4.6 % off, against 3 %.
     - high
     - Mirrors in strong inversion, W/L at or below 1/20, sized by gm/Id and area, with the kit's mismatch terms read from the model files for every drawn size. The SKY130 bias mirror unit is pfet_01v8_lvt of 2 um by 40 um in two 20 um gates, whose threshold spread (10.9 mV um) is nearly twice that of pfet_01v8. Note that the combined library holds only a threshold term for SKY130 (3.4 mV um for nfet_01v8, not the 7.8 mV um of the plan), so the Pelgrom study must check it.
     - The mismatch gate runs in CI in ``make sizes-check`` and holds at 1.59 % on SKY130 and 1.17 % on SG13G2. The mc row belongs to the schematic step (``wakeosc_sky130:spec:mc``).
   * - 7
     - A slow set input costs 0.6 to 2.5 pC of crowbar charge per latch trip and adds about 0.34 us to ``t_d``.
     - medium
     - Regenerative, current-starved comparator output, with the charge per trip and ``t_d`` budgeted per corner.
     - The sizing reports print the charge per trip (39.6 fC on SKY130) and ``t_d`` at each corner, and the supply gate includes them. ``t_d`` is over the plan's 10 % of the half period at some corners, which ``sizing:sky130`` and ``sizing:sg13g2`` list. The idd row belongs to the schematic step.
   * - 8
     - On a 100 us ramp the first edge falls before the ramp ends, and a CLK that follows the supply can pass a search that starts after the ramp.
     - high
     - Only a transition whose 10 % and 90 % crossings both lie after the ramp counts, and a stuck-CLK case must give no figure. R2 adds a run-on condition.
     - ``tests/test_startup.py``: a CLK that follows the supply gives no figure, an edge whose 10 % point lies 5 ns inside the ramp is skipped and one that starts 5 ns after it counts, and a normal start reads the placed edge within one step. The startup row gives a figure at all twelve combinations in ``signoff run signoff/wakeosc_sky130.toml``, the latest 38.1 us at ss_cold, 1.62 V and a 1 us ramp (commit 4b36705).
   * - 9
     - A doubled charging mirror adds about 0.1 uA and cannot fail the 1.0 uA supply row.
     - medium
     - The spec:idd fault entry is kept as a listed miss, and a goal on the charging current catches the doubled mirror.
     - The goal on ``osc.ich_na`` within 25 % of the sized 50 nA holds at 50.1 nA in ``signoff run signoff/wakeosc_sky130.toml``. The planted doubled mirror that must fail it is not built yet (``fault:mirror_doubled``).
   * - 10
     - The two SKY130 libraries disagree on res_xhigh_po_0p35 by 22 % at 27 C, and only one applies a temperature coefficient.
     - medium
     - Every simulation uses the combined library that sign-off loads, and the resistor array writes the device name that Magic extracts.
     - Covered in CI by ``tests/test_resarray.py``, which holds the timing resistor's own subcircuit, simulated with the combined library, against a hand calculation from its strip count. The study with the other library's resistor model is R3.
   * - 11
     - CI takes 47 to 70 minutes on two cores once every bench runs.
     - medium
     - Measure every step and keep the table in ``doc/ci_time.rst``.
     - Covered: ``doc/ci_time.rst`` holds the measured steps of the first layout.
   * - R1
     - On SKY130 at ss, -40 C and 1.62 V a pfet_01v8 mirror of W/L = 1/20 needs about 1.24 V of source-gate voltage at 50 nA, so the reference leg (mirror diode, nMOS switch, ``V_GS1``) does not fit under the supply.
     - high
     - Confirmed by simulation (below). The SKY130 bias mirror and the comparator pair are pfet_01v8_lvt, which needs 0.85 V at the same point, and the sizing code's headroom gate closes the reference leg and the comparator at 0.9 times the supply at every corner. Its least margin is 61 mV, the comparator pair at ff_hot (finding 19).
     - Covered in CI by the headroom gate of ``make sizes-check``. The run behind the table below is ``PYTHONPATH=. python3 studies/sky130_review_cases.py``.
   * - R2
     - A block that makes one CLK edge and then stops passes the startup row, because the bench reports the first edge only.
     - high
     - The startup bench must give ``first_edge_us`` only when several whole periods follow the first edge, each near the settled period at that corner and supply, and no figure otherwise.
     - ``python3 -m hawkwake.measure startup`` prints ``first_edge_us`` only when the three whole periods after the first edge are each within 5 % of the settled period, the mean of the last two of the run. ``tests/test_startup.py`` holds it on hand-placed clocks: one edge and then none gives no figure, periods 6 % long or short in the first or third place give none, and 4 % give the figure. In ``signoff run signoff/wakeosc_sky130.toml`` the checked periods lie within 2.93 % at every combination (commit 4b36705).
   * - R3
     - The SKY130 design is centred on res_xhigh_po_0p35 as the combined library models it (737 kohm per 100 um, flat over temperature). If silicon follows the kit's other library (572 kohm, -1.2e-3/K), the clock runs near 127 kHz and drifts about 11 %, while every sign-off row passes.
     - high
     - Confirmed by simulation (below). The sizing code now takes the first listed resistor whose two libraries agree within 5 % in value and 300 ppm/K, which on SKY130 is res_high_po_0p69 (47.6 and 49.5 kohm per 100 um, 503 and 510 ppm/K). At 300 ohm/sq it needs four mirror units in the resistor leg (I_R = 200 nA) to keep the resistor near 4,700 um2.
     - The choice is covered in CI by ``make sizes-check``. Goals that hold the freq and temp rows under both libraries need the benches and are listed in ``bench:osc`` and ``bench:temp``.

Simulated points of the second review
-------------------------------------

These figures are from ``PYTHONPATH=. python3 studies/sky130_review_cases.py``, run on this machine with ngspice 45. The pMOS figures use the combined library.

.. list-table:: Source-gate voltage at 50 nA (V) at -40 / 27 / 125 C
   :header-rows: 1

   * - Device (W/L in um)
     - tt
     - ss
   * - pfet_01v8 1/20
     - 1.226 / 1.125 / 0.974
     - 1.239 / 1.139 / 0.989
   * - pfet_01v8 8/1
     - 0.993 / 0.846 / 0.654
     - 1.006 / 0.858 / 0.667
   * - pfet_01v8_lvt 1/20
     - 0.753 / 0.652 / 0.503
     - 0.837 / 0.735 / 0.587
   * - pfet_01v8_lvt 2/40 (two 20 um gates)
     - 0.766 / 0.667 / 0.524
     - 0.845 / 0.746 / 0.603

.. list-table:: Resistance of a 100 um strip at tt (kohm) at -40 / 27 / 125 C
   :header-rows: 1

   * - Device
     - combined library
     - libs.tech/ngspice library
   * - res_xhigh_po_0p35
     - 737.4 / 737.4 / 737.3
     - 635.2 / 572.0 / 504.5
   * - res_xhigh_po_0p69
     - 315.4 / 315.5 / 315.4
     - 322.3 / 290.2 / 256.0
   * - res_high_po_0p35
     - 97.6 / 100.5 / 106.6
     - 108.6 / 111.8 / 118.7
   * - res_high_po_1p41
     - 22.7 / 23.3 / 24.7
     - 22.6 / 23.3 / 24.7

Note that res_high_po has about 320 ohm/sq, so the 8.5 Mohm of the plan would need about 365 strips of 100 um of the 1.41 um wide device. The sizing code lowers the resistance by running four mirror units in the resistor leg and takes the 0.69 um wide device, whose libraries still agree within 4 %.

Transistor-level probes of the changed plan
-------------------------------------------

The plan as changed by the rows above was reviewed again and probed at transistor level, with the oscillator built directly from kit devices at the committed sizes. The probes found the cases 12 to 22. The figures of the fixes are from ``make sizes`` (``python -m hawkwake.sizing KIT``), ``python -m hawkwake.sizing.delaybench KIT --fresh`` and ``python -m hawkwake.sizing.settling KIT --transient``, run on this machine with ngspice 45.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 12
     - The capacitor-side gate of the SKY130 comparator pair takes 3.9 / 5.7 / 10.9 % of ``C V_TH`` over one ramp at -40 / 27 / 125 C, which the sizing left out, so tt landed near 95 kHz and the drift near +3.7 %.
     - high
     - The sizing sweeps the pair's gate charge over a ramp from 0 V to ``V_REF`` with its tail and mirror load (BSIM4 gate charge on SKY130, the integrated AC input capacitance on SG13G2's PSP cards), and adds it to the timing charge with the reset switch's and the charging source's drains and 10 fF of routing per node. ``C`` is recentred and the densities refitted, which moved ``M2`` from four to seven fingers on SKY130. The report prints ``Q_G`` against ``C V_TH`` per corner: 4.0 / 5.9 / 11.6 % at -40 / 27 / 125 C and tt on SKY130, 0.7 / 0.9 / 1.5 % on SG13G2.
     - ``tests/test_gatecharge.py`` holds the DC sweep against a transient ramp within 10 % on both kits, and ``tests/test_timing_charge.py::test_sizing_gate_charge_against_a_ramp`` holds the sizing's own ``Q_G`` at tt and 27 C against a ramp. The corner-row test (case 20) fails when ``Q_G`` is dropped from the period. The osc bench measures 96.7 kHz at tt in ``signoff run signoff/wakeosc_sky130.toml`` against the sizing's 100.1 kHz; ``doc/schematic_sky130.rst`` explains the difference (a higher V_TH from the pair's split fingers, the reset switch's charge injection, a faster ramp and a shorter delay).
   * - 13
     - The gate line settles with a 5 us time constant, so a start-up leg that lets go at half the final current leaves the unit 5 % off 14.7 us later and 1 % off 22.4 us later.
     - high
     - The sizing models the line as every unit and dummy at its inversion level (6.50 pF on SKY130, against the review's 7.97 pF of two thirds of the oxide without dummies) and reports the settling from the hand-over at every corner. From 50 % the SKY130 unit settles to 5 % and 1 % in 11.0 and 17.9 us at tt. The start-up leg lets go at 95 %, from where it takes 6.9 us at tt and 10.1 us at ff_hot to settle to 1 %, and the predicted first edge includes that time. To settle within the plan's 10 us the leg must let go at 95.1 % on SKY130 and 96.9 % on SG13G2, both set by ff_hot.
     - ``tests/test_settling.py`` holds the hand settling against a transient of the reference loop from kit devices within 25 % on SKY130 (11.0 against 10.9 us). On SG13G2 the hand model is about 30 % slow (10.8 against 8.3 us), because the PSP cards give the unit less gate capacitance than the kit's oxide implies. That case is a listed miss. The first-edge gate of ``make sizes-check`` holds at 17.6 us on SKY130 and 18.8 us on SG13G2 against the 50 us row. On the SKY130 schematic the startup bench prints the reference's settling to 1 % beside the first edge (``settle_us``, 29.7 to 38.3 us after a 1 us ramp in ``signoff run signoff/wakeosc_sky130.toml``). The loop there starts slower than the sizing's slew assumes and its injector lets go late, so the hold, not the hand-over, sets the first edge (``doc/startup_sky130.rst``).
   * - 14
     - A released sg13_lv_nmos 0.3/0.5 reset switch leaks 2.08 nA at tt and 10 nA at ff and 125 C, up to 21 % of the charging current.
     - high
     - The reset switch is chosen from a list of forms by ``python -m hawkwake.sizing.leakage KIT``, which takes the least leakage at ff and 125 C of those that discharge a timing capacitor within 0.5 us at ss, -40 C and 0.9 times the supply. On SG13G2 that is two sg13_hv_nmos 0.3/1 in series, which leak 0.81 pA at tt and 2.11 pA at ff and 125 C. On SKY130 it is one nfet_01v8 0.42/5 (3.0 and 4.7 pA). The sizing subtracts the swept leakage from the charging current at every temperature, and the report prints it against the unit current at tt and ff, 125 C.
     - ``tests/test_leakage.py::test_leakage_matches_a_discharge_transient`` holds the swept leakage against a transient of a held node, and ``test_discharge_matches_a_transient`` the on-state discharge. The study run ``python -m hawkwake.sizing.leakage sg13g2`` gave 2.53, 2.41, 1.56 and 1.09 nA for the review's four lv_nmos forms, against 2.55, 2.42, 1.57 and 1.09 nA. ``tests/test_timing_charge.py::test_switch_leak_beyond_the_unit_fails``. Drawing the thick-oxide switch belongs to the SG13G2 primitives step.
   * - 15
     - Sign-off drops every include of a kit library, so a goal that includes the other SKY130 resistor library simulates the combined library and repeats the main figure.
     - medium
     - Run those goals as a command bench on the sign-off netlist with a renamed copy of the other library's resistor model, and print one strip's resistance held against 49.5 kohm.
     - The command bench ``other_res`` runs the temp bench on the sign-off netlist with a renamed copy of the other library's res_high_po_0p69 model (``tests/fixtures``). In ``signoff run signoff/wakeosc_sky130.toml`` its goals hold 93.0 kHz at tt, a 1.55 % largest shift, and one strip at 49.38 kohm against 49.5 kohm.
   * - 16
     - The plan said that ``M2`` runs at a higher density than ``M1`` on SKY130, which would add the resistor's drift to the period's.
     - medium
     - The report prints the density ratio and its direction against the resistor's temperature coefficient. On SKY130 ``M2`` runs at 0.143 times the density of ``M1`` against +503 ppm/K, and on SG13G2 at 6.67 times against -2300 ppm/K, and both oppose the resistor.
     - ``tests/test_sizing.py::test_density_direction`` in both orders and both signs, and ``test_committed_m2_density_opposes_the_resistor`` on both committed reports.
   * - 17
     - After a 1 us ramp both probes made their first edge before the reference had settled, and the periods that followed were 15 to 85 % short, so the startup bench gives no figure.
     - high
     - The oscillator is held reset until the reference is near its final current, and the sizing's first edge counts the slew, that settling and one half period (case 13). On the schematic a hold charged by half a mirror unit keeps both capacitors reset, the latch cleared and CLK low for about 19 us from full current, and the start-up leg was reworked (cases S1 to S4).
     - The startup row in ``signoff run signoff/wakeosc_sky130.toml`` gives a figure at all twelve combinations, at most 38.1 us, with the checked periods within 2.93 % (commit 4b36705). The crossings run (``doc/crossings_sky130.rst``), outside CI, meets it at every crossing at 1.62 and 1.98 V and, through its row ``startup_between``, at five supplies from 1.70 to 1.94 V.
   * - 18
     - The sizing's delay model was 0.56 us at tt on SKY130 against 0.40 us in the probe, and the probe's delay grew from 0.31 to 0.68 us over -40 to 125 C, which set the drift at 4.8 % against the 0.59 % predicted.
     - high
     - The delay model now follows the pair's push into its output node, the reverse current near the pair's common source, the channel charge of the starved source and the latch input's rise, and the drift fit includes it. Against a transient of one comparator with its output stage it is within 20 % at tt over -40, 27 and 125 C, at ff and 125 C on both kits, and at ss and -40 C on SG13G2, and it predicts the growth of ``t_d`` from -40 to 125 C within 2 % on SKY130 (0.460 against 0.465 us) and 5 % on SG13G2. At SKY130 ss and -40 C it is 22 % long. On the refitted sizes the SKY130 delay is 8.8 % of the half period at tt and 21.7 % at ff_hot, over the plan's 10 %.
     - ``tests/test_delaybench.py`` holds the model against the transient at tt and 27 C on both kits. The SKY130 ss and -40 C case is a listed miss, after three recorded attempts (+41, +22 and +21.5 %). The delay aim is listed in ``sizing:sky130``. The temp bench measures a largest shift of 1.48 % at tt in ``signoff run signoff/wakeosc_sky130.toml``, and 1.84 % with ten times tighter solver tolerances (``doc/schematic_sky130.rst``, both at commit 4b36705).
   * - 19
     - At ff and 125 C the SKY130 pair's output peaked at 0.50 V and the output stage barely tripped, and the headroom gate read the first slow corner only.
     - high
     - The gate takes the least margin of every stack over every corner of the limits file. On SKY130 the least is the comparator pair at ff_hot, 61 mV against the 50 mV bound.
     - ``tests/test_sizing.py::test_headroom_gate_reads_every_corner`` (a pair 0.1 mV under the bound at ff_hot fails) and ``test_least_margin_over_corners_in_either_order``. The osc and line benches run at ff_hot in ``signoff run signoff/wakeosc_sky130.toml``, and ``doc/schematic_sky130.rst`` shows the starved stage pulling its output down to 29 to 40 mV there. The crossings run (``python3 studies/crossings.py``, outside CI) runs the osc and startup benches at ff, 125 C and 1.62 V and at seven other crossings, and every one oscillates (``doc/crossings_sky130.rst``).
   * - 20
     - The SKY130 corner rows (78.6 and 132.4 kHz at ss_cold and ff_hot) did not follow from the same rows' ``I_R``, ``V_TH``, ``C`` and ``t_d``, and the probe simulated 100.8 and 85.3 kHz.
     - medium
     - Each row takes its own resistor and capacitor corner, and the MIM capacitor's high and low corners are 15 % above and 14 % below its typical value, but the report printed no ``C``. With the high corner's capacitance, about 635 fF, the ss_cold row of the earlier report gives its printed 78.9 kHz. The rows now print ``C``, ``Q_G``, ``I_U``, ``I_CH``, ``V_TH`` and ``t_d`` with the frequency that follows from them. On the refitted sizes the SKY130 rows are 78.7 and 116.8 kHz. The probe's figures are still not explained by the hand equations.
     - ``tests/test_timing_charge.py::test_corner_rows_give_their_frequency`` holds every committed row within 1 % of its own figures. The osc bench measures 77.8 and 114.9 kHz at ss_cold and ff_hot in ``signoff run signoff/wakeosc_sky130.toml``, against the sizing's 78.7 and 116.8 kHz, and the crossings run adds eight more corners.
   * - 21
     - On SG13G2 ngspice stopped with "timestep too small" in 6 of about 30 runs, a symmetric NOR latch sat half-way in 3 of 5 runs at ff and 125 C, and a SKY130 bench from a bare operating point sat at a metastable latch point.
     - high
     - One fixed option set tested on every bench and corner, a small deliberate skew in the latch, and every bench started from a ramp or an initial condition.
     - Every SKY130 bench takes the one option set ``method=gear reltol=1e-4 abstol=1e-13 vntol=1e-6`` from ``[spice]`` of its sign-off configuration, which completed every run of ``studies/schematic_sky130.py`` from an initial condition, a supply ramp and a bare operating point at tt, ss_cold and ff_hot, and the NOR that drives Q̄ carries a wider pull-up (``latch_p_skew``). The skew did not keep the latch from resting half-way when released from S = R = 1 at ff_hot (case S4), so the hold also clears the latch, and the ``startup_cases`` bench holds that case and both latch states in ``signoff run signoff/wakeosc_sky130.toml``. A run from a bare operating point at ff_hot now sits at the latch's half-way point, which a 0.1 fC kick resolves (``doc/startup_sky130.rst``).
   * - 22
     - A 0.3/2 start-up injector on the SG13G2 gate line leaked 2.9 nA at tt and 11 nA at ff, 125 C, and raised every mirror copy and the frequency by 4.4 % at 125 C.
     - high
     - The injector takes the same choice as the reset switch. On SG13G2 it is two sg13_hv_nmos 0.3/1 in series, which leak 0.84 pA at tt and 2.19 pA at ff, 125 C. The sizing adds its leakage to the input diode's current, so every mirror copy grows by its share, in the drift fit.
     - ``tests/test_timing_charge.py::test_injector_leak_raises_every_unit`` (the unit grows by a quarter of a leak into the four-unit diode, at two leak values). Drawing it belongs to the schematic and SG13G2 primitives steps.

Start-up findings
-----------------

Transient probes of the first SKY130 schematic from a 1 us supply ramp, and the forced starts of the ``startup_cases`` bench, found the cases S1 to S4, the hold bench of the crossings run found S5, and a sweep of the startup bench between the supplies of its row found S6. ``doc/startup_sky130.rst`` gives the probes' figures.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - S1
     - The 0.42 / 5 injector pulled the gate line about 1 V/us and let go only after B rose, so the line went 0.38 V past its final level and the first period after the ramp was 55 to 86 % short.
     - high
     - A stack of seven 0.42 / 10 devices with their gates at VDD in series with the injector (``startup_limit``), and the hold of case 17, cleared while the injector acts.
     - The startup row in ``signoff run signoff/wakeosc_sky130.toml``, whose checked periods lie within 2.93 % of the settled period at every combination (commit 4b36705).
   * - S2
     - At ff, 125 C and 1.98 V the sense inverter left SU at 0.66 V in operation, so the injector stayed partly on and the period settled 9.7 % shorter than at 1.62 V after a ramp, while the line bench, started from an operating point, saw 1.1 %.
     - high
     - SU is pulled low through B and A in series (``startup_sense_n`` and ``startup_sense_a``) against a pull-up of ten 0.42 / 10 devices in series, so it rests below 0.05 V (row S5).
     - The startup row at ff_hot and 1.98 V settles at 8.76 us against 8.60 us at 1.62 V (1.8 %), in line with the line bench's 0.90 % from 1.8 V, in ``signoff run signoff/wakeosc_sky130.toml`` at commit 4b36705.
   * - S3
     - A hold charged from the mirror from power-up ends early when the loop overshoots, and before the loop is up when it starts slowly.
     - medium
     - The hold counts half a unit into an accumulation capacitor from the moment SU falls.
     - The startup row. ``doc/startup_sky130.rst`` holds the hold's slope against its hand value (42.5 against 43 mV/us).
   * - S4
     - Released from S = R = 1 at ff_hot the latch rested at Q = 0.76 V and Q̄ = 0.75 V with reset switch B half on, and clearing a latch held at Q high made a CLK edge 6 ns after the ramp that started a 41.9 us period.
     - high
     - The inverse of the hold node pulls Q low during the hold (``xlatchinit``), and CLK is Q AND READY.
     - The ``latch_set_reset``, ``latch_q`` and ``latch_qb`` cases of the ``startup_cases`` bench in ``signoff run signoff/wakeosc_sky130.toml``, each with a goal of 50 us, and ``tests/test_netlist.py::test_hold_resets_both_switches_clears_the_latch_and_gates_the_clock``.
   * - S5
     - At ff, 125 C, slow passives and 1.98 V the one-finger sense let SU rest at 0.08 to 0.53 V, so H drained and CLK stopped.
     - high
     - Four fingers on A.
     - Hold rows of ``make crossings`` (``doc/crossings_sky130.rst``), outside CI.
   * - S6
     - At ff, 125 C, slow passives and 1.88 to 1.94 V, a partial rise of SU delayed the first edge past 50 us.
     - medium
     - Limit gates at VDD, and H cleared through two inverters.
     - Row ``startup_between`` of ``make crossings``.

Block layout and SG13G2 findings
--------------------------------

The cases 23 to 27 come from a reading of the block-layout plan and the SKY130 hold as built, and the cases 28 to 32 from a transistor-level probe of the SKY130 topology on SG13G2 devices. Case 33 comes from a run of the SKY130 schematic with every cell's extracted netlist in place of its own. The block layout is a later step, so the cases 23 to 27 name the step that covers them, and their items stay in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 23
     - The fault tail_open cannot be planted as a floorplan edit, which deletes the whole net.
     - high
     - The fault patches the routing code to leave out the tail branch at the bias mirror after the netlist check.
     - The SKY130 block layout; ``fault:tail_open`` stays in ``signoff/pending``.
   * - 24
     - Weighted by simulated time, the benches take about twice the plan's count.
     - high
     - The CI time table weights runs by simulated time, startup runs end a few periods after the first edge, and mismatch runs are shortened first if CI passes 45 minutes.
     - ``doc/ci_time.rst``, measured with the benches of both kits on the schematic. The extracted netlist's times belong to the block layout.
   * - 25
     - SG13G2 has one mirror input, so a doubled mirror lands at the idd limit.
     - high
     - On SG13G2 the patch doubles every output count, and the idd entry is listed as a miss if it passes.
     - The faults of both kits, a later step; ``fault:mirror_doubled`` stays in ``signoff/pending``.
   * - 26
     - Wells that are not at VDD (the pair wells on the tail nodes, the hold capacitor's well at VSS) can be shorted by the block's rails.
     - high
     - Every ring and well tap joins its own net, and the block generator refuses a well touched by two nets.
     - The block layout, with its DRC and LVS in sign-off and a generator test.
   * - 27
     - Goals read schematic figures, which vanish once the block is laid out.
     - high
     - The change that adds the block layout moves every goal to the extracted figure.
     - ``signoff run`` of that change.
   * - 28
     - A SKY130-scale hold released the SG13G2 oscillator before its reference had settled at ff and 125 C.
     - high
     - Six 5 / 5 fingers of hold capacitor, a ratioed first inverter on cells of its own (``hold_inv_p`` and ``hold_inv_n``, which keep the logic sizes on SKY130), and a start-up pull-up of eight 0.3 / 10 pMOS in series, strong enough to keep the injector on until the reference is near its current and weak enough to lose to the sense at ff, 125 C, slow passives and 1.32 V (``doc/startup_sg13g2.rst`` gives the three other pull-ups tried).
     - The SG13G2 startup row in ``signoff run signoff/wakeosc_sg13g2.toml`` at commit 4b36705 (twelve figures, the latest 31.2 us, checked periods within 4.23 %); ``doc/startup_sg13g2.rst``. The crossings run (``doc/crossings_sg13g2.rst``) starts at every crossing, tt at 125 C and 1.32 V among them (30.92 us), the latest at 44.40 us.
   * - 29
     - Thin-oxide devices on the gate line, the hold node and the starved stage leak at ff and 125 C.
     - high
     - Thick-oxide nMOS as the injector (two 0.3 / 1 in series) and as the hold discharge, and a starved stage of 0.5 / 1.
     - The osc, line and startup rows at ff_hot in ``signoff run signoff/wakeosc_sg13g2.toml``; the sizing's leakage printout (``doc/sizing_sg13g2.rst``).
   * - 30
     - SG13G2 has no low-threshold pMOS for the hold source.
     - low
     - Two of the mirror's own 4 / 10 units in series give half a unit.
     - ``tests/test_netlist.py::test_hold_resets_both_switches_clears_the_latch_and_gates_the_clock`` on the joined netlist; the startup row.
   * - 31
     - No bench made the start-up injector act.
     - high
     - The forced start ``reference_off`` holds GL at VDD and A and B at VSS until the ramp ends, on both kits.
     - ``startup_cases`` in sign-off, with a goal of 50 us on each kit. At tt, ss_cold and ff_hot it starts at 13.6, 11.0 and 26.5 us on SG13G2 and at 20.3, 22.0 and 20.4 us on SKY130, its first period at most 3.78 % and 3.89 % short (commit 4b36705, ``doc/startup_sg13g2.rst`` and ``doc/startup_sky130.rst``).
   * - 32
     - SG13G2 runs stopped on a too small step, and one started with the latch flipped before READY.
     - medium
     - One option set per kit in the ``[spice]`` of its configuration, chosen by running every bench at every corner; the startup bench gives no figure when Q rises before READY.
     - ``doc/schematic_sg13g2.rst``, section Simulation options; ``tests/test_startup.py`` on the latch check; every SG13G2 bench at every corner in CI.
   * - 33
     - With every cell's extracted netlist, the SKY130 frequency at tt falls below the freq row's 90 kHz.
     - high
     - None yet; the sizes need refitting for the cells' parasitics.
     - None; the freq row stays in ``signoff/pending``.

Checks that could not fail
--------------------------

A read of the landed code tried mutations on a copy of the project and found the cases C1 to C7, where a check passed on a broken design or on no input. Each fix comes with a test that fails on the named mutation, and every mutation was tried once more on a copy after the fix. The mutations were applied with a small script outside the repository and are not committed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test and the mutation it fails on
   * - C1
     - ``pytest.approx(x, rel=r)`` without ``abs`` allows an absolute error of 1e-12, so every comparison of a capacitance in farads passed, zero included.
     - high
     - Capacitances are compared in fF with ``abs=0``. No other comparison of a value under 1e-12 was found in the tests.
     - ``tests/test_caparray.py::test_timing_cap_simulates_to_hand_value`` fails with the area capacitance raised by 50 %, ``tests/test_sizing.py::test_fits_against_fresh_operating_points`` with the fitted capacitance halved, and ``tests/test_kit_sg13g2.py::test_mim_follows_area_capacitance`` with the expected SG13G2 capacitance halved.
   * - C2
     - With the extraction cases missing, the parametrised extraction test collected nothing and pytest passed.
     - high
     - An empty parameter set fails at collection (``empty_parameter_set_mark`` in ``pyproject.toml``), and the case reader raises when it finds no case.
     - ``tests/test_extraction.py::test_missing_cases_fail``. With ``tests/cases/extraction`` renamed, pytest stops with a collection error, also with the reader's own check removed.
   * - C3
     - Magic writes no ``w`` for a kit resistor of fixed width, and the resistor array wrote none either, so a strip drawn 0.01 um narrow compared clean. The capacitor array wrote ``w`` and ``l`` back from the rectangle it drew, so a unit drawn off its table size was invisible.
     - high
     - The resistor array writes the kit's width, and the extraction test reads the drawn width of every resistor from the lengths of its terminal edges in Magic's ``.ext`` file. The capacitor array writes the table's unit size, and extraction holds the drawing to it.
     - ``tests/test_extraction.py::test_own_subcircuit_matches_extraction`` fails on ``resarray_short`` with its strips drawn 0.01 um or 0.005 um narrow, and on both capacitor cases with the unit drawn 3 % wider. A 0.01 um loss on the 1.41 um strip of ``resarray_wide`` is 0.7 %, inside the test's 1 % tolerance, and passes.
   * - C4
     - The test of the committed sizing report found no gate rows when the table format changed, and passed. ``--check`` did not compare the report, and the committed sweep cases did not name their generator.
     - medium
     - The test reads all four gate rows by name and fails when any is missing. ``--check`` also compares ``doc/sizing_KIT.rst``, words exactly and figures within 0.5 % or one unit of their last printed digit. Each generated CSV begins with a line that names its command.
     - ``tests/test_sizing.py``: the committed-report test fails with the result column indented by one more space, ``test_committed_cases_name_their_generator`` fails with the first line of a case removed, and ``python -m hawkwake.sizing sky130 --check`` exits 1 with a headroom figure of the committed report changed from 84 to 94 mV.
   * - C5
     - The sweeps started one ngspice process per core of the machine, eight on a CI run pinned to two cores.
     - medium
     - One worker per core in the process's CPU affinity.
     - ``tests/test_sizing.py::test_sweeps_use_the_cores_they_may_run_on`` fails with ``os.cpu_count()`` back in place.
   * - C6
     - ``.ci/run`` fell back to a fixed kit folder when ``PDK_ROOT`` was unset.
     - low
     - ``.ci/run`` stops with a message when ``PDK_ROOT`` is unset or holds no sky130A or ihp-sg13g2.
     - ``tests/test_ci.py`` fails with the fallback put back.
   * - C7
     - The bias mirror put odd unit counts in the middle in list order and each group's contacted gap off centre, so output centroids sat up to 9.21 um from the input's (IM1 -9.21, ITH -6.94, ICHA and ICHB -4.67 and +4.67, ITAILA +2.31 um). Dummies stood 0.57 um from the active units, which are 0.27 um apart.
     - high
     - When any count is odd every unit is drawn as two parallel fingers of half its width (on the grid and at least the model's minimum width, or the build fails). Fingers are dealt in mirrored pairs from the row ends inward, groups between tap columns are even and mirrored, and a dummy stands at each end of every group at the active gap, its gate on the shared poly band. On the committed sizes every output's centroid lies on the input's.
     - ``tests/test_mirror.py``: the centroid test on the committed bias mirror and on cases with several odd counts, over two and three groups, fails with the old placement rule put back; the dummy-pitch test holds every diffusion gap at 0.27 um; Magic DRC is clean on the committed and the odd case.

A second mutation audit, of the code landed after the first, planted 104 small bugs one at a time in a scratch copy and ran each against the tests of its module. The cases C8 to C15 are the bugs that no test caught, grouped by the check they weaken, and C16 and C17 were found while the line figure of the audit was traced. Each named mutation was planted again in a scratch copy once its test was written, and the test failed on it. The mutations are not committed.

.. list-table::
   :header-rows: 1

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test and the mutation it fails on
   * - C8
     - The guard-ring rule's tests passed with ``all`` in place of ``any`` in the exit status, with the ring kind ignored for a marked device, with a ring across the n-well edge taken as an n+ ring, and without the message for ring metal that carries no net label.
     - high
     - None in the rule, which was right; the tests were added.
     - ``tests/test_guardring_rule.py``: ``test_build_with_one_bad_cell_fails`` runs the command of ``make rules`` on a clean and a bad cell in both orders and fails with ``all`` or with only the last report read; ``test_nplus_marker_inside_a_pplus_ring_fails`` fails with the kind check dropped; ``test_ring_across_the_nwell_edge_is_neither_kind`` fails with either well test inverted; ``test_ring_metal_without_a_net_label_fails`` fails with the no-label message dropped.
   * - C9
     - LU.b passed its tests with the bisection's lower bound started 0.2 um high, which under-reports the worst point, and with any term of the N+ derivation dropped or inverted where nSD is drawn over pSD or PWell over NWell.
     - high
     - None in the rule for these mutations. A bisection whose upper bound starts 0.2 um low cannot change the result, because that bound starts at the diagonal of the layout's box, so it has no test.
     - ``tests/test_lu_b.py``: ``test_worst_point_between_two_ties_is_exact_to_the_grid`` (20.000 um passes and 20.001 um fails, the strip at either tie) fails with the lower bound started 0.2 um high; ``test_worst_point_on_a_slant_is_exact_to_the_grid`` fails with the bisection stopped at 0.2 um; ``test_nplus_in_pwell_derivation`` and ``test_tie_under_drawn_pwell_counts`` fail with each of the 13 terms dropped or inverted. Two slanted cases stay listed misses (strict xfail): where the worst grid point lies off the corners of the N+ left after the bisection, the rule reports up to 1 nm short, so a point 20.0006 um from a tie's corner reads 20.000 um and passes.
   * - C10
     - The netlist join's tests passed with M, C, I, B and E elements let into the top, with ``m=`` checked in the first cell only or in lower case only, with more nets than ports let through, with a cell file that lacks its own subcircuit, with an empty top, and with xschem's exit status or logged errors ignored. ``m = 2`` and a continued ``+m=2`` were not refused at all.
     - medium
     - The multiplier check takes ``m`` with blanks and on a continuation line in any case, and names the cell; a file without its cell's subcircuit is refused by name.
     - ``tests/test_netlist.py``, one case for each refusal; the xschem cases run a stub xschem first on PATH that exits 1, or exits 0 and logs an error.
   * - C11
     - The measurement tests passed with no periods skipped, with the average taken from the first edge, with the settled agreement or the period tolerance moved past its limit, and with the current probe or a branch probe missing. The other-library bench passed with its resistor corner ignored and with a failed ngspice run, and the forced starts passed with only the first forced node checked, with it read away from the ramp's end, and with a case that breaks the start-up rule (which exited 0).
     - high
     - The osc measurement needs exactly the two branch probes (one gave its branch as ``ich_na``), and a forced start that breaks the start-up rule prints no figure and says why (it had exited 0 with a bare message, and a KeyError was one edit away).
     - ``tests/test_benches.py``: ``test_osc_defaults_read_only_the_settled_periods`` (two early periods of another length and current, read at sign-off's defaults through its command line), ``test_osc_table_without_its_probes_fails``, ``test_other_library_strip_follows_the_resistor_corner``, ``test_other_library_fails_when_ngspice_fails``. ``tests/test_startup.py``: ``test_last_periods_just_inside_and_past_the_agreement`` (0.9 and 1.1 %), ``test_periods_just_past_the_rule`` (4.9 and 5.1 %), ``test_every_forced_node_is_checked``, ``test_forced_node_is_read_when_the_ramp_ends``, ``test_case_that_breaks_the_rule_fails_the_command``.
   * - C12
     - The crossings study ignored the return code of ``signoff sim`` and never checked the osc frequency, and neither study's tests ran its main on a failed run, a stopped sample or a frequency of exactly 0.
     - medium
     - The crossings study reads the return code (0, or 1 with sign-off's closing line, because the freq and idd rows miss at the crossings by design) and fails on a corner whose osc run gives no frequency above 0.
     - ``tests/test_mc_full.py`` and ``tests/test_crossings.py`` run each main with a stub signoff first on PATH: ``test_main_fails_when_signoff_sim_fails``, ``test_main_fails_when_a_sample_stops``, ``test_main_fails_on_a_frequency_of_zero``, ``test_main_fails_when_an_osc_run_gives_no_frequency``, ``test_zero_frequency_is_past_the_limit``.
   * - C13
     - The sizing's tests passed with a looser settled check, with the first step dropped from the hand-over at a short budget, with round or floor in place of ceil in the gate-charge step count, with a failed twin's drift swallowed into NaN, and with a halved cold leakage (pA compared with ``rel`` only). An infinite leakage current was accepted.
     - medium
     - Leakage refuses a current that is not finite and positive, also from ngspice's output. A failed twin's reason is carried into the result and printed in the sizing report. pA comparisons give ``abs=0``.
     - ``tests/test_settling.py``: ``test_run_too_short_to_settle_fails``, ``test_settled_check_at_its_limit``, ``test_handover_for_a_short_budget``. ``tests/test_leakage.py``: ``test_fit_refuses_bad_points``, ``test_garbled_ngspice_output_fails``, ``test_fit_returns_each_swept_value_at_its_own_temperature``. ``tests/test_gatecharge.py::test_step_count_rounds_up``. ``tests/test_sizing.py``: ``test_failed_twin_says_why``, ``test_report_carries_why_there_is_no_copy_drift``.
   * - C14
     - A strict xfail passed however far its miss grew. The SG13G2 settling miss had grown from about 30 % to 35.5 and 36.5 %, because the SG13G2 mirror now counts six dummies on the gate line.
     - medium
     - Each listed miss has a test that is not marked and fails once the miss passes the figure in ``signoff/pending``, which now gives the measured figures.
     - ``tests/test_delaybench.py::test_delay_miss_at_sky130_ss_cold_stays_at_its_recorded_figure``, ``tests/test_settling.py::test_sg13g2_settling_miss_stays_at_its_recorded_figure`` and ``::test_sg13g2_line_miss_stays_at_its_recorded_figure`` each fail with the hand figure scaled by 1.1.
   * - C15
     - The sizing package imported in a circle: solve imported gatecharge, leakage and settling, and each of them imported solve back inside its functions.
     - low
     - The shared readers and the corner table live in ``hawkwake/sizing/inputs.py`` below all four, and the command lines of leakage and settling sit in their packages' ``__main__``, above solve.
     - ``tests/test_sizing.py::test_sizing_imports_have_no_circle`` and ``::test_nothing_below_solve_imports_solve`` fail with an import of solve put back into settling.
   * - C16
     - The project's own SKY130 runs (sizing sweeps, delay and settling benches, the schematic study) left out the combined library's start-up file, which sets ``ngbehavior=hsa`` and which sign-off loads. A device of two fingers then carried 13 % less current than its two fingers drawn apart, and the study read 98.19 kHz at tt where sign-off read 96.54 kHz on the same netlist.
     - high
     - The kit module writes that file beside every SKY130 deck. The sizes were refitted (resistor body 99.535 to 99.51 um, capacitor unit 5.745 to 5.74 um), and the schematic study and its report were run again. The sizing still sweeps M1 and M2 in fingers of 5 um that the pair draws as two of 2.5 um, which puts V_TH 7.9 mV above its prediction at tt (``doc/schematic_sky130.rst``); that is left for the sizing to model.
     - ``tests/test_kit_sky130.py``: both tests fail with the old start-up file.
   * - C17
     - A bench outside the project read a line shift of 0.79 % at ff_hot where sign-off read 1.07 %.
     - low
     - None to the bench. Three periods give the mean of twenty within 0.04 %, and the bench's option set (reltol 1e-4 and a 20 ns step) reads the shift 0.11 to 0.14 % high and the temp row 0.34 % low against tolerances ten times tighter, far inside both rows. The option set is chosen per kit by running every bench at every corner.
     - The runs of ``doc/schematic_sky130.rst``, section Bench accuracy, with ``signoff sim`` at ``--at periods=10`` and ``--at periods=20`` and with tighter steps and tolerances in a scratch copy.

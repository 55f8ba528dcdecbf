Oscillator schematic on SKY130
==============================

``design/wakeosc.sch`` draws the oscillator from the primitive cells of ``design/sky130/sizes.toml`` alone. Every symbol in ``design/symbols`` is written by ``python -m hawkwake.symbols sky130`` from the ports of its cell, and its netlist line instantiates that cell's own subcircuit. ``make sky130`` netlists the schematic with xschem in batch and joins it with the generated subcircuits into ``build/sky130/spice/wakeosc.spice`` (``python -m hawkwake.netlist sky130``). The join refuses any element that is not a cell instance, a parameter on an instance, a cell without its subcircuit file, a port count that differs from the cell's, and ``m=`` in any cell.

.. list-table:: Ports of ``wakeosc``
   :header-rows: 1

   * - Port
     - Description
   * - VDD
     - supply, 1.8 V nominal
   * - VSS
     - ground and substrate
   * - CLK
     - clock output, buffered latch output Q

Circuit
-------

The bias mirror's input carries the resistor leg. The follower holds the resistor's top node at the gate voltage of M1, which the mirror feeds with one unit, so the leg carries V_GS1 / R. The threshold diode M2 takes one unit and sets V_TH, the gate of both comparators' reference side. The start-up leg senses the follower's gate B and the resistor's top node A. While either is low, a long pull-up holds SU high and a slow injector pulls the gate line down. Once the loop runs, two devices in series on B and A hold SU low, and the injector is off. A hold keeps both capacitors reset, the latch cleared and CLK low until the reference is near its final current. ``doc/startup_sky130.rst`` describes the start-up leg and the hold.

Each timing capacitor charges from one mirror unit and has its own reset switch and comparator. The comparator is the pMOS pair with its well on the common source, three tail units, and a 1:1 nMOS mirror load with its input on the capacitor side. Its output drives the starved stage, an nMOS (``stage_n``) whose pull-up is two mirror units. A pMOS (``stage_feedback``) from the tail node to the comparator output, gated by the stage output, turns on as the stage falls and pushes the rest of the tail current into the output node, so the stage snaps over and the latch sees a fast edge. An inverter follows each stage.

The latch is two NOR gates. The gate that takes comparator A's output and drives Q̄ has wider pull-ups (``latch_p_skew``, 1.0 um against 0.84 um), so that the two halves never balance. Reset switch A is driven by the inverse of Q̄ and reset switch B by the inverse of Q, so a comparator that trips resets its own capacitor and releases the other. Each driver is a NAND with the hold's READY, which turns both switches on during the hold. CLK is Q through a NAND with READY and an inverter of ``buffer_n`` and ``buffer_p``.

.. list-table:: Cells added for the schematic
   :header-rows: 1

   * - Cell
     - Primitive and device
     - Size (um)
     - Ports
     - Instances
   * - comparator_load
     - mirror, nfet_01v8
     - 5 / 1, 1:1
     - OUT IN VSS
     - 2
   * - follower
     - devicerow, nfet_01v8
     - 5 / 2, 2 fingers
     - D G S VSS
     - 1
   * - startup_injector
     - devicerow, nfet_01v8
     - 0.42 / 5
     - D G S VSS
     - 1
   * - startup_limit
     - devicerow, nfet_01v8
     - 0.42 / 10, 7 in series
     - D G S VSS
     - 1
   * - startup_sense_n
     - devicerow, nfet_01v8
     - 0.42 / 4
     - D G S VSS
     - 1
   * - startup_sense_a
     - devicerow, nfet_01v8
     - 5 / 1, 4 fingers
     - D G S VSS
     - 1
   * - startup_sense_p
     - devicerow, pfet_01v8
     - 0.42 / 10, 10 in series
     - D G S VDD
     - 1
   * - hold_source
     - devicerow, pfet_01v8_lvt
     - 1 / 20, 2 in series
     - D G S VDD
     - 1
   * - hold_cap
     - devicerow, pfet_01v8
     - 7 / 5, 2 fingers
     - D G S VDD (VDD tied to VSS)
     - 1
   * - hold_discharge
     - devicerow, nfet_01v8
     - 0.42 / 5
     - D G S VSS
     - 1
   * - stage_n
     - devicerow, nfet_01v8
     - 2 / 0.5
     - D G S VSS
     - 2
   * - stage_feedback
     - devicerow, pfet_01v8
     - 0.42 / 0.5
     - D G S VDD
     - 2
   * - logic_n
     - devicerow, nfet_01v8
     - 0.42 / 0.5
     - D G S VSS
     - 15
   * - logic_p
     - devicerow, pfet_01v8
     - 0.42 / 0.5
     - D G S VDD
     - 10
   * - latch_p
     - devicerow, pfet_01v8
     - 0.84 / 0.5
     - D G S VDD
     - 2
   * - latch_p_skew
     - devicerow, pfet_01v8
     - 1 / 0.5
     - D G S VDD
     - 2
   * - buffer_n
     - devicerow, nfet_01v8
     - 0.84 / 0.5
     - D G S VSS
     - 1
   * - buffer_p
     - devicerow, pfet_01v8
     - 1.68 / 0.5
     - D G S VDD
     - 1

The comparator load is 5 um wide, not 4 um as first sized, because ngspice refuses two nfet_01v8 fingers of 1.68 to 2.1 um at 1 um length (Dsub is negative in that model bin). Every cell passes DRC, LVS and extraction in ``signoff run signoff/wakeosc_sky130.toml --only drc,lvs,pex``.

Simulation options
------------------

Every run below uses ``.options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-6`` and completes at every corner, supply and temperature listed, from the initial condition, from a 1 us supply ramp and from a bare operating point.

Every SKY130 run of the project, like every run of sign-off, loads the combined library's start-up file, which sets ``ngbehavior=hsa``. Without it a device of two fingers is not simulated as its two fingers drawn apart (``tests/test_kit_sky130.py``). The study and the sizing sweeps left that file out up to commit a34e971. At commit 04703c5 the study read 98.19 kHz at tt without it, against the 96.54 kHz of sign-off on the same netlist. The figures below are from runs with it.

Simulated against predicted
---------------------------

The figures come from ``make sky130 && PYTHONPATH=. python3 studies/schematic_sky130.py`` at commit 67478dc. Each run starts from an initial condition that sets the latch and discharges both capacitors, runs 80 us with 50 fF on CLK, and reads whole periods after the first two. The delay t_d runs from the capacitor crossing V_TH to the CLK edge. The dip is how far below VSS a released capacitor starts its ramp. The predictions are those of Sizing on sky130A, sections Predicted rows, Temperature drift and Corners (``python -m hawkwake.sizing sky130``).

.. list-table:: Corners at 1.8 V
   :header-rows: 1

   * - Corner
     - Frequency (kHz), simulated / predicted
     - t_d (us), simulated / predicted
     - V_TH (mV), simulated / predicted
     - Dip (mV)
     - Supply current (uA)
   * - tt, 27 C
     - 96.70 / 100.08
     - 0.456 / 0.458
     - 386.4 / 378.5
     - 17.0
     - 0.747 / 0.727
   * - ss_cold
     - 77.88 / 78.85
     - 0.405 / 0.434
     - 491.9 / 487.5
     - 14.6
     - 0.805
   * - ff_hot
     - 114.80 / 117.19
     - 0.727 / 0.961
     - 226.1 / 217.5
     - 18.8
     - 0.646

.. list-table:: Rows
   :header-rows: 1

   * - Row
     - Simulated
     - Predicted
     - Limit
   * - freq, tt
     - 96.70 kHz
     - 100.1 kHz
     - 90 to 110 kHz
   * - idd, tt
     - 0.747 uA
     - 0.727 uA
     - at most 1.0 uA
   * - line, tt
     - +0.52 % at 1.62 V, -0.53 % at 1.98 V
     - 0.01 %
     - at most 3 %
   * - line, ss_cold
     - +0.32 % at 1.62 V, -0.32 % at 1.98 V
     - 0.01 %
     - at most 3 %
   * - line, ff_hot
     - +0.87 % at 1.62 V, -0.81 % at 1.98 V
     - 0.01 %
     - at most 3 %
   * - temp, tt
     - +1.48 / +0.62 / -1.35 / -1.84 % at -40 / 0 / 85 / 125 C
     - -0.14 / -0.08 / +0.78 / -1.29 % (the report's period shifts, as frequency)
     - within 8 %

Every row holds at schematic level. At tt the delay grows from 0.361 us at -40 C to 0.707 us at 125 C (0.415 and 0.566 us at 0 and 85 C). It is 6 to 9 % of the half period at tt, at ss_cold and at -40 C, but 13 % at tt and 125 C and 17 % at ff_hot, so the plan's aim of 10 % is missed there, as the sizing predicted (22.5 % at ff_hot). At ff_hot the comparator output peaks at only 469 mV, and the starved stage still pulls its output down to 28 to 37 mV, so the stage trips fully at that corner.

Started from a bare operating point instead (``--start op``), with no initial condition, the runs at tt (1.62, 1.8 and 1.98 V) and at ss_cold and 1.8 V oscillate and land within 0.1 % of the frequencies above. At ff_hot and 1.8 V the operating point that ngspice finds is the latch's half-way point (Q at 0.76 V, Q̄ at 0.75 V), which a transient without noise keeps, so CLK makes no edge and the study stops there. A charge of 0.1 fC into Q moves the latch off that point (``doc/startup_sky130.rst``). With the first start-up leg every run from an operating point oscillated.

What explains the differences
-----------------------------

Four terms that the sizing leaves out, or models otherwise, set the frequency at each corner. The table gives each one's share of the half period against the predicted one, and they add up to the simulated change.

.. list-table:: Half period against the prediction
   :header-rows: 1

   * - Corner
     - V_TH
     - Dip
     - Ramp
     - Delay
     - Half period
   * - tt
     - +1.9 %
     - +4.1 %
     - -2.4 %
     - 0.0 %
     - +3.5 %
   * - ss_cold
     - +0.8 %
     - +2.8 %
     - -1.9 %
     - -0.5 %
     - +1.3 %
   * - ff_hot
     - +3.1 %
     - +6.7 %
     - -2.2 %
     - -5.5 %
     - +2.1 %

V_TH sits 7.9, 4.4 and 8.6 mV above its prediction at tt, ss_cold and ff_hot. The sizing sweeps M1 and M2 in fingers of 5 um, while the pair draws each such finger as two of 2.5 um, and the model takes the narrower device's parameters. A 5 / 2 um diode at 50 nA and 27 C reads 455.8 mV as one finger and 459.9 mV as two fingers of 2.5 um (an operating point of the kind that ``tests/test_kit_sky130.py`` runs). The charging current, 50.16 nA at tt in sign-off, stays within 0.3 % of the sized unit, so the shift goes into the swing.

The reset switch injects its channel and overlap charge into the capacitor as it opens, so each ramp starts 15 to 19 mV below VSS at 1.8 V. At tt the dip adds 4.4 % to the 386 mV swing, at ss_cold 3.0 % of 492 mV and at ff_hot 8.3 % of 226 mV.

Per volt, the ramp rises faster than the sizing's timing charge and unit current give. The time from release to the V_TH crossing (the half period less t_d) over the swing from the dip to V_TH is 11.69, 11.88 and 14.82 us/V at tt, ss_cold and ff_hot, against 11.99, 12.12 and 15.20 us/V predicted, 2.0 to 2.5 % faster. The charging outputs sit at 1.4 to 1.8 V of source-drain voltage against the diode's 0.66 V at tt, so their output conductance raises the charging current, and the gate charge of the pair is an estimate from a DC sweep. These runs do not separate the two.

The delay is 2 and 29 ns shorter than the sizing's model at tt and ss_cold, and 234 ns shorter at ff_hot. The starved stage's input is 2 / 0.5 um instead of the logic nMOS the model assumes, so it trips at a lower gate voltage, which counts most at ff_hot, where the comparator output swings least, and its larger gate slows the output node at the other corners. The feedback pMOS then completes the fall, which the model does not count either.

At tt the higher V_TH and the dip outweigh the faster ramp and leave the frequency 3.4 % below its prediction. At ss_cold it lands 1.2 % below. At ff_hot the shorter delay offsets most of the larger dip, and the frequency lands 2.0 % below.

The dip's share of the swing grows from 3.7 % at -40 C to 6.9 % at 125 C because V_TH falls, which lowers the hot frequency against the cold one by about 3 %. The delay grows by 0.35 us from -40 to 125 C against 0.47 us predicted, which raises the hot frequency against the cold one by about 2.5 % against the prediction. The two nearly cancel, and the largest temperature shift is 1.84 % against 1.29 % predicted, though its shape differs from the prediction's.

The sizing models no channel-length modulation, so it predicts no line shift. The dip grows with the supply (13.9 to 19.9 mV at tt from 1.62 to 1.98 V), because the switch's gate swing does, and that alone would lower the frequency by about 1.5 % over the range at tt. The simulated change is 1.04 %, so the other supply terms, among them the drain conductance of the charging outputs, partly cancel it.

The supply current between edges (the static column of the study) is 0.699 uA at tt, as the static branches of the budget predict. The remaining 48 nA is switching charge, about 0.50 pC a period against 0.24 pC in the budget, which counts the latch, the buffer and its load but not the two reset-switch gates (about 19 fF each, charged to 1.8 V every period), the starving current that flows while a tripped stage waits for its capacitor to reset, or the feedback pMOS. At ff_hot the current between edges grows from 0.544 uA at 1.62 V to 0.568 uA at 1.98 V. With the first start-up sense it grew to 0.819 uA, because that sense inverter's pMOS conducted against its nMOS where the follower's gate sits lowest (design review, S2). The idd row holds at tt only.

Bench accuracy
--------------

The line row of sign-off read 1.07 % at ff_hot at commit 04703c5, where a bench outside the project read 0.79 % on the same netlist at ff, 125 C and low passives (115.98, 115.08 and 114.26 kHz at 1.62, 1.8 and 1.98 V). The short form of the line bench holds three whole periods after the first two, so its length was the first suspect. The runs below were made at ff_hot on the schematic of that commit with ``signoff sim signoff/wakeosc_sky130.toml line --schematic --corner ff_hot``. Where the table names a step or tolerance other than the bench's, the ``.tran`` or ``.options`` line of ``benches/line.sp`` was changed in a scratch copy.

.. list-table:: Line shift at ff_hot, commit 04703c5
   :header-rows: 1

   * - Periods
     - Largest step
     - Tolerances
     - 1.62 / 1.8 / 1.98 V (kHz)
     - Shift
   * - 3 (the short form)
     - 20 ns
     - the bench's
     - 116.13 / 114.90 / 113.96
     - 1.07 %
   * - 10 (``--at periods=10``)
     - 20 ns
     - the bench's
     - 116.12 / 114.93 / 113.95
     - 1.04 %
   * - 20 (``--at periods=20``)
     - 20 ns
     - the bench's
     - 116.12 / 114.93 / 113.96
     - 1.04 %
   * - 10
     - 2 ns
     - the bench's
     - 115.64 / 114.58 / 113.56
     - 0.93 %
   * - 5
     - 1 ns
     - the bench's
     - 115.64 / 114.57 / 113.55
     - 0.93 %
   * - 5
     - 20 ns
     - reltol 1e-5, abstol 1e-14, vntol 1e-7
     - 115.62 / 114.55 / 113.53
     - 0.93 %
   * - 5
     - 2 ns
     - reltol 1e-5, abstol 1e-14, vntol 1e-7
     - 115.63 / 114.56 / 113.54
     - 0.93 %

The length is not the cause. Single periods of the short form scatter by about 0.25 % at a 20 ns step, but three periods already give the mean of twenty within 0.04 %. A start from a 1 us ramp is not the cause either, because the startup bench at ff_hot settles at 8.615 and 8.774 us at 1.62 and 1.98 V (``signoff sim signoff/wakeosc_sky130.toml startup --schematic --corner ff_hot``), where the line bench reads 8.61 and 8.78 us. The bench's option set is. With a step of 2 ns or less, or with tolerances ten times tighter, the shift converges to 0.93 %, so the short form reads it 0.11 to 0.14 % high. The remaining gap to 0.79 % lies in the other bench, whose deck and settings are not in the project, and its frequencies lie 0.4 to 0.6 % above the converged ones. The line bench is therefore left as it is.

The option set errs in both directions at the committed sizes (commit 4b36705). The tight runs use ``signoff sim`` of the line and temp benches on a copy of ``signoff/wakeosc_sky130.toml`` whose ``[spice]`` options carry reltol 1e-5, abstol 1e-14 and vntol 1e-7, against ``signoff run signoff/wakeosc_sky130.toml`` at the same commit.

.. list-table:: Rows with the bench's option set and with tighter tolerances, commit 4b36705
   :header-rows: 1

   * - Row
     - Sign-off
     - Tighter tolerances
   * - line, tt
     - 0.53 %
     - 0.53 %
   * - line, ss_cold
     - 0.32 %
     - 0.32 %
   * - line, ff_hot
     - 0.90 %
     - 0.93 %
   * - temp, tt
     - 1.48 % (95.30 kHz at 125 C)
     - 1.84 % (94.91 kHz at 125 C)

The temp row reads 0.36 % low at the bench's option set, and the study above, at a 10 ns step, agrees with the tight runs (1.84 %). Every figure stays far inside its row (3 % and 8 %). The option set is chosen per kit by running every bench at every corner, and a tighter one costs about five times the bench time, so it is not changed here.

Start-up
--------

``PYTHONPATH=. python3 studies/schematic_sky130.py --start ramp`` at commit 67478dc ramps the supply from 0 V over 1 us instead of starting from the initial condition, and runs 160 us, because the start-up hold keeps the oscillator reset for up to 40 us. The oscillator starts in every run, at every corner, supply and temperature of the table above, and the mean frequency over the periods after the first two lies within 0.12 % of the figures from the initial condition. With the first start-up leg, which had no hold, the same runs over 80 us were 2.7 to 19.2 % fast, because the reference overshot and then settled with the slow time constant of its gate line. ``doc/startup_sky130.rst`` describes the start-up leg, the hold and the startup bench that holds them to the startup row.

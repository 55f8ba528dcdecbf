Start-up on SKY130
==================

The reference of the oscillator is a self-biased loop, and its gate line carries the gates of every mirror unit (6.5 pF in the sizing). Near its operating point the loop's gain is close to one, so it settles slowly, with a time constant of 5 to 9 us in the probes below, longest at ff and 125 C. An oscillator that starts while the reference is still moving makes periods that are several per cent short or long, which the startup row does not accept (design review, R2). The start-up circuit therefore starts the reference, holds the oscillator until the reference is close to its final current, and only then releases the timing capacitors and CLK.

Circuit
-------

.. list-table:: Start-up and hold devices of ``design/wakeosc.sch``
   :header-rows: 1

   * - Instance
     - Cell and size (um)
     - Nets
     - Function
   * - xinject, xlimit
     - startup_injector 0.42 / 5 and startup_limit 7 x 0.42 / 10 in series, nfet_01v8
     - GL to VSS, the injector's gate SU and the limit's gates VDD
     - pulls the gate line down while SU is high, the limit slowing the pull-down
   * - xsensep
     - startup_sense_p, 10 x 0.42 / 10 in series, pfet_01v8
     - VDD to SU, gate B
     - weak pull-up of SU
   * - xsensen, xsensea
     - startup_sense_n 0.42 / 4 and startup_sense_a 4 fingers of 5 / 1 in series, nfet_01v8
     - SU to VSS, gates B and A
     - pulls SU low once the follower's gate B and the resistor node A are both up
   * - xholdsrc
     - hold_source, 2 x 1 / 20 in series, pfet_01v8_lvt
     - VDD to H, gate GL
     - half a mirror unit into the hold node
   * - xholdcap
     - hold_cap, 2 fingers of 7 / 5, pfet_01v8 with its well at VSS
     - gate H, the rest VSS
     - accumulation capacitor of about 0.58 pF
   * - xholddis
     - hold_discharge 0.42 / 5, nfet_01v8
     - H to VSS, gate CLEAR
     - clears H while the injector acts
   * - xclearinvp/n, xclearp/n
     - logic_p and logic_n
     - SU to SUB to CLEAR
     - two inverters, so that H is cleared only once SU has passed their trip point
   * - xholdinvp/n, xreadyp/n
     - hold_inv_p and hold_inv_n (0.42 / 0.5, the logic sizes), then logic_p and logic_n
     - H to HB to READY
     - two inverters; the first has cells of its own so that each kit sets its trip point
   * - xdriveAr/As, xdriveBr/Bs
     - logic_p and logic_n
     - a parallel pull-up and a series pull-down in each reset driver
     - RSTA = NAND(QB, READY) and RSTB = NAND(Q, READY), so both capacitors stay reset until READY
   * - xlatchinit
     - logic_n
     - Q to VSS, gate HB
     - holds Q low until READY
   * - xbuffer1r/1s
     - logic_p and logic_n
     - a parallel pull-up and a series pull-down in the first buffer stage
     - CLK = Q AND READY, so CLK stays low until READY

SU has a weak pull-up, so it carries only the injector's gate and the first clear inverter, about 2.5 um2 of gate. The limit's gates are at VDD, so it acts as a fixed series resistance and leaves SU free to swing within a few microseconds (section Start at ff with slow passives). ``hold_discharge`` takes its gate from CLEAR, which follows SU through two logic inverters. A partial rise of SU, which the injector behind its limit hardly feels, therefore leaves the hold counting, and H is cleared only once SU passes the inverters' trip point, where the injector acts.

H starts at 0 V on power-up, because its capacitor is tied to VSS. Once current flows in the mirror, H charges at half a unit over 0.58 pF, about 43 mV/us at 25 nA. When H passes the trip point of the first inverter (about 0.8 V at 1.8 V), READY rises, the capacitor on the side that Q selects starts to charge, and the first CLK edge follows one half period later. If the injector acts, CLEAR clears H, so the hold is counted from the moment the injector lets go. From the final current the hold lasts about 0.58 pF x 0.8 V / 25 nA = 18.6 us. Because the hold current is a mirror copy, it scales with the unit current, as the period and the loop's time constant do.

In steady state SU rests below 0.05 V, H at VDD and READY high (hold bench, below), so the additions draw no static current beyond the sense pull-up, and the osc, line and temp figures are those of the schematic without the hold (96.70 kHz and 0.748 uA at tt in ``signoff run signoff/wakeosc_sky130.toml`` at commit 67478dc).

A probe of the hold at tt, 1.8 V and a 1 us ramp (the startup bench of ``signoff sim signoff/wakeosc_sky130.toml startup --schematic --corner tt --at vdd=1.8 --at ramp_us=1`` with H, SU and READY saved) saw H rise at 42.5 mV/us between 20 and 30 us, against the 43 mV/us of the hand value above, and READY rise at 30.5 us. In that run SU never rose. The supply ramp couples the follower's gate up, so the loop starts by itself and comes up over about 20 us, and the hold counts from the first current. The injector acts where the loop droops or rests in a near-zero state after the ramp, as it does at ff and 125 C near the top of the supply range (section Start at ff with slow passives).

Startup bench
-------------

``benches/startup.sch`` ramps the supply from 0 V to ``vdd`` over ``ramp_us`` with every node at 0 V, runs 150 us past the ramp, and writes CLK, the supply, the ramp's end time (the source ``vramp``) and the resistor node A. ``python3 -m hawkwake.measure startup startup.dat`` then prints three figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - first_edge_us
     - time from the end of the ramp to the middle (50 %) of the first CLK transition from below 10 % to above 90 % of the final supply, or back, whose 10 % and 90 % crossings both lie after the end of the ramp. It is printed only when the next three whole periods of the same sense are each within 5 % of the settled period.
   * - period_us
     - the settled period, the mean of the last two whole periods of the run. The run fails when these differ by more than 1 %, or when fewer than five whole periods follow the first edge.
   * - settle_us
     - time from the end of the ramp at which the mean of v(a) over one settled period last lies more than 1 % from its final mean, 0 when it had settled before the ramp ended.

The measurement is held on hand-placed waveforms in ``tests/test_startup.py``: a normal start reads the placed edge within one step, a CLK that follows the supply and a CLK that makes one edge give no figure, an edge whose 10 % point lies 5 ns inside the ramp is skipped while one that starts 5 ns after it counts, periods 6 % off in either direction give no figure and 4 % off give it, and the settling time of a step seen through the window matches its hand value of 23.1 us.

Hold bench
----------

The sense weighs two currents that follow different things. The pull-down through ``startup_sense_a`` can carry at most a fixed multiple of M1's current, because its gate sits at V_GS1, while the pull-up's drive grows with VDD - B. Their ratio is least where the unit current is least and the supply highest, at ff, 125 C, slow passives and 1.98 V. If the pull-up wins there, SU rises until the injector lifts the loop far enough to balance it, so the injector stays partly on and shifts the period. Once SU rests above the trip point of the clear inverters, H drains, READY falls, and CLK stops with both capacitors reset. With four fingers on A, the pull-down at SU = 1.0 V sinks 3.8 times the current of the pull-up at SU = 0.05 V at that corner, and at least 3.3 times over 30 fixed-seed mismatch samples. These figures come from a DC operating point of the reference with the sense, H held at 1.0 V and every cell's extracted netlist (``signoff extract``) in place of its schematic, a probe outside the repository at commit 8fad5e1. That probe predates the limit's gates at VDD and the clear inverters and was not repeated, so the hold rows below are the runs that hold the rest levels of the present circuit. At every other process, temperature and passive corner the ratio is larger, and at the sign-off corner ff_hot and 1.98 V it is 6.4.

``benches/hold.sch`` ramps the supply over 1 us like the startup bench and runs 1 ms, long enough for a hold that drains to stop CLK. ``python3 -m hawkwake.measure hold hold.dat`` prints three figures over the last 200 us of the run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
     - Row of the crossings run
   * - su_rest_v
     - mean of SU
     - within 0.05 V of VSS
   * - h_least_pct
     - least level of H, in per cent of the final supply
     - at least 90 %
   * - late_edges
     - full-swing CLK transitions (10 % to 90 % of the final supply, or back) that lie wholly in the window
     - at least 2

The bench runs only in the crossings run (``doc/crossings_sky130.rst``), at each of its corners at 1.62 and 1.98 V and over 30 mismatch samples at ff, 125 C, slow passives and 1.98 V, because the sign-off corners pair ff with fast passives. In the crossings run at commit 4b36705 SU rests at 0.0167 V at most, at ff, 125 C, slow passives and 1.98 V, H stays above 99.9 % of the supply and CLK runs at every corner and supply. Over the 30 samples SU lies between 0.0155 and 0.0180 V. At the three sign-off corners the same bench, run by ``signoff sim studies/crossings_sky130.toml hold --schematic --samples 0 --corner tt,ss_cold,ff_hot`` at commit 4b36705, gives SU at most 0.011 V (ff_hot, 1.98 V), H above 99.9 % and CLK running.

``tests/test_hold.py`` holds the measurement on placed waveforms: a mean of SU that takes the window alone, a dip of H inside and outside the window, a clock that stops just before and just inside it, a run one step longer than the window against one exactly as long, and a missing column or garbled table, which fail. It also runs the deck with a stand-in block, so that the columns that the measurement reads are the ones the deck writes.

Figures
-------

From ``signoff run signoff/wakeosc_sky130.toml`` on the schematic at commit 4b36705, first edge / reference settling / settled period, all in us:

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply (V)
     - Ramp 1 us
     - Ramp 100 us
   * - tt
     - 1.62
     - 34.10 / 31.23 / 10.29
     - 3.06 / 0 / 10.28
   * - tt
     - 1.98
     - 35.28 / 29.80 / 10.40
     - 4.54 / 0 / 10.40
   * - ss_cold
     - 1.62
     - 38.05 / 32.28 / 12.80
     - 10.86 / 4.79 / 12.80
   * - ss_cold
     - 1.98
     - 37.98 / 29.50 / 12.88
     - 6.35 / 0 / 12.88
   * - ff_hot
     - 1.62
     - 32.68 / 38.07 / 8.60
     - 3.59 / 6.45 / 8.60
   * - ff_hot
     - 1.98
     - 30.05 / 17.57 / 8.76
     - 0.03 / 5.81 / 8.76

The latest first edge is 38.05 us, against the 50 us of the row. With a 100 us ramp the hold ends during the ramp, the oscillator runs before the ramp ends, and the first edge after it falls anywhere within half a period. In these runs the three checked periods after the first edge are at most 2.93 % from the settled period (at ff_hot, 1.62 V and a 1 us ramp, from the tables of the run). At ff_hot and 1.62 V the reference is within 1 % only after the first edge, but within the 5 % that the periods need. At ff_hot and 1.98 V the droop after the ramp lifts SU past the clear inverters, the injector restores the reference and the first edge comes earlier than at 1.62 V.

Start at ff with slow passives
------------------------------

The first edge is latest at a crossing outside sign-off, ff with slow passives and 125 C, where the unit current is least and the period longest (14.0 to 14.3 us). The crossings run reads it at 1.62 and 1.98 V for the startup row and, through its own row ``startup_between``, at 1.70, 1.80, 1.86, 1.90 and 1.94 V (``doc/crossings_sky130.rst``). The table below gives the first edge over the whole range, from ``signoff sim studies/crossings_sky130.toml startup --schematic --samples 0 --corner ff_slow_passives_hot --at ramp_us=1 --at vdd=V`` at commit 4b36705, with V the supplies of the table in one list. The last column is a probe outside the repository, the same deck with every cell's extracted netlist (``signoff extract``) joined by the schematic top level, where the first edge is read at the first rise of CLK through half the supply.

.. list-table:: First edge after a 1 us ramp at ff, 125 C and slow passives, commit 4b36705
   :header-rows: 1

   * - Supply (V)
     - Schematic (us)
     - Extracted cells (us)
   * - 1.62
     - 43.79
     - 45.33
   * - 1.66
     - 44.29
     - 45.85
   * - 1.70
     - 44.82
     - 46.39
   * - 1.74
     - 45.37
     - 46.93
   * - 1.78
     - 45.89
     - 47.47
   * - 1.80
     - 46.18
     - 47.75
   * - 1.82
     - 46.31
     - 48.03
   * - 1.84
     - 43.03
     - 48.30
   * - 1.86
     - 38.87
     - 47.85
   * - 1.88
     - 37.63
     - 46.09
   * - 1.90
     - 36.85
     - 42.15
   * - 1.92
     - 36.25
     - 39.68
   * - 1.94
     - 35.75
     - 38.62
   * - 1.96
     - 35.32
     - 37.88
   * - 1.98
     - 34.96
     - 37.33

After the ramp the follower's current pulls the gate line down from the supply slowly, and the reference droops, A falling to about 0.224 V against its final 0.302 V. Up to 1.82 V the droop lifts SU only part-way (0.38 V at 1.82 V), the injector hardly acts, CLEAR stays low and H charges from power-up at the drooped unit current, so READY rises about 39 us after the ramp and the first edge follows half a period later. The hold's trip point grows with the supply, so the first edge does too. From about 1.84 V the pull-up wins long enough for SU to pass the clear inverters. At 1.90 V SU crosses 0.5 V 6.2 us after the ramp, peaks at 1.53 V at 7.9 us and is below 0.1 V at 9.1 us. CLEAR is high from 6.6 to 8.8 us. The injector lifts A to within 1.1 % of its final value by 10 us (2.5 % over it at 15 us), the hold counts from there, and READY rises at 29.9 us. These times are from a probe of the 1.90 V run of the table with SU, CLEAR, H and A saved. With the extracted cells the knee lies at 1.85 to 1.87 V, the latest first edge is 48.40 us at 1.85 V, and probes 0.005 to 0.01 V apart from 1.83 to 1.89 V found none later. In every run of the schematic column the checked periods lie within 1.21 % of the settled period.

Forced starts
-------------

``benches/startup_cases.py`` (the ``startup_cases`` bench of sign-off) runs the startup bench with a 1 us ramp on a copy of the sign-off netlist in which ideal switches of 10 ohm hold nodes of the block to a rail until the ramp ends. The block itself is unchanged. The command fails when a forced node was more than 5 % of the supply from its rail when the ramp ended, because the case was then not exercised. A case that breaks the start-up rule of the startup bench prints no figure, with the reason on stderr, so its row is not measured and its goal fails, while the other cases of the run keep their figures.

.. list-table:: First edge (us), from ``signoff run signoff/wakeosc_sky130.toml`` at commit 4b36705
   :header-rows: 1

   * - Case
     - Held until the ramp ends
     - tt
     - ss_cold
     - ff_hot
   * - caps_high
     - CAPA and CAPB at VDD
     - 34.60
     - 37.55
     - 34.30
   * - latch_q
     - Q at VDD, QB at VSS
     - 34.60
     - 37.55
     - 34.31
   * - latch_qb
     - Q at VSS, QB at VDD
     - 34.60
     - 37.55
     - 34.31
   * - latch_set_reset
     - SA and SB at VDD (S = R = 1)
     - 34.60
     - 37.55
     - 34.30
   * - reference_off
     - GL at VDD, A and B at VSS
     - 20.34
     - 21.97
     - 20.45

The first four cases give the startup rule's figure, because the hold resets both capacitors, clears the latch and keeps CLK low until the reference is near its final current.

The case ``reference_off`` starts the reference from its zero-current state, so the injector must start it, which a supply ramp does only where the reference droops after it (design review, finding 31). The injector pulls the gate line until the sense lets SU fall, and SU, which carries little gate, falls within a few microseconds, so the reference overshoots only a little. The hold source takes its gate from GL, so that overshoot charges H faster and READY comes earlier than in the other starts. The first period is the shortest of the checked ones, 3.89 % short of the settled period at ff_hot, inside the 5 % of the start-up rule (tables of the same run).

Each case has a stretch row and a goal at the row's 50 us.

Changes found on the way
------------------------

The first schematic's start-up leg, a 0.42 / 5 injector and a sense inverter of two 0.42 / 10 devices on B, failed the rule in three ways, each seen in transient probes of the schematic at 1.62 and 1.98 V with a 1 us ramp and the kit's corner libraries (``tt`` at 27 C, ``ss`` at -40 C and ``ff`` at 125 C of the combined library, outside sign-off), and a fourth showed up in the forced starts.

- The injector pulls the gate line at about 1 V/us, and SU lets go only after B rises, so at tt the line went 0.38 V below its final level and v(a) rose 18 % above its own. The first period after the ramp was 55 % (ss, 1.62 V) to 86 % (ff, 1.98 V) short. The 7 x 0.42 / 10 stack in series slows the pull-down about fifteenfold.
- At ff, 125 C and 1.98 V, B rests at 0.74 V, and the sense inverter left SU at 0.66 V in operation, so the injector stayed partly on. After the ramp the period settled at 9.86 us against 10.92 us at 1.62 V, 9.7 % shorter, while the line bench, which starts from an operating point with SU low, sees 1.1 % at ff_hot. The sense now pulls SU down through B and A in series against a 100 um pull-up, and SU rests below 0.05 V there. With it the same probe settles at 11.10 and 10.92 us.
- A hold charged from the mirror is shortened by the same overshoot, and a hold that starts at power-up can end before the loop is up. The hold is therefore cleared while the injector acts and counts half a unit.
- Released from S = R = 1 at ff_hot, the NOR latch came to rest at Q = 0.76 V and QB = 0.75 V for the whole run, with reset switch B half on, and with the latch held at Q high until the ramp ended, clearing it made a CLK edge 6 ns after the ramp whose next period was 41.9 us. The latch is now cleared during the hold and CLK is gated by READY.

Limits of these runs
--------------------

A bench started from a bare operating point at ff_hot and 1.8 V sits at the latch's half-way point (Q = 0.76 V, QB = 0.75 V), which ngspice finds as the DC solution and keeps, since a transient has no noise. A current of 10 pA for 10 ns into Q (0.1 fC) moves it off, and the block then oscillates, so the point is unstable. Every sign-off bench starts from a supply ramp or an initial condition.

The sizing's first-edge figure (18.8 us at ff_hot in ``doc/sizing_sky130.rst``) models the slew, the settling from a 95 % hand-over and one half period, but not the hold, so it is about half of the simulated first edge.

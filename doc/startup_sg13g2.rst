Start-up on SG13G2
==================

The SG13G2 oscillator starts as the SKY130 one does (``doc/startup_sky130.rst``). The start-up leg pulls the gate line GL down while SU is high, the sense pulls SU low once the follower's gate B and the resistor node A are up, and the hold keeps both capacitors reset, the latch cleared and CLK low until H, charged by half a mirror unit, trips its first inverter. Only the devices differ. The reference loop settles slowest at ff and 125 C, with a time constant near 8.6 us in the sizing's settling model (``doc/sizing_sg13g2.rst``), so that corner sets the hold.

Circuit
-------

.. list-table:: Start-up and hold devices on SG13G2
   :header-rows: 1

   * - Instance
     - Cell and size (um)
     - Function
   * - xinject, xlimit
     - startup_injector 2 x 0.3 / 1 sg13_hv_nmos in series, and startup_limit 4 x 0.3 / 10 sg13_lv_nmos in series with its gates at VDD
     - pulls the gate line down while SU is high; the thick-oxide device on GL leaks picoamperes at 125 C, and the limit's thin gates leak 50 nA from VDD at ff_hot
   * - xsensep
     - startup_sense_p, 8 x 0.3 / 10 sg13_lv_pmos in series
     - pull-up of SU, strong enough to keep SU high while B and A are low, weak enough to lose once they are up
   * - xsensen, xsensea
     - startup_sense_n 0.3 / 2 and startup_sense_a 2 / 1, sg13_lv_nmos, in series
     - pull SU low once B and A are both up
   * - xholdsrc
     - hold_source, 2 x 4 / 10 sg13_lv_pmos in series
     - half a mirror unit into H
   * - xholdcap
     - hold_cap, 6 fingers of 5 / 5 sg13_lv_pmos with its well at VSS
     - hold capacitor
   * - xholddis
     - hold_discharge 0.3 / 1 sg13_hv_nmos
     - clears H while CLEAR is high, and leaks picoamperes hot
   * - xclearinvp/n, xclearp/n
     - logic_p and logic_n, 0.3 / 0.5
     - two inverters from SU to CLEAR, so that H is cleared only once SU passes their trip point; they leak 28 nA at ff_hot
   * - xholdinvp/n
     - hold_inv_p 1.2 / 0.5 against hold_inv_n 0.3 / 1
     - first inverter after H, ratioed to trip near half the supply
   * - xreadyp/n and the gating of the drivers, the latch and the buffer
     - logic_p and logic_n, 0.3 / 0.5
     - as on SKY130

Startup row
-----------

From ``signoff run signoff/wakeosc_sg13g2.toml`` at commit 4b36705 on the schematic, first edge / reference settling / settled period, all in us:

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply (V)
     - Ramp 1 us
     - Ramp 100 us
   * - tt
     - 1.08
     - 25.03 / 26.20 / 9.78
     - 3.24 / 1.59 / 9.78
   * - tt
     - 1.32
     - 23.36 / 14.82 / 9.81
     - 2.96 / 3.93 / 9.81
   * - ss_cold
     - 1.08
     - 31.18 / 27.12 / 13.56
     - 4.58 / 0 / 13.56
   * - ss_cold
     - 1.32
     - 23.82 / 18.90 / 13.59
     - 4.14 / 0 / 13.59
   * - ff_hot
     - 1.08
     - 30.36 / 65.23 / 7.44
     - 3.28 / 4.85 / 7.44
   * - ff_hot
     - 1.32
     - 30.35 / 38.13 / 7.37
     - 2.14 / 7.84 / 7.37

The latest first edge is 31.2 us, against the 50 us of the row. The three checked periods after the first edge lie within 4.23 % of the settled period (at ff_hot, 1.08 V and a 1 us ramp, from the tables of the run), where the reference is within 1 % only 65 us after the ramp. The startup bench gives no figure when Q rises before READY, so in every run the latch keeps its cleared state through the hold (design review, finding 32). A settling time longer than the first edge means that the reference node, averaged over a period, is still outside 1 % of its final mean, while the periods are already within the 5 % of the rule.

Forced starts
-------------

``benches/startup_cases.py`` runs the same forced starts as on SKY130. The case ``reference_off`` holds GL at VDD and A and B at VSS until the ramp ends, so the reference starts from its zero-current state and the injector must start it alone (design review, finding 31). In a supply ramp the ramp couples B and A up, and the injector, where SU rises after the ramp, only completes the start. At 1.08 V and a 1 us ramp SU rises to 0.85 V at tt, 1.0 V at ss_cold and 0.60 V at ff_hot (probes of the runs above with SU saved, outside the repository).

.. list-table:: First edge (us), from ``signoff run signoff/wakeosc_sg13g2.toml`` at commit 4b36705
   :header-rows: 1

   * - Case
     - Held until the ramp ends
     - tt
     - ss_cold
     - ff_hot
   * - caps_high
     - CAPA and CAPB at VDD
     - 23.78
     - 25.62
     - 29.88
   * - latch_q
     - Q at VDD, QB at VSS
     - 23.67
     - 25.53
     - 29.86
   * - latch_qb
     - Q at VSS, QB at VDD
     - 23.67
     - 25.53
     - 29.86
   * - latch_set_reset
     - SA and SB at VDD (S = R = 1)
     - 23.67
     - 25.53
     - 29.86
   * - reference_off
     - GL at VDD, A and B at VSS
     - 13.61
     - 10.98
     - 26.51

Every case gives the startup rule's figure and has a stretch row and a goal at the row's 50 us. The case ``reference_off`` starts earliest, because the reference overshoots a little once the injector lets go and the overshoot charges H faster, and its first period is the shortest of the checked ones, 3.78 % short of the settled period at ss_cold (tables of the same run).

Changes found on the way
------------------------

The pull-up of the start-up sense is the one size that no corner leaves alone. At ff and 125 C the resistor node A rests at only 0.11 to 0.14 V, so the sense devices on A and B work deep in weak inversion, and one pull-up must both keep SU high until A is within a few per cent of that and lose to the sense once it is there, from 1.08 to 1.32 V. These probes ran the startup decks of sign-off and of the crossings run on copies of their run folders with the sense cell changed, outside the repository, except where a run is named.

.. list-table:: Pull-up of the start-up sense (0.3 / 10 sg13_lv_pmos unless given)
   :header-rows: 1

   * - Pull-up
     - What failed
   * - 10 x 0.15 / 10 in series
     - At ff_hot, 1.08 V and a 1 us ramp, SU rose only to 0.53 V, where the thick-oxide injector barely conducts, and the sense pulled it low again 14 us after the ramp, with A at 35 % of its final 0.14 V. The hold released at 39.8 us with the reference at 93 %, and the first period was 5.3 % long, so the startup row had no figure there.
   * - 4 in series
     - Every run of sign-off met its row (commit ba07c7b), but in the crossings run of that commit, at ff, 125 C, slow passives and 1.32 V, SU rested at 0.4 V, the hold discharge kept H below its trip, READY never rose and CLK never toggled.
   * - 6 or 7 in series
     - At ff, 125 C, slow passives and 1.08 V the reference still moved 90 us after the ramp and the start gave no figure (6), and SU rested at 0.27 to 0.33 V at 1.32 V; the forced start of the reference at ss_cold failed as with 8.
   * - 8 in series (drawn)
     - Every start of sign-off and of the crossings run meets the row (``doc/crossings_sg13g2.rst``, commit 4b36705, latest 44.40 us at ff, 125 C, slow passives and 1.32 V), and so does every forced start, since the limit's gates sit at VDD and the hold discharge follows SU through two inverters.

At ff, 125 C and slow passives SU still rests above VSS in operation, and the settled period is 15.03 us at 1.08 V and 14.29 us at 1.32 V against 14.65 us at 1.2 V (crossings run), a line shift of about 2.6 %. That is inside the 3 % of the line row, but far above the 0.54 % that the row reads at its own three corners. In a probe of the hold bench at that crossing, outside the repository, SU rests at 0.058 V at 1.08 V and 0.111 V at 1.32 V, below the trip point of the clear inverters, and H stays above 98.7 % of the supply. The injector still takes SU directly. A sense that compares A with a copy of its own final value would take the start-up decision away from weak inversion. It is not built.

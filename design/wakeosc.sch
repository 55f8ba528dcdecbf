v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference and start-up leg} -120 -140 0 0 0.4 0.4 {}
C {bias_mirror.sym} 0 60.0 0 0 {name=xbias}
C {lab_pin.sym} -120 20 0 0 {name=l1 sig_type=std_logic lab=B}
C {lab_pin.sym} -120 40 0 0 {name=l2 sig_type=std_logic lab=VTH}
C {lab_pin.sym} -120 60 0 0 {name=l3 sig_type=std_logic lab=CAPA}
C {lab_pin.sym} -120 80 0 0 {name=l4 sig_type=std_logic lab=CAPB}
C {lab_pin.sym} -120 100 0 0 {name=l5 sig_type=std_logic lab=TAILA}
C {lab_pin.sym} 120 20 0 1 {name=l6 sig_type=std_logic lab=TAILB}
C {lab_pin.sym} 120 40 0 1 {name=l7 sig_type=std_logic lab=XA}
C {lab_pin.sym} 120 60 0 1 {name=l8 sig_type=std_logic lab=XB}
C {lab_pin.sym} 120 80 0 1 {name=l9 sig_type=std_logic lab=GL}
C {lab_pin.sym} 120 100 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {reference_pair.sym} 0 220.0 0 0 {name=xref}
C {lab_pin.sym} -120 200 0 0 {name=l11 sig_type=std_logic lab=B}
C {lab_pin.sym} -120 220 0 0 {name=l12 sig_type=std_logic lab=VTH}
C {lab_pin.sym} -120 240 0 0 {name=l13 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 200 0 1 {name=l14 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 120 220 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 240 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {timing_res.sym} 0 350.0 0 0 {name=xres}
C {lab_pin.sym} -120 340 0 0 {name=l17 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 340 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 360 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {follower.sym} 0 470.0 0 0 {name=xfollow}
C {lab_pin.sym} -120 460 0 0 {name=l20 sig_type=std_logic lab=GL}
C {lab_pin.sym} -120 480 0 0 {name=l21 sig_type=std_logic lab=B}
C {lab_pin.sym} 120 460 0 1 {name=l22 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 480 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {startup_injector.sym} 0 590.0 0 0 {name=xinject}
C {lab_pin.sym} -120 580 0 0 {name=l24 sig_type=std_logic lab=GL}
C {lab_pin.sym} -120 600 0 0 {name=l25 sig_type=std_logic lab=SU}
C {lab_pin.sym} 120 580 0 1 {name=l26 sig_type=std_logic lab=IL}
C {lab_pin.sym} 120 600 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {startup_sense_p.sym} 0 710.0 0 0 {name=xsensep}
C {lab_pin.sym} -120 700 0 0 {name=l28 sig_type=std_logic lab=SU}
C {lab_pin.sym} -120 720 0 0 {name=l29 sig_type=std_logic lab=B}
C {lab_pin.sym} 120 700 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 720 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {startup_sense_n.sym} 0 830.0 0 0 {name=xsensen}
C {lab_pin.sym} -120 820 0 0 {name=l32 sig_type=std_logic lab=SU}
C {lab_pin.sym} -120 840 0 0 {name=l33 sig_type=std_logic lab=B}
C {lab_pin.sym} 120 820 0 1 {name=l34 sig_type=std_logic lab=SN}
C {lab_pin.sym} 120 840 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {timing capacitors and reset switches} 440 -140 0 0 0.4 0.4 {}
C {timing_cap.sym} 560 30.0 0 0 {name=xcap}
C {lab_pin.sym} 440 20 0 0 {name=l36 sig_type=std_logic lab=CAPA}
C {lab_pin.sym} 680 20 0 1 {name=l37 sig_type=std_logic lab=CAPB}
C {lab_pin.sym} 680 40 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {reset_switch.sym} 560 150.0 0 0 {name=xresetA}
C {lab_pin.sym} 440 140 0 0 {name=l39 sig_type=std_logic lab=CAPA}
C {lab_pin.sym} 440 160 0 0 {name=l40 sig_type=std_logic lab=RSTA}
C {lab_pin.sym} 680 140 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 160 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {reset_switch.sym} 560 270.0 0 0 {name=xresetB}
C {lab_pin.sym} 440 260 0 0 {name=l43 sig_type=std_logic lab=CAPB}
C {lab_pin.sym} 440 280 0 0 {name=l44 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 680 260 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 280 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {comparator A} 1000 -140 0 0 0.4 0.4 {}
C {comparator_pair.sym} 1120 40.0 0 0 {name=xpairA}
C {lab_pin.sym} 1000 20 0 0 {name=l47 sig_type=std_logic lab=DIA}
C {lab_pin.sym} 1000 40 0 0 {name=l48 sig_type=std_logic lab=OA}
C {lab_pin.sym} 1000 60 0 0 {name=l49 sig_type=std_logic lab=CAPA}
C {lab_pin.sym} 1240 20 0 1 {name=l50 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 1240 40 0 1 {name=l51 sig_type=std_logic lab=TAILA}
C {comparator_load.sym} 1120 170.0 0 0 {name=xloadA}
C {lab_pin.sym} 1000 160 0 0 {name=l52 sig_type=std_logic lab=OA}
C {lab_pin.sym} 1240 160 0 1 {name=l53 sig_type=std_logic lab=DIA}
C {lab_pin.sym} 1240 180 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {stage_n.sym} 1120 290.0 0 0 {name=xstageA}
C {lab_pin.sym} 1000 280 0 0 {name=l55 sig_type=std_logic lab=XA}
C {lab_pin.sym} 1000 300 0 0 {name=l56 sig_type=std_logic lab=OA}
C {lab_pin.sym} 1240 280 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 300 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {stage_feedback.sym} 1120 410.0 0 0 {name=xfeedA}
C {lab_pin.sym} 1000 400 0 0 {name=l59 sig_type=std_logic lab=OA}
C {lab_pin.sym} 1000 420 0 0 {name=l60 sig_type=std_logic lab=XA}
C {lab_pin.sym} 1240 400 0 1 {name=l61 sig_type=std_logic lab=TAILA}
C {lab_pin.sym} 1240 420 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {logic_p.sym} 1120 530.0 0 0 {name=xoutAp}
C {lab_pin.sym} 1000 520 0 0 {name=l63 sig_type=std_logic lab=SA}
C {lab_pin.sym} 1000 540 0 0 {name=l64 sig_type=std_logic lab=XA}
C {lab_pin.sym} 1240 520 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 540 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {logic_n.sym} 1120 650.0 0 0 {name=xoutAn}
C {lab_pin.sym} 1000 640 0 0 {name=l67 sig_type=std_logic lab=SA}
C {lab_pin.sym} 1000 660 0 0 {name=l68 sig_type=std_logic lab=XA}
C {lab_pin.sym} 1240 640 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 660 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {comparator B} 1560 -140 0 0 0.4 0.4 {}
C {comparator_pair.sym} 1680 40.0 0 0 {name=xpairB}
C {lab_pin.sym} 1560 20 0 0 {name=l71 sig_type=std_logic lab=DIB}
C {lab_pin.sym} 1560 40 0 0 {name=l72 sig_type=std_logic lab=OB}
C {lab_pin.sym} 1560 60 0 0 {name=l73 sig_type=std_logic lab=CAPB}
C {lab_pin.sym} 1800 20 0 1 {name=l74 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 1800 40 0 1 {name=l75 sig_type=std_logic lab=TAILB}
C {comparator_load.sym} 1680 170.0 0 0 {name=xloadB}
C {lab_pin.sym} 1560 160 0 0 {name=l76 sig_type=std_logic lab=OB}
C {lab_pin.sym} 1800 160 0 1 {name=l77 sig_type=std_logic lab=DIB}
C {lab_pin.sym} 1800 180 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {stage_n.sym} 1680 290.0 0 0 {name=xstageB}
C {lab_pin.sym} 1560 280 0 0 {name=l79 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1560 300 0 0 {name=l80 sig_type=std_logic lab=OB}
C {lab_pin.sym} 1800 280 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 300 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {stage_feedback.sym} 1680 410.0 0 0 {name=xfeedB}
C {lab_pin.sym} 1560 400 0 0 {name=l83 sig_type=std_logic lab=OB}
C {lab_pin.sym} 1560 420 0 0 {name=l84 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1800 400 0 1 {name=l85 sig_type=std_logic lab=TAILB}
C {lab_pin.sym} 1800 420 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {logic_p.sym} 1680 530.0 0 0 {name=xoutBp}
C {lab_pin.sym} 1560 520 0 0 {name=l87 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1560 540 0 0 {name=l88 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1800 520 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 540 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {logic_n.sym} 1680 650.0 0 0 {name=xoutBn}
C {lab_pin.sym} 1560 640 0 0 {name=l91 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1560 660 0 0 {name=l92 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1800 640 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 660 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {latch} 2120 -140 0 0 0.4 0.4 {}
C {latch_p_skew.sym} 2240 30.0 0 0 {name=xnorA1p}
C {lab_pin.sym} 2120 20 0 0 {name=l95 sig_type=std_logic lab=NA}
C {lab_pin.sym} 2120 40 0 0 {name=l96 sig_type=std_logic lab=SA}
C {lab_pin.sym} 2360 20 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2360 40 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {latch_p_skew.sym} 2240 150.0 0 0 {name=xnorA2p}
C {lab_pin.sym} 2120 140 0 0 {name=l99 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2120 160 0 0 {name=l100 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2360 140 0 1 {name=l101 sig_type=std_logic lab=NA}
C {lab_pin.sym} 2360 160 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {logic_n.sym} 2240 270.0 0 0 {name=xnorA1n}
C {lab_pin.sym} 2120 260 0 0 {name=l103 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2120 280 0 0 {name=l104 sig_type=std_logic lab=SA}
C {lab_pin.sym} 2360 260 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 280 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {logic_n.sym} 2240 390.0 0 0 {name=xnorA2n}
C {lab_pin.sym} 2120 380 0 0 {name=l107 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2120 400 0 0 {name=l108 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2360 380 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 400 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {latch_p.sym} 2240 510.0 0 0 {name=xnorB1p}
C {lab_pin.sym} 2120 500 0 0 {name=l111 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2120 520 0 0 {name=l112 sig_type=std_logic lab=SB}
C {lab_pin.sym} 2360 500 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2360 520 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {latch_p.sym} 2240 630.0 0 0 {name=xnorB2p}
C {lab_pin.sym} 2120 620 0 0 {name=l115 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2120 640 0 0 {name=l116 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2360 620 0 1 {name=l117 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2360 640 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {logic_n.sym} 2240 750.0 0 0 {name=xnorB1n}
C {lab_pin.sym} 2120 740 0 0 {name=l119 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2120 760 0 0 {name=l120 sig_type=std_logic lab=SB}
C {lab_pin.sym} 2360 740 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 760 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {logic_n.sym} 2240 870.0 0 0 {name=xnorB2n}
C {lab_pin.sym} 2120 860 0 0 {name=l123 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2120 880 0 0 {name=l124 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2360 860 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 880 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {reset drivers and output buffer} 2680 -140 0 0 0.4 0.4 {}
C {logic_p.sym} 2800 30.0 0 0 {name=xdriveAp}
C {lab_pin.sym} 2680 20 0 0 {name=l127 sig_type=std_logic lab=RSTA}
C {lab_pin.sym} 2680 40 0 0 {name=l128 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2920 20 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2920 40 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {logic_n.sym} 2800 150.0 0 0 {name=xdriveAn}
C {lab_pin.sym} 2680 140 0 0 {name=l131 sig_type=std_logic lab=RSTA}
C {lab_pin.sym} 2680 160 0 0 {name=l132 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2920 140 0 1 {name=l133 sig_type=std_logic lab=NDA}
C {lab_pin.sym} 2920 160 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {logic_p.sym} 2800 270.0 0 0 {name=xdriveBp}
C {lab_pin.sym} 2680 260 0 0 {name=l135 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 2680 280 0 0 {name=l136 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2920 260 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2920 280 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {logic_n.sym} 2800 390.0 0 0 {name=xdriveBn}
C {lab_pin.sym} 2680 380 0 0 {name=l139 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 2680 400 0 0 {name=l140 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2920 380 0 1 {name=l141 sig_type=std_logic lab=NDB}
C {lab_pin.sym} 2920 400 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {logic_p.sym} 2800 510.0 0 0 {name=xbuffer1p}
C {lab_pin.sym} 2680 500 0 0 {name=l143 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 2680 520 0 0 {name=l144 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2920 500 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2920 520 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {logic_n.sym} 2800 630.0 0 0 {name=xbuffer1n}
C {lab_pin.sym} 2680 620 0 0 {name=l147 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 2680 640 0 0 {name=l148 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2920 620 0 1 {name=l149 sig_type=std_logic lab=NCB}
C {lab_pin.sym} 2920 640 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {buffer_p.sym} 2800 750.0 0 0 {name=xbuffer2p}
C {lab_pin.sym} 2680 740 0 0 {name=l151 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 2680 760 0 0 {name=l152 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 2920 740 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2920 760 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {buffer_n.sym} 2800 870.0 0 0 {name=xbuffer2n}
C {lab_pin.sym} 2680 860 0 0 {name=l155 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 2680 880 0 0 {name=l156 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 2920 860 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2920 880 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=CLK}
C {startup_limit.sym} 0 950.0 0 0 {name=xlimit}
C {lab_pin.sym} -120 940 0 0 {name=l159 sig_type=std_logic lab=IL}
C {lab_pin.sym} -120 960 0 0 {name=l160 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 940 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 960 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {startup_sense_a.sym} 0 1070.0 0 0 {name=xsensea}
C {lab_pin.sym} -120 1060 0 0 {name=l163 sig_type=std_logic lab=SN}
C {lab_pin.sym} -120 1080 0 0 {name=l164 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 1060 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1080 0 1 {name=l166 sig_type=std_logic lab=VSS}
T {start-up hold} 3240 -140 0 0 0.4 0.4 {}
C {hold_source.sym} 3360 30.0 0 0 {name=xholdsrc}
C {lab_pin.sym} 3240 20 0 0 {name=l167 sig_type=std_logic lab=H}
C {lab_pin.sym} 3240 40 0 0 {name=l168 sig_type=std_logic lab=GL}
C {lab_pin.sym} 3480 20 0 1 {name=l169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3480 40 0 1 {name=l170 sig_type=std_logic lab=VDD}
C {hold_cap.sym} 3360 150.0 0 0 {name=xholdcap}
C {lab_pin.sym} 3240 140 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3240 160 0 0 {name=l172 sig_type=std_logic lab=H}
C {lab_pin.sym} 3480 140 0 1 {name=l173 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3480 160 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {hold_discharge.sym} 3360 270.0 0 0 {name=xholddis}
C {lab_pin.sym} 3240 260 0 0 {name=l175 sig_type=std_logic lab=H}
C {lab_pin.sym} 3240 280 0 0 {name=l176 sig_type=std_logic lab=CLEAR}
C {lab_pin.sym} 3480 260 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3480 280 0 1 {name=l178 sig_type=std_logic lab=VSS}
C {hold_inv_p.sym} 3360 390.0 0 0 {name=xholdinvp}
C {lab_pin.sym} 3240 380 0 0 {name=l179 sig_type=std_logic lab=HB}
C {lab_pin.sym} 3240 400 0 0 {name=l180 sig_type=std_logic lab=H}
C {lab_pin.sym} 3480 380 0 1 {name=l181 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3480 400 0 1 {name=l182 sig_type=std_logic lab=VDD}
C {hold_inv_n.sym} 3360 510.0 0 0 {name=xholdinvn}
C {lab_pin.sym} 3240 500 0 0 {name=l183 sig_type=std_logic lab=HB}
C {lab_pin.sym} 3240 520 0 0 {name=l184 sig_type=std_logic lab=H}
C {lab_pin.sym} 3480 500 0 1 {name=l185 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3480 520 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {logic_p.sym} 3360 630.0 0 0 {name=xreadyp}
C {lab_pin.sym} 3240 620 0 0 {name=l187 sig_type=std_logic lab=READY}
C {lab_pin.sym} 3240 640 0 0 {name=l188 sig_type=std_logic lab=HB}
C {lab_pin.sym} 3480 620 0 1 {name=l189 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3480 640 0 1 {name=l190 sig_type=std_logic lab=VDD}
C {logic_n.sym} 3360 750.0 0 0 {name=xreadyn}
C {lab_pin.sym} 3240 740 0 0 {name=l191 sig_type=std_logic lab=READY}
C {lab_pin.sym} 3240 760 0 0 {name=l192 sig_type=std_logic lab=HB}
C {lab_pin.sym} 3480 740 0 1 {name=l193 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3480 760 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {logic_p.sym} 3360 870.0 0 0 {name=xdriveAr}
C {lab_pin.sym} 3240 860 0 0 {name=l195 sig_type=std_logic lab=RSTA}
C {lab_pin.sym} 3240 880 0 0 {name=l196 sig_type=std_logic lab=READY}
C {lab_pin.sym} 3480 860 0 1 {name=l197 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3480 880 0 1 {name=l198 sig_type=std_logic lab=VDD}
C {logic_n.sym} 3360 990.0 0 0 {name=xdriveAs}
C {lab_pin.sym} 3240 980 0 0 {name=l199 sig_type=std_logic lab=NDA}
C {lab_pin.sym} 3240 1000 0 0 {name=l200 sig_type=std_logic lab=READY}
C {lab_pin.sym} 3480 980 0 1 {name=l201 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3480 1000 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {logic_p.sym} 3360 1110.0 0 0 {name=xdriveBr}
C {lab_pin.sym} 3240 1100 0 0 {name=l203 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 3240 1120 0 0 {name=l204 sig_type=std_logic lab=READY}
C {lab_pin.sym} 3480 1100 0 1 {name=l205 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3480 1120 0 1 {name=l206 sig_type=std_logic lab=VDD}
C {logic_n.sym} 3360 1230.0 0 0 {name=xdriveBs}
C {lab_pin.sym} 3240 1220 0 0 {name=l207 sig_type=std_logic lab=NDB}
C {lab_pin.sym} 3240 1240 0 0 {name=l208 sig_type=std_logic lab=READY}
C {lab_pin.sym} 3480 1220 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3480 1240 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {logic_n.sym} 3360 1350.0 0 0 {name=xlatchinit}
C {lab_pin.sym} 3240 1340 0 0 {name=l211 sig_type=std_logic lab=Q}
C {lab_pin.sym} 3240 1360 0 0 {name=l212 sig_type=std_logic lab=HB}
C {lab_pin.sym} 3480 1340 0 1 {name=l213 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3480 1360 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {logic_p.sym} 3360 1470.0 0 0 {name=xbuffer1r}
C {lab_pin.sym} 3240 1460 0 0 {name=l215 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 3240 1480 0 0 {name=l216 sig_type=std_logic lab=READY}
C {lab_pin.sym} 3480 1460 0 1 {name=l217 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3480 1480 0 1 {name=l218 sig_type=std_logic lab=VDD}
C {logic_n.sym} 3360 1590.0 0 0 {name=xbuffer1s}
C {lab_pin.sym} 3240 1580 0 0 {name=l219 sig_type=std_logic lab=NCB}
C {lab_pin.sym} 3240 1600 0 0 {name=l220 sig_type=std_logic lab=READY}
C {lab_pin.sym} 3480 1580 0 1 {name=l221 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3480 1600 0 1 {name=l222 sig_type=std_logic lab=VSS}
C {logic_p.sym} 3360 1710.0 0 0 {name=xclearinvp}
C {lab_pin.sym} 3240 1700 0 0 {name=l223 sig_type=std_logic lab=SUB}
C {lab_pin.sym} 3240 1720 0 0 {name=l224 sig_type=std_logic lab=SU}
C {lab_pin.sym} 3480 1700 0 1 {name=l225 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3480 1720 0 1 {name=l226 sig_type=std_logic lab=VDD}
C {logic_n.sym} 3360 1830.0 0 0 {name=xclearinvn}
C {lab_pin.sym} 3240 1820 0 0 {name=l227 sig_type=std_logic lab=SUB}
C {lab_pin.sym} 3240 1840 0 0 {name=l228 sig_type=std_logic lab=SU}
C {lab_pin.sym} 3480 1820 0 1 {name=l229 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3480 1840 0 1 {name=l230 sig_type=std_logic lab=VSS}
C {logic_p.sym} 3360 1950.0 0 0 {name=xclearp}
C {lab_pin.sym} 3240 1940 0 0 {name=l231 sig_type=std_logic lab=CLEAR}
C {lab_pin.sym} 3240 1960 0 0 {name=l232 sig_type=std_logic lab=SUB}
C {lab_pin.sym} 3480 1940 0 1 {name=l233 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3480 1960 0 1 {name=l234 sig_type=std_logic lab=VDD}
C {logic_n.sym} 3360 2070.0 0 0 {name=xclearn}
C {lab_pin.sym} 3240 2060 0 0 {name=l235 sig_type=std_logic lab=CLEAR}
C {lab_pin.sym} 3240 2080 0 0 {name=l236 sig_type=std_logic lab=SUB}
C {lab_pin.sym} 3480 2060 0 1 {name=l237 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3480 2080 0 1 {name=l238 sig_type=std_logic lab=VSS}

v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -300 40 0 0 {name=p2 lab=fb}
C {opin.sym} -300 80 0 0 {name=p3 lab=up}
C {opin.sym} -300 120 0 0 {name=p4 lab=upb}
C {opin.sym} -300 160 0 0 {name=p5 lab=dn}
C {opin.sym} -300 200 0 0 {name=p6 lab=dnb}
C {iopin.sym} -300 240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 280 0 0 {name=p8 lab=VSS}
C {pfet.sym} 0 0 0 0 {name=Nup1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=paup}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {arm gate, reset leg} 40 35 0 0 0.15 0.15 {}
C {pfet.sym} 320 0 0 0 {name=Nup2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 30 0 0 {name=l5 sig_type=std_logic lab=armup}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=ref}
C {lab_pin.sym} 340 -30 0 0 {name=l7 sig_type=std_logic lab=paup}
C {lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {rearms once the input is low} 360 35 0 0 0.15 0.15 {}
C {pfet.sym} 640 0 0 0 {name=Nup3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 660 30 0 0 {name=l9 sig_type=std_logic lab=armup}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=armupb}
C {lab_pin.sym} 660 -30 0 0 {name=l11 sig_type=std_logic lab=paup}
C {lab_pin.sym} 660 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {holds the arm state, minimum} 680 35 0 0 0.15 0.15 {}
C {nfet.sym} 960 0 0 0 {name=Nup4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 980 -30 0 0 {name=l13 sig_type=std_logic lab=armup}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=rst}
C {lab_pin.sym} 980 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {disarms on reset, in the reset loop} 1000 35 0 0 0.15 0.15 {}
C {nfet.sym} 1280 0 0 0 {name=Nup5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 sig_type=std_logic lab=armup}
C {lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1300 30 0 0 {name=l19 sig_type=std_logic lab=naup}
C {lab_pin.sym} 1300 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {keeps disarmed while the input is high} 1320 35 0 0 0.15 0.15 {}
C {nfet.sym} 1600 0 0 0 {name=Nup6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 sig_type=std_logic lab=naup}
C {lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=armupb}
C {lab_pin.sym} 1620 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {minimum, static hold only} 1640 35 0 0 0.15 0.15 {}
C {pfet.sym} 0 220 0 0 {name=Nup7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 250 0 0 {name=l25 sig_type=std_logic lab=armupb}
C {lab_pin.sym} -20 220 0 0 {name=l26 sig_type=std_logic lab=armup}
C {lab_pin.sym} 20 190 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 220 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {arm inverter, minimum} 40 255 0 0 0.15 0.15 {}
C {nfet.sym} 320 220 0 0 {name=Nup8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 190 0 0 {name=l29 sig_type=std_logic lab=armupb}
C {lab_pin.sym} 300 220 0 0 {name=l30 sig_type=std_logic lab=armup}
C {lab_pin.sym} 340 250 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 220 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {arm inverter, minimum} 360 255 0 0 0.15 0.15 {}
C {nfet.sym} 640 220 0 0 {name=Nup9 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 660 190 0 0 {name=l33 sig_type=std_logic lab=upb_int}
C {lab_pin.sym} 620 220 0 0 {name=l34 sig_type=std_logic lab=ref}
C {lab_pin.sym} 660 250 0 0 {name=l35 sig_type=std_logic lab=msup}
C {lab_pin.sym} 660 220 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {set stack, nfin 3 for the edge} 680 255 0 0 0.15 0.15 {}
C {nfet.sym} 960 220 0 0 {name=Nup10 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 980 190 0 0 {name=l37 sig_type=std_logic lab=msup}
C {lab_pin.sym} 940 220 0 0 {name=l38 sig_type=std_logic lab=armup}
C {lab_pin.sym} 980 250 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 220 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {set stack, nfin 3 for the edge} 1000 255 0 0 0.15 0.15 {}
C {nfet.sym} 1280 220 0 0 {name=Nup11 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1300 190 0 0 {name=l41 sig_type=std_logic lab=upb_int}
C {lab_pin.sym} 1260 220 0 0 {name=l42 sig_type=std_logic lab=up}
C {lab_pin.sym} 1300 250 0 0 {name=l43 sig_type=std_logic lab=mhup}
C {lab_pin.sym} 1300 220 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {hold stack, minimum} 1320 255 0 0 0.15 0.15 {}
C {nfet.sym} 1600 220 0 0 {name=Nup12 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 190 0 0 {name=l45 sig_type=std_logic lab=mhup}
C {lab_pin.sym} 1580 220 0 0 {name=l46 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1620 250 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 220 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {hold stack, minimum} 1640 255 0 0 0.15 0.15 {}
C {pfet.sym} 0 440 0 0 {name=Nup13 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 470 0 0 {name=l49 sig_type=std_logic lab=psup}
C {lab_pin.sym} -20 440 0 0 {name=l50 sig_type=std_logic lab=armup}
C {lab_pin.sym} 20 410 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 440 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {clear path, nfin 3 sets the reset width} 40 475 0 0 0.15 0.15 {}
C {pfet.sym} 320 440 0 0 {name=Nup14 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 470 0 0 {name=l53 sig_type=std_logic lab=psup}
C {lab_pin.sym} 300 440 0 0 {name=l54 sig_type=std_logic lab=ref}
C {lab_pin.sym} 340 410 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 440 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {clears after a short input pulse} 360 475 0 0 0.15 0.15 {}
C {pfet.sym} 640 440 0 0 {name=Nup15 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 660 470 0 0 {name=l57 sig_type=std_logic lab=upb_int}
C {lab_pin.sym} 620 440 0 0 {name=l58 sig_type=std_logic lab=up}
C {lab_pin.sym} 660 410 0 0 {name=l59 sig_type=std_logic lab=psup}
C {lab_pin.sym} 660 440 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {off while the output is held} 680 475 0 0 0.15 0.15 {}
C {pfet.sym} 960 440 0 0 {name=Nup16 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 980 470 0 0 {name=l61 sig_type=std_logic lab=upb_int}
C {lab_pin.sym} 940 440 0 0 {name=l62 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 980 410 0 0 {name=l63 sig_type=std_logic lab=psup}
C {lab_pin.sym} 980 440 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {clear path, nfin 3 sets the reset width} 1000 475 0 0 0.15 0.15 {}
C {pfet.sym} 1280 440 0 0 {name=Nup17 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1300 470 0 0 {name=l65 sig_type=std_logic lab=up}
C {lab_pin.sym} 1260 440 0 0 {name=l66 sig_type=std_logic lab=upb_int}
C {lab_pin.sym} 1300 410 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 440 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {drives the pump switches} 1320 475 0 0 0.15 0.15 {}
C {nfet.sym} 1600 440 0 0 {name=Nup18 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1620 410 0 0 {name=l69 sig_type=std_logic lab=up}
C {lab_pin.sym} 1580 440 0 0 {name=l70 sig_type=std_logic lab=upb_int}
C {lab_pin.sym} 1620 470 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 440 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {balances the nfin 4 pull-up} 1640 475 0 0 0.15 0.15 {}
C {nfet.sym} 0 660 0 0 {name=Nup19 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 630 0 0 {name=l73 sig_type=std_logic lab=upb}
C {lab_pin.sym} -20 660 0 0 {name=l74 sig_type=std_logic lab=up}
C {lab_pin.sym} 20 690 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 660 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {upb inverter, sharp edge for the up switch} 40 695 0 0 0.15 0.15 {}
C {pfet.sym} 320 660 0 0 {name=Nup20 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 340 690 0 0 {name=l77 sig_type=std_logic lab=upb}
C {lab_pin.sym} 300 660 0 0 {name=l78 sig_type=std_logic lab=up}
C {lab_pin.sym} 340 630 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 660 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {upb inverter} 360 695 0 0 0.15 0.15 {}
C {pfet.sym} 640 660 0 0 {name=Ndn1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 660 690 0 0 {name=l81 sig_type=std_logic lab=padn}
C {lab_pin.sym} 620 660 0 0 {name=l82 sig_type=std_logic lab=rst}
C {lab_pin.sym} 660 630 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 660 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {arm gate, reset leg} 680 695 0 0 0.15 0.15 {}
C {pfet.sym} 960 660 0 0 {name=Ndn2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 980 690 0 0 {name=l85 sig_type=std_logic lab=armdn}
C {lab_pin.sym} 940 660 0 0 {name=l86 sig_type=std_logic lab=fb}
C {lab_pin.sym} 980 630 0 0 {name=l87 sig_type=std_logic lab=padn}
C {lab_pin.sym} 980 660 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {rearms once the input is low} 1000 695 0 0 0.15 0.15 {}
C {pfet.sym} 1280 660 0 0 {name=Ndn3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1300 690 0 0 {name=l89 sig_type=std_logic lab=armdn}
C {lab_pin.sym} 1260 660 0 0 {name=l90 sig_type=std_logic lab=armdnb}
C {lab_pin.sym} 1300 630 0 0 {name=l91 sig_type=std_logic lab=padn}
C {lab_pin.sym} 1300 660 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {holds the arm state, minimum} 1320 695 0 0 0.15 0.15 {}
C {nfet.sym} 1600 660 0 0 {name=Ndn4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 630 0 0 {name=l93 sig_type=std_logic lab=armdn}
C {lab_pin.sym} 1580 660 0 0 {name=l94 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1620 690 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 660 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {disarms on reset, in the reset loop} 1640 695 0 0 0.15 0.15 {}
C {nfet.sym} 0 880 0 0 {name=Ndn5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 850 0 0 {name=l97 sig_type=std_logic lab=armdn}
C {lab_pin.sym} -20 880 0 0 {name=l98 sig_type=std_logic lab=fb}
C {lab_pin.sym} 20 910 0 0 {name=l99 sig_type=std_logic lab=nadn}
C {lab_pin.sym} 20 880 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {keeps disarmed while the input is high} 40 915 0 0 0.15 0.15 {}
C {nfet.sym} 320 880 0 0 {name=Ndn6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 850 0 0 {name=l101 sig_type=std_logic lab=nadn}
C {lab_pin.sym} 300 880 0 0 {name=l102 sig_type=std_logic lab=armdnb}
C {lab_pin.sym} 340 910 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 880 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {minimum, static hold only} 360 915 0 0 0.15 0.15 {}
C {pfet.sym} 640 880 0 0 {name=Ndn7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 660 910 0 0 {name=l105 sig_type=std_logic lab=armdnb}
C {lab_pin.sym} 620 880 0 0 {name=l106 sig_type=std_logic lab=armdn}
C {lab_pin.sym} 660 850 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 880 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {arm inverter, minimum} 680 915 0 0 0.15 0.15 {}
C {nfet.sym} 960 880 0 0 {name=Ndn8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 980 850 0 0 {name=l109 sig_type=std_logic lab=armdnb}
C {lab_pin.sym} 940 880 0 0 {name=l110 sig_type=std_logic lab=armdn}
C {lab_pin.sym} 980 910 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 880 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {arm inverter, minimum} 1000 915 0 0 0.15 0.15 {}
C {nfet.sym} 1280 880 0 0 {name=Ndn9 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1300 850 0 0 {name=l113 sig_type=std_logic lab=dnb_int}
C {lab_pin.sym} 1260 880 0 0 {name=l114 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1300 910 0 0 {name=l115 sig_type=std_logic lab=msdn}
C {lab_pin.sym} 1300 880 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {set stack, nfin 3 for the edge} 1320 915 0 0 0.15 0.15 {}
C {nfet.sym} 1600 880 0 0 {name=Ndn10 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1620 850 0 0 {name=l117 sig_type=std_logic lab=msdn}
C {lab_pin.sym} 1580 880 0 0 {name=l118 sig_type=std_logic lab=armdn}
C {lab_pin.sym} 1620 910 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 880 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {set stack, nfin 3 for the edge} 1640 915 0 0 0.15 0.15 {}
C {nfet.sym} 0 1100 0 0 {name=Ndn11 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1070 0 0 {name=l121 sig_type=std_logic lab=dnb_int}
C {lab_pin.sym} -20 1100 0 0 {name=l122 sig_type=std_logic lab=dn}
C {lab_pin.sym} 20 1130 0 0 {name=l123 sig_type=std_logic lab=mhdn}
C {lab_pin.sym} 20 1100 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {hold stack, minimum} 40 1135 0 0 0.15 0.15 {}
C {nfet.sym} 320 1100 0 0 {name=Ndn12 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 1070 0 0 {name=l125 sig_type=std_logic lab=mhdn}
C {lab_pin.sym} 300 1100 0 0 {name=l126 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 340 1130 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1100 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {hold stack, minimum} 360 1135 0 0 0.15 0.15 {}
C {pfet.sym} 640 1100 0 0 {name=Ndn13 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 660 1130 0 0 {name=l129 sig_type=std_logic lab=psdn}
C {lab_pin.sym} 620 1100 0 0 {name=l130 sig_type=std_logic lab=armdn}
C {lab_pin.sym} 660 1070 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 1100 0 0 {name=l132 sig_type=std_logic lab=VDD}
T {clear path, nfin 3 sets the reset width} 680 1135 0 0 0.15 0.15 {}
C {pfet.sym} 960 1100 0 0 {name=Ndn14 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 980 1130 0 0 {name=l133 sig_type=std_logic lab=psdn}
C {lab_pin.sym} 940 1100 0 0 {name=l134 sig_type=std_logic lab=fb}
C {lab_pin.sym} 980 1070 0 0 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 1100 0 0 {name=l136 sig_type=std_logic lab=VDD}
T {clears after a short input pulse} 1000 1135 0 0 0.15 0.15 {}
C {pfet.sym} 1280 1100 0 0 {name=Ndn15 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1300 1130 0 0 {name=l137 sig_type=std_logic lab=dnb_int}
C {lab_pin.sym} 1260 1100 0 0 {name=l138 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1300 1070 0 0 {name=l139 sig_type=std_logic lab=psdn}
C {lab_pin.sym} 1300 1100 0 0 {name=l140 sig_type=std_logic lab=VDD}
T {off while the output is held} 1320 1135 0 0 0.15 0.15 {}
C {pfet.sym} 1600 1100 0 0 {name=Ndn16 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1620 1130 0 0 {name=l141 sig_type=std_logic lab=dnb_int}
C {lab_pin.sym} 1580 1100 0 0 {name=l142 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1620 1070 0 0 {name=l143 sig_type=std_logic lab=psdn}
C {lab_pin.sym} 1620 1100 0 0 {name=l144 sig_type=std_logic lab=VDD}
T {clear path, nfin 3 sets the reset width} 1640 1135 0 0 0.15 0.15 {}
C {pfet.sym} 0 1320 0 0 {name=Ndn17 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 1350 0 0 {name=l145 sig_type=std_logic lab=dn}
C {lab_pin.sym} -20 1320 0 0 {name=l146 sig_type=std_logic lab=dnb_int}
C {lab_pin.sym} 20 1290 0 0 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1320 0 0 {name=l148 sig_type=std_logic lab=VDD}
T {drives the pump switches} 40 1355 0 0 0.15 0.15 {}
C {nfet.sym} 320 1320 0 0 {name=Ndn18 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 340 1290 0 0 {name=l149 sig_type=std_logic lab=dn}
C {lab_pin.sym} 300 1320 0 0 {name=l150 sig_type=std_logic lab=dnb_int}
C {lab_pin.sym} 340 1350 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1320 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {balances the nfin 4 pull-up} 360 1355 0 0 0.15 0.15 {}
C {nfet.sym} 640 1320 0 0 {name=Ndn19 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 660 1290 0 0 {name=l153 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 620 1320 0 0 {name=l154 sig_type=std_logic lab=dn}
C {lab_pin.sym} 660 1350 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 1320 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {dnb inverter, drives only the dump switch} 680 1355 0 0 0.15 0.15 {}
C {pfet.sym} 960 1320 0 0 {name=Ndn20 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 980 1350 0 0 {name=l157 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 940 1320 0 0 {name=l158 sig_type=std_logic lab=dn}
C {lab_pin.sym} 980 1290 0 0 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 1320 0 0 {name=l160 sig_type=std_logic lab=VDD}
T {dnb inverter} 1000 1355 0 0 0.15 0.15 {}
C {pfet.sym} 1280 1320 0 0 {name=Nr1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1300 1350 0 0 {name=l161 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1260 1320 0 0 {name=l162 sig_type=std_logic lab=upb_int}
C {lab_pin.sym} 1300 1290 0 0 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 1320 0 0 {name=l164 sig_type=std_logic lab=VDD}
T {stacked NOR pull-up sets the reset delay} 1320 1355 0 0 0.15 0.15 {}
C {pfet.sym} 1600 1320 0 0 {name=Nr2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 1350 0 0 {name=l165 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1580 1320 0 0 {name=l166 sig_type=std_logic lab=dnb_int}
C {lab_pin.sym} 1620 1290 0 0 {name=l167 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1620 1320 0 0 {name=l168 sig_type=std_logic lab=VDD}
T {stacked NOR pull-up sets the reset delay} 1640 1355 0 0 0.15 0.15 {}
C {nfet.sym} 0 1540 0 0 {name=Nr3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1510 0 0 {name=l169 sig_type=std_logic lab=rst}
C {lab_pin.sym} -20 1540 0 0 {name=l170 sig_type=std_logic lab=upb_int}
C {lab_pin.sym} 20 1570 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1540 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {minimum, light load on the latches} 40 1575 0 0 0.15 0.15 {}
C {nfet.sym} 320 1540 0 0 {name=Nr4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 1510 0 0 {name=l173 sig_type=std_logic lab=rst}
C {lab_pin.sym} 300 1540 0 0 {name=l174 sig_type=std_logic lab=dnb_int}
C {lab_pin.sym} 340 1570 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1540 0 0 {name=l176 sig_type=std_logic lab=VSS}
T {minimum, light load on the latches} 360 1575 0 0 0.15 0.15 {}
C {pfet.sym} 640 1540 0 0 {name=Nr5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 660 1570 0 0 {name=l177 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 620 1540 0 0 {name=l178 sig_type=std_logic lab=rst}
C {lab_pin.sym} 660 1510 0 0 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 1540 0 0 {name=l180 sig_type=std_logic lab=VDD}
T {lags rst so the hold returns late} 680 1575 0 0 0.15 0.15 {}
C {nfet.sym} 960 1540 0 0 {name=Nr6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 980 1510 0 0 {name=l181 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 940 1540 0 0 {name=l182 sig_type=std_logic lab=rst}
C {lab_pin.sym} 980 1570 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1540 0 0 {name=l184 sig_type=std_logic lab=VSS}
T {lags rst so the hold returns late} 1000 1575 0 0 0.15 0.15 {}

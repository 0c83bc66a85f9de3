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
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=aup}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {arms x while clock is low} 40 35 0 0 0.15 0.15 {}
C {pfet.sym} 320 0 0 0 {name=Nup2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 30 0 0 {name=l5 sig_type=std_logic lab=xup}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=ref}
C {lab_pin.sym} 340 -30 0 0 {name=l7 sig_type=std_logic lab=aup}
C {lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {minimum, only charges x} 360 35 0 0 0.15 0.15 {}
C {nfet.sym} 640 0 0 0 {name=Nup3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 660 -30 0 0 {name=l9 sig_type=std_logic lab=xup}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=rst}
C {lab_pin.sym} 660 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {disarms x on reset} 680 35 0 0 0.15 0.15 {}
C {pfet.sym} 960 0 0 0 {name=Nup4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 980 30 0 0 {name=l13 sig_type=std_logic lab=upb_int}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=xup}
C {lab_pin.sym} 980 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {NAND of x and clock} 1000 35 0 0 0.15 0.15 {}
C {pfet.sym} 1280 0 0 0 {name=Nup5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1300 30 0 0 {name=l17 sig_type=std_logic lab=upb_int}
C {lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1300 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {minimum pull-up} 1320 35 0 0 0.15 0.15 {}
C {nfet.sym} 1600 0 0 0 {name=Nup6 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 sig_type=std_logic lab=upb_int}
C {lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=xup}
C {lab_pin.sym} 1620 30 0 0 {name=l23 sig_type=std_logic lab=mup}
C {lab_pin.sym} 1620 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {nfin 3 for the stacked pull-down} 1640 35 0 0 0.15 0.15 {}
C {nfet.sym} 0 220 0 0 {name=Nup7 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 190 0 0 {name=l25 sig_type=std_logic lab=mup}
C {lab_pin.sym} -20 220 0 0 {name=l26 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 250 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 220 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {nfin 3 for the stacked pull-down} 40 255 0 0 0.15 0.15 {}
C {pfet.sym} 320 220 0 0 {name=Nup8 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 340 250 0 0 {name=l29 sig_type=std_logic lab=up}
C {lab_pin.sym} 300 220 0 0 {name=l30 sig_type=std_logic lab=upb_int}
C {lab_pin.sym} 340 190 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 220 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {drives the pump switches} 360 255 0 0 0.15 0.15 {}
C {nfet.sym} 640 220 0 0 {name=Nup9 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 660 190 0 0 {name=l33 sig_type=std_logic lab=up}
C {lab_pin.sym} 620 220 0 0 {name=l34 sig_type=std_logic lab=upb_int}
C {lab_pin.sym} 660 250 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 220 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {balances the nfin 4 pull-up} 680 255 0 0 0.15 0.15 {}
C {nfet.sym} 960 220 0 0 {name=Nup10 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 980 190 0 0 {name=l37 sig_type=std_logic lab=upb}
C {lab_pin.sym} 940 220 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 250 0 0 {name=l39 sig_type=std_logic lab=upb_int}
C {lab_pin.sym} 980 220 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {pass gate matches inverter delay} 1000 255 0 0 0.15 0.15 {}
C {pfet.sym} 1280 220 0 0 {name=Nup11 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1300 250 0 0 {name=l41 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1260 220 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 190 0 0 {name=l43 sig_type=std_logic lab=upb_int}
C {lab_pin.sym} 1300 220 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {sized like the nmos half} 1320 255 0 0 0.15 0.15 {}
C {pfet.sym} 1600 220 0 0 {name=Ndn1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 250 0 0 {name=l45 sig_type=std_logic lab=adn}
C {lab_pin.sym} 1580 220 0 0 {name=l46 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1620 190 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 220 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {arms x while clock is low} 1640 255 0 0 0.15 0.15 {}
C {pfet.sym} 0 440 0 0 {name=Ndn2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 470 0 0 {name=l49 sig_type=std_logic lab=xdn}
C {lab_pin.sym} -20 440 0 0 {name=l50 sig_type=std_logic lab=fb}
C {lab_pin.sym} 20 410 0 0 {name=l51 sig_type=std_logic lab=adn}
C {lab_pin.sym} 20 440 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {minimum, only charges x} 40 475 0 0 0.15 0.15 {}
C {nfet.sym} 320 440 0 0 {name=Ndn3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 410 0 0 {name=l53 sig_type=std_logic lab=xdn}
C {lab_pin.sym} 300 440 0 0 {name=l54 sig_type=std_logic lab=rst}
C {lab_pin.sym} 340 470 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 440 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {disarms x on reset} 360 475 0 0 0.15 0.15 {}
C {pfet.sym} 640 440 0 0 {name=Ndn4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 660 470 0 0 {name=l57 sig_type=std_logic lab=dnb_int}
C {lab_pin.sym} 620 440 0 0 {name=l58 sig_type=std_logic lab=xdn}
C {lab_pin.sym} 660 410 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 440 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {NAND of x and clock} 680 475 0 0 0.15 0.15 {}
C {pfet.sym} 960 440 0 0 {name=Ndn5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 980 470 0 0 {name=l61 sig_type=std_logic lab=dnb_int}
C {lab_pin.sym} 940 440 0 0 {name=l62 sig_type=std_logic lab=fb}
C {lab_pin.sym} 980 410 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 440 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {minimum pull-up} 1000 475 0 0 0.15 0.15 {}
C {nfet.sym} 1280 440 0 0 {name=Ndn6 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1300 410 0 0 {name=l65 sig_type=std_logic lab=dnb_int}
C {lab_pin.sym} 1260 440 0 0 {name=l66 sig_type=std_logic lab=xdn}
C {lab_pin.sym} 1300 470 0 0 {name=l67 sig_type=std_logic lab=mdn}
C {lab_pin.sym} 1300 440 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {nfin 3 for the stacked pull-down} 1320 475 0 0 0.15 0.15 {}
C {nfet.sym} 1600 440 0 0 {name=Ndn7 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1620 410 0 0 {name=l69 sig_type=std_logic lab=mdn}
C {lab_pin.sym} 1580 440 0 0 {name=l70 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1620 470 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 440 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {nfin 3 for the stacked pull-down} 1640 475 0 0 0.15 0.15 {}
C {pfet.sym} 0 660 0 0 {name=Ndn8 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 690 0 0 {name=l73 sig_type=std_logic lab=dn}
C {lab_pin.sym} -20 660 0 0 {name=l74 sig_type=std_logic lab=dnb_int}
C {lab_pin.sym} 20 630 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 660 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {drives the pump switches} 40 695 0 0 0.15 0.15 {}
C {nfet.sym} 320 660 0 0 {name=Ndn9 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 340 630 0 0 {name=l77 sig_type=std_logic lab=dn}
C {lab_pin.sym} 300 660 0 0 {name=l78 sig_type=std_logic lab=dnb_int}
C {lab_pin.sym} 340 690 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 660 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {balances the nfin 4 pull-up} 360 695 0 0 0.15 0.15 {}
C {nfet.sym} 640 660 0 0 {name=Ndn10 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 660 630 0 0 {name=l81 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 620 660 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 690 0 0 {name=l83 sig_type=std_logic lab=dnb_int}
C {lab_pin.sym} 660 660 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {pass gate matches inverter delay} 680 695 0 0 0.15 0.15 {}
C {pfet.sym} 960 660 0 0 {name=Ndn11 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 980 690 0 0 {name=l85 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 940 660 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 630 0 0 {name=l87 sig_type=std_logic lab=dnb_int}
C {lab_pin.sym} 980 660 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {sized like the nmos half} 1000 695 0 0 0.15 0.15 {}
C {pfet.sym} 1280 660 0 0 {name=Nr1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1300 690 0 0 {name=l89 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1260 660 0 0 {name=l90 sig_type=std_logic lab=upb_int}
C {lab_pin.sym} 1300 630 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 660 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {NOR of both complements} 1320 695 0 0 0.15 0.15 {}
C {pfet.sym} 1600 660 0 0 {name=Nr2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 690 0 0 {name=l93 sig_type=std_logic lab=both}
C {lab_pin.sym} 1580 660 0 0 {name=l94 sig_type=std_logic lab=dnb_int}
C {lab_pin.sym} 1620 630 0 0 {name=l95 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1620 660 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {stacked pmos, nfin 2} 1640 695 0 0 0.15 0.15 {}
C {nfet.sym} 0 880 0 0 {name=Nr3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 850 0 0 {name=l97 sig_type=std_logic lab=both}
C {lab_pin.sym} -20 880 0 0 {name=l98 sig_type=std_logic lab=upb_int}
C {lab_pin.sym} 20 910 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 880 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {minimum, light load on the flip-flops} 40 915 0 0 0.15 0.15 {}
C {nfet.sym} 320 880 0 0 {name=Nr4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 850 0 0 {name=l101 sig_type=std_logic lab=both}
C {lab_pin.sym} 300 880 0 0 {name=l102 sig_type=std_logic lab=dnb_int}
C {lab_pin.sym} 340 910 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 880 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {minimum, light load on the flip-flops} 360 915 0 0 0.15 0.15 {}
C {pfet.sym} 640 880 0 0 {name=Nd1 model=pmos_lvt l=80n nfin=1}
C {lab_pin.sym} 660 910 0 0 {name=l105 sig_type=std_logic lab=delay}
C {lab_pin.sym} 620 880 0 0 {name=l106 sig_type=std_logic lab=both}
C {lab_pin.sym} 660 850 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 880 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {long L sets the reset delay} 680 915 0 0 0.15 0.15 {}
C {nfet.sym} 960 880 0 0 {name=Nd2 model=nmos_lvt l=80n nfin=1}
C {lab_pin.sym} 980 850 0 0 {name=l109 sig_type=std_logic lab=delay}
C {lab_pin.sym} 940 880 0 0 {name=l110 sig_type=std_logic lab=both}
C {lab_pin.sym} 980 910 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 880 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {long L sets the reset delay} 1000 915 0 0 0.15 0.15 {}
C {pfet.sym} 1280 880 0 0 {name=Nd3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1300 910 0 0 {name=l113 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1260 880 0 0 {name=l114 sig_type=std_logic lab=delay}
C {lab_pin.sym} 1300 850 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 880 0 0 {name=l116 sig_type=std_logic lab=VDD}
T {restores the edge, drives both reset gates} 1320 915 0 0 0.15 0.15 {}
C {nfet.sym} 1600 880 0 0 {name=Nd4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 850 0 0 {name=l117 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1580 880 0 0 {name=l118 sig_type=std_logic lab=delay}
C {lab_pin.sym} 1620 910 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 880 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {restores the edge, drives both reset gates} 1640 915 0 0 0.15 0.15 {}

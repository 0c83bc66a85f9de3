v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vpr}
C {ipin.sym} -400 60 0 0 {name=p2 lab=vnr}
C {ipin.sym} -400 120 0 0 {name=p3 lab=band0}
C {ipin.sym} -400 180 0 0 {name=p4 lab=band1}
C {ipin.sym} -400 240 0 0 {name=p5 lab=band2}
C {opin.sym} -400 300 0 0 {name=p6 lab=out}
C {iopin.sym} -400 360 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 420 0 0 {name=p8 lab=VSS}
C {pfet.sym} 0 0 0 0 {name=NPS1 model=pmos_lvt l=40n nfin=66}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=ps1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {starve, mirrors the vi diode, 2x min L} 60 -10 0 0 0.15 0.15 {}
C {pfet.sym} 300 0 0 0 {name=NPL1 model=pmos_lvt l=40n nfin=52}
C {lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=ps1}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=vpr_hi}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {band2 leg, about +80% current} 360 -10 0 0 0.15 0.15 {}
C {pfet.sym} 0 200 0 0 {name=NPI1 model=pmos_lvt l=40n nfin=160}
C {lab_pin.sym} 20 230 0 0 {name=l9 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 200 0 0 {name=l10 sig_type=std_logic lab=n3}
C {lab_pin.sym} 20 170 0 0 {name=l11 sig_type=std_logic lab=ps1}
C {lab_pin.sym} 20 200 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {about 2x the starve fins keeps the stage current-limited, 2x min L} 60 190 0 0 0.15 0.15 {}
C {nfet.sym} 0 400 0 0 {name=NNI1 model=nmos_lvt l=40n nfin=128}
C {lab_pin.sym} 20 370 0 0 {name=l13 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 400 0 0 {name=l14 sig_type=std_logic lab=n3}
C {lab_pin.sym} 20 430 0 0 {name=l15 sig_type=std_logic lab=ns1}
C {lab_pin.sym} 20 400 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {about 2x the starve fins keeps the stage current-limited, 2x min L} 60 390 0 0 0.15 0.15 {}
C {nfet.sym} 0 600 0 0 {name=NNS1 model=nmos_lvt l=40n nfin=66}
C {lab_pin.sym} 20 570 0 0 {name=l17 sig_type=std_logic lab=ns1}
C {lab_pin.sym} -20 600 0 0 {name=l18 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 20 630 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {starve, mirrors the vi diode, 2x min L} 60 590 0 0 0.15 0.15 {}
C {nfet.sym} 300 600 0 0 {name=NNL1 model=nmos_lvt l=40n nfin=52}
C {lab_pin.sym} 320 570 0 0 {name=l21 sig_type=std_logic lab=ns1}
C {lab_pin.sym} 280 600 0 0 {name=l22 sig_type=std_logic lab=vnr_hi}
C {lab_pin.sym} 320 630 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 600 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {band2 leg, about +80% current} 360 590 0 0 0.15 0.15 {}
C {capa.sym} 300 300 0 0 {name=C1F m=1 value="\{8f*cfactor\}"}
C {lab_pin.sym} 300 270 0 0 {name=l25 sig_type=std_logic lab=n1}
C {lab_pin.sym} 300 330 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {fixed node load, sets the top band} 330 290 0 0 0.15 0.15 {}
C {capa.sym} 600 200 0 0 {name=C10 m=1 value="\{6f*cfactor\}"}
C {lab_pin.sym} 600 170 0 0 {name=l27 sig_type=std_logic lab=n1}
C {lab_pin.sym} 600 230 0 0 {name=l28 sig_type=std_logic lab=b0x1}
T {band0 step} 630 190 0 0 0.15 0.15 {}
C {pfet.sym} 580 400 0 0 {name=NPB10 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 600 430 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 400 0 0 {name=l30 sig_type=std_logic lab=band0}
C {lab_pin.sym} 600 370 0 0 {name=l31 sig_type=std_logic lab=b0x1}
C {lab_pin.sym} 600 400 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {on resistance well below the cap reactance} 640 390 0 0 0.15 0.15 {}
C {capa.sym} 600 700 0 0 {name=C11 m=1 value="\{12f*cfactor\}"}
C {lab_pin.sym} 600 670 0 0 {name=l33 sig_type=std_logic lab=n1}
C {lab_pin.sym} 600 730 0 0 {name=l34 sig_type=std_logic lab=b1x1}
T {band1 step, twice band0} 630 690 0 0 0.15 0.15 {}
C {pfet.sym} 580 900 0 0 {name=NPB11 model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 600 930 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 900 0 0 {name=l36 sig_type=std_logic lab=band1}
C {lab_pin.sym} 600 870 0 0 {name=l37 sig_type=std_logic lab=b1x1}
C {lab_pin.sym} 600 900 0 0 {name=l38 sig_type=std_logic lab=VDD}
T {on resistance well below the cap reactance} 640 890 0 0 0.15 0.15 {}
C {pfet.sym} 900 0 0 0 {name=NPS2 model=pmos_lvt l=40n nfin=66}
C {lab_pin.sym} 920 30 0 0 {name=l39 sig_type=std_logic lab=ps2}
C {lab_pin.sym} 880 0 0 0 {name=l40 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 920 -30 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 0 0 0 {name=l42 sig_type=std_logic lab=VDD}
T {starve, mirrors the vi diode, 2x min L} 960 -10 0 0 0.15 0.15 {}
C {pfet.sym} 1200 0 0 0 {name=NPL2 model=pmos_lvt l=40n nfin=52}
C {lab_pin.sym} 1220 30 0 0 {name=l43 sig_type=std_logic lab=ps2}
C {lab_pin.sym} 1180 0 0 0 {name=l44 sig_type=std_logic lab=vpr_hi}
C {lab_pin.sym} 1220 -30 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l46 sig_type=std_logic lab=VDD}
T {band2 leg, about +80% current} 1260 -10 0 0 0.15 0.15 {}
C {pfet.sym} 900 200 0 0 {name=NPI2 model=pmos_lvt l=40n nfin=160}
C {lab_pin.sym} 920 230 0 0 {name=l47 sig_type=std_logic lab=n2}
C {lab_pin.sym} 880 200 0 0 {name=l48 sig_type=std_logic lab=n1}
C {lab_pin.sym} 920 170 0 0 {name=l49 sig_type=std_logic lab=ps2}
C {lab_pin.sym} 920 200 0 0 {name=l50 sig_type=std_logic lab=VDD}
T {about 2x the starve fins keeps the stage current-limited, 2x min L} 960 190 0 0 0.15 0.15 {}
C {nfet.sym} 900 400 0 0 {name=NNI2 model=nmos_lvt l=40n nfin=128}
C {lab_pin.sym} 920 370 0 0 {name=l51 sig_type=std_logic lab=n2}
C {lab_pin.sym} 880 400 0 0 {name=l52 sig_type=std_logic lab=n1}
C {lab_pin.sym} 920 430 0 0 {name=l53 sig_type=std_logic lab=ns2}
C {lab_pin.sym} 920 400 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {about 2x the starve fins keeps the stage current-limited, 2x min L} 960 390 0 0 0.15 0.15 {}
C {nfet.sym} 900 600 0 0 {name=NNS2 model=nmos_lvt l=40n nfin=66}
C {lab_pin.sym} 920 570 0 0 {name=l55 sig_type=std_logic lab=ns2}
C {lab_pin.sym} 880 600 0 0 {name=l56 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 920 630 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 600 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {starve, mirrors the vi diode, 2x min L} 960 590 0 0 0.15 0.15 {}
C {nfet.sym} 1200 600 0 0 {name=NNL2 model=nmos_lvt l=40n nfin=52}
C {lab_pin.sym} 1220 570 0 0 {name=l59 sig_type=std_logic lab=ns2}
C {lab_pin.sym} 1180 600 0 0 {name=l60 sig_type=std_logic lab=vnr_hi}
C {lab_pin.sym} 1220 630 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {band2 leg, about +80% current} 1260 590 0 0 0.15 0.15 {}
C {capa.sym} 1200 300 0 0 {name=C2F m=1 value="\{8f*cfactor\}"}
C {lab_pin.sym} 1200 270 0 0 {name=l63 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1200 330 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {fixed node load, sets the top band} 1230 290 0 0 0.15 0.15 {}
C {capa.sym} 1500 200 0 0 {name=C20 m=1 value="\{6f*cfactor\}"}
C {lab_pin.sym} 1500 170 0 0 {name=l65 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1500 230 0 0 {name=l66 sig_type=std_logic lab=b0x2}
T {band0 step} 1530 190 0 0 0.15 0.15 {}
C {pfet.sym} 1480 400 0 0 {name=NPB20 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1500 430 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 400 0 0 {name=l68 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1500 370 0 0 {name=l69 sig_type=std_logic lab=b0x2}
C {lab_pin.sym} 1500 400 0 0 {name=l70 sig_type=std_logic lab=VDD}
T {on resistance well below the cap reactance} 1540 390 0 0 0.15 0.15 {}
C {capa.sym} 1500 700 0 0 {name=C21 m=1 value="\{12f*cfactor\}"}
C {lab_pin.sym} 1500 670 0 0 {name=l71 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1500 730 0 0 {name=l72 sig_type=std_logic lab=b1x2}
T {band1 step, twice band0} 1530 690 0 0 0.15 0.15 {}
C {pfet.sym} 1480 900 0 0 {name=NPB21 model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 1500 930 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 900 0 0 {name=l74 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1500 870 0 0 {name=l75 sig_type=std_logic lab=b1x2}
C {lab_pin.sym} 1500 900 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {on resistance well below the cap reactance} 1540 890 0 0 0.15 0.15 {}
C {pfet.sym} 1800 0 0 0 {name=NPS3 model=pmos_lvt l=40n nfin=66}
C {lab_pin.sym} 1820 30 0 0 {name=l77 sig_type=std_logic lab=ps3}
C {lab_pin.sym} 1780 0 0 0 {name=l78 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1820 -30 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 0 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {starve, mirrors the vi diode, 2x min L} 1860 -10 0 0 0.15 0.15 {}
C {pfet.sym} 2100 0 0 0 {name=NPL3 model=pmos_lvt l=40n nfin=52}
C {lab_pin.sym} 2120 30 0 0 {name=l81 sig_type=std_logic lab=ps3}
C {lab_pin.sym} 2080 0 0 0 {name=l82 sig_type=std_logic lab=vpr_hi}
C {lab_pin.sym} 2120 -30 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 0 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {band2 leg, about +80% current} 2160 -10 0 0 0.15 0.15 {}
C {pfet.sym} 1800 200 0 0 {name=NPI3 model=pmos_lvt l=40n nfin=160}
C {lab_pin.sym} 1820 230 0 0 {name=l85 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1780 200 0 0 {name=l86 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1820 170 0 0 {name=l87 sig_type=std_logic lab=ps3}
C {lab_pin.sym} 1820 200 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {about 2x the starve fins keeps the stage current-limited, 2x min L} 1860 190 0 0 0.15 0.15 {}
C {nfet.sym} 1800 400 0 0 {name=NNI3 model=nmos_lvt l=40n nfin=128}
C {lab_pin.sym} 1820 370 0 0 {name=l89 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1780 400 0 0 {name=l90 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1820 430 0 0 {name=l91 sig_type=std_logic lab=ns3}
C {lab_pin.sym} 1820 400 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {about 2x the starve fins keeps the stage current-limited, 2x min L} 1860 390 0 0 0.15 0.15 {}
C {nfet.sym} 1800 600 0 0 {name=NNS3 model=nmos_lvt l=40n nfin=66}
C {lab_pin.sym} 1820 570 0 0 {name=l93 sig_type=std_logic lab=ns3}
C {lab_pin.sym} 1780 600 0 0 {name=l94 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 1820 630 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 600 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {starve, mirrors the vi diode, 2x min L} 1860 590 0 0 0.15 0.15 {}
C {nfet.sym} 2100 600 0 0 {name=NNL3 model=nmos_lvt l=40n nfin=52}
C {lab_pin.sym} 2120 570 0 0 {name=l97 sig_type=std_logic lab=ns3}
C {lab_pin.sym} 2080 600 0 0 {name=l98 sig_type=std_logic lab=vnr_hi}
C {lab_pin.sym} 2120 630 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 600 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {band2 leg, about +80% current} 2160 590 0 0 0.15 0.15 {}
C {capa.sym} 2100 300 0 0 {name=C3F m=1 value="\{8f*cfactor\}"}
C {lab_pin.sym} 2100 270 0 0 {name=l101 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2100 330 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {fixed node load, sets the top band} 2130 290 0 0 0.15 0.15 {}
C {capa.sym} 2400 200 0 0 {name=C30 m=1 value="\{6f*cfactor\}"}
C {lab_pin.sym} 2400 170 0 0 {name=l103 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2400 230 0 0 {name=l104 sig_type=std_logic lab=b0x3}
T {band0 step} 2430 190 0 0 0.15 0.15 {}
C {pfet.sym} 2380 400 0 0 {name=NPB30 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 2400 430 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2360 400 0 0 {name=l106 sig_type=std_logic lab=band0}
C {lab_pin.sym} 2400 370 0 0 {name=l107 sig_type=std_logic lab=b0x3}
C {lab_pin.sym} 2400 400 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {on resistance well below the cap reactance} 2440 390 0 0 0.15 0.15 {}
C {capa.sym} 2400 700 0 0 {name=C31 m=1 value="\{12f*cfactor\}"}
C {lab_pin.sym} 2400 670 0 0 {name=l109 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2400 730 0 0 {name=l110 sig_type=std_logic lab=b1x3}
T {band1 step, twice band0} 2430 690 0 0 0.15 0.15 {}
C {pfet.sym} 2380 900 0 0 {name=NPB31 model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 2400 930 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2360 900 0 0 {name=l112 sig_type=std_logic lab=band1}
C {lab_pin.sym} 2400 870 0 0 {name=l113 sig_type=std_logic lab=b1x3}
C {lab_pin.sym} 2400 900 0 0 {name=l114 sig_type=std_logic lab=VDD}
T {on resistance well below the cap reactance} 2440 890 0 0 0.15 0.15 {}
C {pfet.sym} 0 1200 0 0 {name=NPH0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1230 0 0 {name=l115 sig_type=std_logic lab=band2_n}
C {lab_pin.sym} -20 1200 0 0 {name=l116 sig_type=std_logic lab=band2}
C {lab_pin.sym} 20 1170 0 0 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1200 0 0 {name=l118 sig_type=std_logic lab=VDD}
T {band2 inverter, minimum} 60 1190 0 0 0.15 0.15 {}
C {nfet.sym} 0 1400 0 0 {name=NNH0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1370 0 0 {name=l119 sig_type=std_logic lab=band2_n}
C {lab_pin.sym} -20 1400 0 0 {name=l120 sig_type=std_logic lab=band2}
C {lab_pin.sym} 20 1430 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1400 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {band2 inverter, minimum} 60 1390 0 0 0.15 0.15 {}
C {nfet.sym} 300 1200 0 0 {name=NNH1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 1170 0 0 {name=l123 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 280 1200 0 0 {name=l124 sig_type=std_logic lab=band2}
C {lab_pin.sym} 320 1230 0 0 {name=l125 sig_type=std_logic lab=vpr_hi}
C {lab_pin.sym} 320 1200 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {passes vpr, no DC current} 360 1190 0 0 0.15 0.15 {}
C {pfet.sym} 300 1400 0 0 {name=NPH1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 1430 0 0 {name=l127 sig_type=std_logic lab=vpr_hi}
C {lab_pin.sym} 280 1400 0 0 {name=l128 sig_type=std_logic lab=band2}
C {lab_pin.sym} 320 1370 0 0 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 1400 0 0 {name=l130 sig_type=std_logic lab=VDD}
T {parks the P legs off} 360 1390 0 0 0.15 0.15 {}
C {nfet.sym} 600 1200 0 0 {name=NNH2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 1170 0 0 {name=l131 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 580 1200 0 0 {name=l132 sig_type=std_logic lab=band2}
C {lab_pin.sym} 620 1230 0 0 {name=l133 sig_type=std_logic lab=vnr_hi}
C {lab_pin.sym} 620 1200 0 0 {name=l134 sig_type=std_logic lab=VSS}
T {passes vnr, no DC current} 660 1190 0 0 0.15 0.15 {}
C {nfet.sym} 600 1400 0 0 {name=NNH3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 1370 0 0 {name=l135 sig_type=std_logic lab=vnr_hi}
C {lab_pin.sym} 580 1400 0 0 {name=l136 sig_type=std_logic lab=band2_n}
C {lab_pin.sym} 620 1430 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1400 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {parks the N legs off} 660 1390 0 0 0.15 0.15 {}
C {pfet.sym} 900 1200 0 0 {name=NPO1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 920 1230 0 0 {name=l139 sig_type=std_logic lab=ob}
C {lab_pin.sym} 880 1200 0 0 {name=l140 sig_type=std_logic lab=n3}
C {lab_pin.sym} 920 1170 0 0 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1200 0 0 {name=l142 sig_type=std_logic lab=VDD}
T {small tap load on the ring} 960 1190 0 0 0.15 0.15 {}
C {nfet.sym} 900 1400 0 0 {name=NNO1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 920 1370 0 0 {name=l143 sig_type=std_logic lab=ob}
C {lab_pin.sym} 880 1400 0 0 {name=l144 sig_type=std_logic lab=n3}
C {lab_pin.sym} 920 1430 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1400 0 0 {name=l146 sig_type=std_logic lab=VSS}
T {small tap load on the ring} 960 1390 0 0 0.15 0.15 {}
C {pfet.sym} 1200 1200 0 0 {name=NPO2 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1220 1230 0 0 {name=l147 sig_type=std_logic lab=out}
C {lab_pin.sym} 1180 1200 0 0 {name=l148 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1220 1170 0 0 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1200 0 0 {name=l150 sig_type=std_logic lab=VDD}
T {drives divider and corrector} 1260 1190 0 0 0.15 0.15 {}
C {nfet.sym} 1200 1400 0 0 {name=NNO2 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1220 1370 0 0 {name=l151 sig_type=std_logic lab=out}
C {lab_pin.sym} 1180 1400 0 0 {name=l152 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1220 1430 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1400 0 0 {name=l154 sig_type=std_logic lab=VSS}
T {drives divider and corrector} 1260 1390 0 0 0.15 0.15 {}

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
T {starve, mirrors the vi diode, 2x min L against flicker} 60 -10 0 0 0.15 0.15 {}
C {pfet.sym} 0 200 0 0 {name=NPI1 model=pmos_lvt l=20n nfin=100}
C {lab_pin.sym} 20 230 0 0 {name=l5 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=n3}
C {lab_pin.sym} 20 170 0 0 {name=l7 sig_type=std_logic lab=ps1}
C {lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {min L, band 7 needs the speed; stays stronger than the starve device} 60 190 0 0 0.15 0.15 {}
C {nfet.sym} 0 400 0 0 {name=NNI1 model=nmos_lvt l=20n nfin=80}
C {lab_pin.sym} 20 370 0 0 {name=l9 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=n3}
C {lab_pin.sym} 20 430 0 0 {name=l11 sig_type=std_logic lab=ns1}
C {lab_pin.sym} 20 400 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {min L, band 7 needs the speed; stays stronger than the starve device} 60 390 0 0 0.15 0.15 {}
C {nfet.sym} 0 600 0 0 {name=NNS1 model=nmos_lvt l=40n nfin=66}
C {lab_pin.sym} 20 570 0 0 {name=l13 sig_type=std_logic lab=ns1}
C {lab_pin.sym} -20 600 0 0 {name=l14 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 20 630 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {starve, mirrors the vi diode, 2x min L against flicker} 60 590 0 0 0.15 0.15 {}
C {capa.sym} 600 0 0 0 {name=C1F m=1 value="\{7.00f*cfactor\}"}
C {lab_pin.sym} 600 -30 0 0 {name=l17 sig_type=std_logic lab=n1}
C {lab_pin.sym} 600 30 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {fixed load, sets the top of band 7} 630 -10 0 0 0.15 0.15 {}
C {capa.sym} 600 200 0 0 {name=C1A m=1 value="\{3.72f*cfactor\}"}
C {lab_pin.sym} 600 170 0 0 {name=l19 sig_type=std_logic lab=n1}
C {lab_pin.sym} 600 230 0 0 {name=l20 sig_type=std_logic lab=xa1}
C {pfet.sym} 1000 200 0 0 {name=NPA1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 230 0 0 {name=l21 sig_type=std_logic lab=xa1}
C {lab_pin.sym} 980 200 0 0 {name=l22 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1020 170 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 200 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {capa.sym} 600 400 0 0 {name=C1B m=1 value="\{7.65f*cfactor\}"}
C {lab_pin.sym} 600 370 0 0 {name=l25 sig_type=std_logic lab=n1}
C {lab_pin.sym} 600 430 0 0 {name=l26 sig_type=std_logic lab=yb1}
C {pfet.sym} 1000 400 0 0 {name=NPB1 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1020 430 0 0 {name=l27 sig_type=std_logic lab=yb1}
C {lab_pin.sym} 980 400 0 0 {name=l28 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1020 370 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 400 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {capa.sym} 600 600 0 0 {name=C1C m=1 value="\{16.82f*cfactor\}"}
C {lab_pin.sym} 600 570 0 0 {name=l31 sig_type=std_logic lab=n1}
C {lab_pin.sym} 600 630 0 0 {name=l32 sig_type=std_logic lab=yc1}
C {pfet.sym} 1000 600 0 0 {name=NPC1 model=pmos_lvt l=20n nfin=17}
C {lab_pin.sym} 1020 630 0 0 {name=l33 sig_type=std_logic lab=yc1}
C {lab_pin.sym} 980 600 0 0 {name=l34 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1020 570 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 600 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {capa.sym} 600 800 0 0 {name=C1AB m=1 value="\{1.26f*cfactor\}"}
C {lab_pin.sym} 600 770 0 0 {name=l37 sig_type=std_logic lab=n1}
C {lab_pin.sym} 600 830 0 0 {name=l38 sig_type=std_logic lab=xab1}
C {pfet.sym} 1000 800 0 0 {name=NPAB1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 830 0 0 {name=l39 sig_type=std_logic lab=xab1}
C {lab_pin.sym} 980 800 0 0 {name=l40 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1020 770 0 0 {name=l41 sig_type=std_logic lab=yb1}
C {lab_pin.sym} 1020 800 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {capa.sym} 600 1000 0 0 {name=C1AC m=1 value="\{2.72f*cfactor\}"}
C {lab_pin.sym} 600 970 0 0 {name=l43 sig_type=std_logic lab=n1}
C {lab_pin.sym} 600 1030 0 0 {name=l44 sig_type=std_logic lab=xac1}
C {pfet.sym} 1000 1000 0 0 {name=NPAC1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 1030 0 0 {name=l45 sig_type=std_logic lab=xac1}
C {lab_pin.sym} 980 1000 0 0 {name=l46 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1020 970 0 0 {name=l47 sig_type=std_logic lab=yc1}
C {lab_pin.sym} 1020 1000 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {capa.sym} 600 1200 0 0 {name=C1BC m=1 value="\{5.54f*cfactor\}"}
C {lab_pin.sym} 600 1170 0 0 {name=l49 sig_type=std_logic lab=n1}
C {lab_pin.sym} 600 1230 0 0 {name=l50 sig_type=std_logic lab=zbc1}
C {pfet.sym} 1000 1200 0 0 {name=NPBC1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1020 1230 0 0 {name=l51 sig_type=std_logic lab=zbc1}
C {lab_pin.sym} 980 1200 0 0 {name=l52 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1020 1170 0 0 {name=l53 sig_type=std_logic lab=yc1}
C {lab_pin.sym} 1020 1200 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {capa.sym} 600 1400 0 0 {name=C1ABC m=1 value="\{0.97f*cfactor\}"}
C {lab_pin.sym} 600 1370 0 0 {name=l55 sig_type=std_logic lab=n1}
C {lab_pin.sym} 600 1430 0 0 {name=l56 sig_type=std_logic lab=xabc1}
C {pfet.sym} 1000 1400 0 0 {name=NPABC1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 1430 0 0 {name=l57 sig_type=std_logic lab=xabc1}
C {lab_pin.sym} 980 1400 0 0 {name=l58 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1020 1370 0 0 {name=l59 sig_type=std_logic lab=zbc1}
C {lab_pin.sym} 1020 1400 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {band0 step, base load times r - 1 (r near 1.15, trimmed at tt)} 630 190 0 0 0.15 0.15 {}
T {band1 step, base times r^2 - 1} 630 390 0 0 0.15 0.15 {}
T {band2 step, base times r^4 - 1} 630 590 0 0 0.15 0.15 {}
T {cross term (r - 1)(r^2 - 1), only with band0 and band1 low} 630 790 0 0 0.15 0.15 {}
T {cross term (r - 1)(r^4 - 1), only with band0 and band2 low} 630 990 0 0 0.15 0.15 {}
T {cross term (r^2 - 1)(r^4 - 1), only with band1 and band2 low} 630 1190 0 0 0.15 0.15 {}
T {cross term of all three} 630 1390 0 0 0.15 0.15 {}
T {switch to VDD, on when its bit is low; about one fin per 1.5 fF behind it} 1060 190 0 0 0.15 0.15 {}
T {series switches decode the code, so no logic sits beside the ring} 1060 590 0 0 0.15 0.15 {}
C {pfet.sym} 1500 0 0 0 {name=NPS2 model=pmos_lvt l=40n nfin=66}
C {lab_pin.sym} 1520 30 0 0 {name=l61 sig_type=std_logic lab=ps2}
C {lab_pin.sym} 1480 0 0 0 {name=l62 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1520 -30 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 0 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {as stage 1} 1560 -10 0 0 0.15 0.15 {}
C {pfet.sym} 1500 200 0 0 {name=NPI2 model=pmos_lvt l=20n nfin=100}
C {lab_pin.sym} 1520 230 0 0 {name=l65 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1480 200 0 0 {name=l66 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1520 170 0 0 {name=l67 sig_type=std_logic lab=ps2}
C {lab_pin.sym} 1520 200 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {as stage 1} 1560 190 0 0 0.15 0.15 {}
C {nfet.sym} 1500 400 0 0 {name=NNI2 model=nmos_lvt l=20n nfin=80}
C {lab_pin.sym} 1520 370 0 0 {name=l69 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1480 400 0 0 {name=l70 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1520 430 0 0 {name=l71 sig_type=std_logic lab=ns2}
C {lab_pin.sym} 1520 400 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {as stage 1} 1560 390 0 0 0.15 0.15 {}
C {nfet.sym} 1500 600 0 0 {name=NNS2 model=nmos_lvt l=40n nfin=66}
C {lab_pin.sym} 1520 570 0 0 {name=l73 sig_type=std_logic lab=ns2}
C {lab_pin.sym} 1480 600 0 0 {name=l74 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 1520 630 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 600 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {as stage 1} 1560 590 0 0 0.15 0.15 {}
C {capa.sym} 2100 0 0 0 {name=C2F m=1 value="\{7.00f*cfactor\}"}
C {lab_pin.sym} 2100 -30 0 0 {name=l77 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2100 30 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {as stage 1} 2130 -10 0 0 0.15 0.15 {}
C {capa.sym} 2100 200 0 0 {name=C2A m=1 value="\{3.72f*cfactor\}"}
C {lab_pin.sym} 2100 170 0 0 {name=l79 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2100 230 0 0 {name=l80 sig_type=std_logic lab=xa2}
C {pfet.sym} 2500 200 0 0 {name=NPA2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2520 230 0 0 {name=l81 sig_type=std_logic lab=xa2}
C {lab_pin.sym} 2480 200 0 0 {name=l82 sig_type=std_logic lab=band0}
C {lab_pin.sym} 2520 170 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 200 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {capa.sym} 2100 400 0 0 {name=C2B m=1 value="\{7.65f*cfactor\}"}
C {lab_pin.sym} 2100 370 0 0 {name=l85 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2100 430 0 0 {name=l86 sig_type=std_logic lab=yb2}
C {pfet.sym} 2500 400 0 0 {name=NPB2 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2520 430 0 0 {name=l87 sig_type=std_logic lab=yb2}
C {lab_pin.sym} 2480 400 0 0 {name=l88 sig_type=std_logic lab=band1}
C {lab_pin.sym} 2520 370 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 400 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {capa.sym} 2100 600 0 0 {name=C2C m=1 value="\{16.82f*cfactor\}"}
C {lab_pin.sym} 2100 570 0 0 {name=l91 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2100 630 0 0 {name=l92 sig_type=std_logic lab=yc2}
C {pfet.sym} 2500 600 0 0 {name=NPC2 model=pmos_lvt l=20n nfin=17}
C {lab_pin.sym} 2520 630 0 0 {name=l93 sig_type=std_logic lab=yc2}
C {lab_pin.sym} 2480 600 0 0 {name=l94 sig_type=std_logic lab=band2}
C {lab_pin.sym} 2520 570 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 600 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {capa.sym} 2100 800 0 0 {name=C2AB m=1 value="\{1.26f*cfactor\}"}
C {lab_pin.sym} 2100 770 0 0 {name=l97 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2100 830 0 0 {name=l98 sig_type=std_logic lab=xab2}
C {pfet.sym} 2500 800 0 0 {name=NPAB2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2520 830 0 0 {name=l99 sig_type=std_logic lab=xab2}
C {lab_pin.sym} 2480 800 0 0 {name=l100 sig_type=std_logic lab=band0}
C {lab_pin.sym} 2520 770 0 0 {name=l101 sig_type=std_logic lab=yb2}
C {lab_pin.sym} 2520 800 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {capa.sym} 2100 1000 0 0 {name=C2AC m=1 value="\{2.72f*cfactor\}"}
C {lab_pin.sym} 2100 970 0 0 {name=l103 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2100 1030 0 0 {name=l104 sig_type=std_logic lab=xac2}
C {pfet.sym} 2500 1000 0 0 {name=NPAC2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2520 1030 0 0 {name=l105 sig_type=std_logic lab=xac2}
C {lab_pin.sym} 2480 1000 0 0 {name=l106 sig_type=std_logic lab=band0}
C {lab_pin.sym} 2520 970 0 0 {name=l107 sig_type=std_logic lab=yc2}
C {lab_pin.sym} 2520 1000 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {capa.sym} 2100 1200 0 0 {name=C2BC m=1 value="\{5.54f*cfactor\}"}
C {lab_pin.sym} 2100 1170 0 0 {name=l109 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2100 1230 0 0 {name=l110 sig_type=std_logic lab=zbc2}
C {pfet.sym} 2500 1200 0 0 {name=NPBC2 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2520 1230 0 0 {name=l111 sig_type=std_logic lab=zbc2}
C {lab_pin.sym} 2480 1200 0 0 {name=l112 sig_type=std_logic lab=band1}
C {lab_pin.sym} 2520 1170 0 0 {name=l113 sig_type=std_logic lab=yc2}
C {lab_pin.sym} 2520 1200 0 0 {name=l114 sig_type=std_logic lab=VDD}
C {capa.sym} 2100 1400 0 0 {name=C2ABC m=1 value="\{0.97f*cfactor\}"}
C {lab_pin.sym} 2100 1370 0 0 {name=l115 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2100 1430 0 0 {name=l116 sig_type=std_logic lab=xabc2}
C {pfet.sym} 2500 1400 0 0 {name=NPABC2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2520 1430 0 0 {name=l117 sig_type=std_logic lab=xabc2}
C {lab_pin.sym} 2480 1400 0 0 {name=l118 sig_type=std_logic lab=band0}
C {lab_pin.sym} 2520 1370 0 0 {name=l119 sig_type=std_logic lab=zbc2}
C {lab_pin.sym} 2520 1400 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {bank and switches as stage 1} 2560 190 0 0 0.15 0.15 {}
C {pfet.sym} 3000 0 0 0 {name=NPS3 model=pmos_lvt l=40n nfin=66}
C {lab_pin.sym} 3020 30 0 0 {name=l121 sig_type=std_logic lab=ps3}
C {lab_pin.sym} 2980 0 0 0 {name=l122 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 3020 -30 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 0 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {as stage 1} 3060 -10 0 0 0.15 0.15 {}
C {pfet.sym} 3000 200 0 0 {name=NPI3 model=pmos_lvt l=20n nfin=100}
C {lab_pin.sym} 3020 230 0 0 {name=l125 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2980 200 0 0 {name=l126 sig_type=std_logic lab=n2}
C {lab_pin.sym} 3020 170 0 0 {name=l127 sig_type=std_logic lab=ps3}
C {lab_pin.sym} 3020 200 0 0 {name=l128 sig_type=std_logic lab=VDD}
T {as stage 1} 3060 190 0 0 0.15 0.15 {}
C {nfet.sym} 3000 400 0 0 {name=NNI3 model=nmos_lvt l=20n nfin=80}
C {lab_pin.sym} 3020 370 0 0 {name=l129 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2980 400 0 0 {name=l130 sig_type=std_logic lab=n2}
C {lab_pin.sym} 3020 430 0 0 {name=l131 sig_type=std_logic lab=ns3}
C {lab_pin.sym} 3020 400 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {as stage 1} 3060 390 0 0 0.15 0.15 {}
C {nfet.sym} 3000 600 0 0 {name=NNS3 model=nmos_lvt l=40n nfin=66}
C {lab_pin.sym} 3020 570 0 0 {name=l133 sig_type=std_logic lab=ns3}
C {lab_pin.sym} 2980 600 0 0 {name=l134 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 3020 630 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 600 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {as stage 1} 3060 590 0 0 0.15 0.15 {}
C {capa.sym} 3600 0 0 0 {name=C3F m=1 value="\{7.00f*cfactor\}"}
C {lab_pin.sym} 3600 -30 0 0 {name=l137 sig_type=std_logic lab=n3}
C {lab_pin.sym} 3600 30 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {as stage 1} 3630 -10 0 0 0.15 0.15 {}
C {capa.sym} 3600 200 0 0 {name=C3A m=1 value="\{3.72f*cfactor\}"}
C {lab_pin.sym} 3600 170 0 0 {name=l139 sig_type=std_logic lab=n3}
C {lab_pin.sym} 3600 230 0 0 {name=l140 sig_type=std_logic lab=xa3}
C {pfet.sym} 4000 200 0 0 {name=NPA3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4020 230 0 0 {name=l141 sig_type=std_logic lab=xa3}
C {lab_pin.sym} 3980 200 0 0 {name=l142 sig_type=std_logic lab=band0}
C {lab_pin.sym} 4020 170 0 0 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4020 200 0 0 {name=l144 sig_type=std_logic lab=VDD}
C {capa.sym} 3600 400 0 0 {name=C3B m=1 value="\{7.65f*cfactor\}"}
C {lab_pin.sym} 3600 370 0 0 {name=l145 sig_type=std_logic lab=n3}
C {lab_pin.sym} 3600 430 0 0 {name=l146 sig_type=std_logic lab=yb3}
C {pfet.sym} 4000 400 0 0 {name=NPB3 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 4020 430 0 0 {name=l147 sig_type=std_logic lab=yb3}
C {lab_pin.sym} 3980 400 0 0 {name=l148 sig_type=std_logic lab=band1}
C {lab_pin.sym} 4020 370 0 0 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4020 400 0 0 {name=l150 sig_type=std_logic lab=VDD}
C {capa.sym} 3600 600 0 0 {name=C3C m=1 value="\{16.82f*cfactor\}"}
C {lab_pin.sym} 3600 570 0 0 {name=l151 sig_type=std_logic lab=n3}
C {lab_pin.sym} 3600 630 0 0 {name=l152 sig_type=std_logic lab=yc3}
C {pfet.sym} 4000 600 0 0 {name=NPC3 model=pmos_lvt l=20n nfin=17}
C {lab_pin.sym} 4020 630 0 0 {name=l153 sig_type=std_logic lab=yc3}
C {lab_pin.sym} 3980 600 0 0 {name=l154 sig_type=std_logic lab=band2}
C {lab_pin.sym} 4020 570 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4020 600 0 0 {name=l156 sig_type=std_logic lab=VDD}
C {capa.sym} 3600 800 0 0 {name=C3AB m=1 value="\{1.26f*cfactor\}"}
C {lab_pin.sym} 3600 770 0 0 {name=l157 sig_type=std_logic lab=n3}
C {lab_pin.sym} 3600 830 0 0 {name=l158 sig_type=std_logic lab=xab3}
C {pfet.sym} 4000 800 0 0 {name=NPAB3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4020 830 0 0 {name=l159 sig_type=std_logic lab=xab3}
C {lab_pin.sym} 3980 800 0 0 {name=l160 sig_type=std_logic lab=band0}
C {lab_pin.sym} 4020 770 0 0 {name=l161 sig_type=std_logic lab=yb3}
C {lab_pin.sym} 4020 800 0 0 {name=l162 sig_type=std_logic lab=VDD}
C {capa.sym} 3600 1000 0 0 {name=C3AC m=1 value="\{2.72f*cfactor\}"}
C {lab_pin.sym} 3600 970 0 0 {name=l163 sig_type=std_logic lab=n3}
C {lab_pin.sym} 3600 1030 0 0 {name=l164 sig_type=std_logic lab=xac3}
C {pfet.sym} 4000 1000 0 0 {name=NPAC3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 4020 1030 0 0 {name=l165 sig_type=std_logic lab=xac3}
C {lab_pin.sym} 3980 1000 0 0 {name=l166 sig_type=std_logic lab=band0}
C {lab_pin.sym} 4020 970 0 0 {name=l167 sig_type=std_logic lab=yc3}
C {lab_pin.sym} 4020 1000 0 0 {name=l168 sig_type=std_logic lab=VDD}
C {capa.sym} 3600 1200 0 0 {name=C3BC m=1 value="\{5.54f*cfactor\}"}
C {lab_pin.sym} 3600 1170 0 0 {name=l169 sig_type=std_logic lab=n3}
C {lab_pin.sym} 3600 1230 0 0 {name=l170 sig_type=std_logic lab=zbc3}
C {pfet.sym} 4000 1200 0 0 {name=NPBC3 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 4020 1230 0 0 {name=l171 sig_type=std_logic lab=zbc3}
C {lab_pin.sym} 3980 1200 0 0 {name=l172 sig_type=std_logic lab=band1}
C {lab_pin.sym} 4020 1170 0 0 {name=l173 sig_type=std_logic lab=yc3}
C {lab_pin.sym} 4020 1200 0 0 {name=l174 sig_type=std_logic lab=VDD}
C {capa.sym} 3600 1400 0 0 {name=C3ABC m=1 value="\{0.97f*cfactor\}"}
C {lab_pin.sym} 3600 1370 0 0 {name=l175 sig_type=std_logic lab=n3}
C {lab_pin.sym} 3600 1430 0 0 {name=l176 sig_type=std_logic lab=xabc3}
C {pfet.sym} 4000 1400 0 0 {name=NPABC3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4020 1430 0 0 {name=l177 sig_type=std_logic lab=xabc3}
C {lab_pin.sym} 3980 1400 0 0 {name=l178 sig_type=std_logic lab=band0}
C {lab_pin.sym} 4020 1370 0 0 {name=l179 sig_type=std_logic lab=zbc3}
C {lab_pin.sym} 4020 1400 0 0 {name=l180 sig_type=std_logic lab=VDD}
T {bank and switches as stage 1} 4060 190 0 0 0.15 0.15 {}
C {pfet.sym} 0 1900 0 0 {name=NPO1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 1930 0 0 {name=l181 sig_type=std_logic lab=ob}
C {lab_pin.sym} -20 1900 0 0 {name=l182 sig_type=std_logic lab=n3}
C {lab_pin.sym} 20 1870 0 0 {name=l183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1900 0 0 {name=l184 sig_type=std_logic lab=VDD}
T {small tap load on the ring} 60 1890 0 0 0.15 0.15 {}
C {nfet.sym} 0 2100 0 0 {name=NNO1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 2070 0 0 {name=l185 sig_type=std_logic lab=ob}
C {lab_pin.sym} -20 2100 0 0 {name=l186 sig_type=std_logic lab=n3}
C {lab_pin.sym} 20 2130 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2100 0 0 {name=l188 sig_type=std_logic lab=VSS}
T {small tap load on the ring} 60 2090 0 0 0.15 0.15 {}
C {pfet.sym} 300 1900 0 0 {name=NPO2 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 320 1930 0 0 {name=l189 sig_type=std_logic lab=out}
C {lab_pin.sym} 280 1900 0 0 {name=l190 sig_type=std_logic lab=ob}
C {lab_pin.sym} 320 1870 0 0 {name=l191 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 1900 0 0 {name=l192 sig_type=std_logic lab=VDD}
T {drives divider and corrector} 360 1890 0 0 0.15 0.15 {}
C {nfet.sym} 300 2100 0 0 {name=NNO2 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 320 2070 0 0 {name=l193 sig_type=std_logic lab=out}
C {lab_pin.sym} 280 2100 0 0 {name=l194 sig_type=std_logic lab=ob}
C {lab_pin.sym} 320 2130 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 2100 0 0 {name=l196 sig_type=std_logic lab=VSS}
T {drives divider and corrector} 360 2090 0 0 0.15 0.15 {}

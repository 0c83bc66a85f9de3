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
T {starve, mirrors the vi diode, 2x min L against flicker, 11 units of 24 fins, sized for the jitter row} -200 2540 0 0 0.15 0.15 {}
C {pfet.sym} 0 2600 0 0 {name=NPS1_1 model=pmos_lvt l=40n nfin=24}
C {lab_pin.sym} 20 2630 0 0 {name=l1001 sig_type=std_logic lab=ps1}
C {lab_pin.sym} -20 2600 0 0 {name=l1002 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 20 2570 0 0 {name=l1003 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2600 0 0 {name=l1004 sig_type=std_logic lab=VDD}
C {pfet.sym} 200 2600 0 0 {name=NPS1_2 model=pmos_lvt l=40n nfin=24}
C {lab_pin.sym} 220 2630 0 0 {name=l1005 sig_type=std_logic lab=ps1}
C {lab_pin.sym} 180 2600 0 0 {name=l1006 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 220 2570 0 0 {name=l1007 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 2600 0 0 {name=l1008 sig_type=std_logic lab=VDD}
C {pfet.sym} 400 2600 0 0 {name=NPS1_3 model=pmos_lvt l=40n nfin=24}
C {lab_pin.sym} 420 2630 0 0 {name=l1009 sig_type=std_logic lab=ps1}
C {lab_pin.sym} 380 2600 0 0 {name=l1010 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 420 2570 0 0 {name=l1011 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 2600 0 0 {name=l1012 sig_type=std_logic lab=VDD}
C {pfet.sym} 600 2600 0 0 {name=NPS1_4 model=pmos_lvt l=40n nfin=24}
C {lab_pin.sym} 620 2630 0 0 {name=l1013 sig_type=std_logic lab=ps1}
C {lab_pin.sym} 580 2600 0 0 {name=l1014 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 620 2570 0 0 {name=l1015 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 2600 0 0 {name=l1016 sig_type=std_logic lab=VDD}
C {pfet.sym} 800 2600 0 0 {name=NPS1_5 model=pmos_lvt l=40n nfin=24}
C {lab_pin.sym} 820 2630 0 0 {name=l1017 sig_type=std_logic lab=ps1}
C {lab_pin.sym} 780 2600 0 0 {name=l1018 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 820 2570 0 0 {name=l1019 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 2600 0 0 {name=l1020 sig_type=std_logic lab=VDD}
C {pfet.sym} 1000 2600 0 0 {name=NPS1_6 model=pmos_lvt l=40n nfin=24}
C {lab_pin.sym} 1020 2630 0 0 {name=l1021 sig_type=std_logic lab=ps1}
C {lab_pin.sym} 980 2600 0 0 {name=l1022 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1020 2570 0 0 {name=l1023 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 2600 0 0 {name=l1024 sig_type=std_logic lab=VDD}
C {pfet.sym} 1200 2600 0 0 {name=NPS1_7 model=pmos_lvt l=40n nfin=24}
C {lab_pin.sym} 1220 2630 0 0 {name=l1025 sig_type=std_logic lab=ps1}
C {lab_pin.sym} 1180 2600 0 0 {name=l1026 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1220 2570 0 0 {name=l1027 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 2600 0 0 {name=l1028 sig_type=std_logic lab=VDD}
C {pfet.sym} 1400 2600 0 0 {name=NPS1_8 model=pmos_lvt l=40n nfin=24}
C {lab_pin.sym} 1420 2630 0 0 {name=l1029 sig_type=std_logic lab=ps1}
C {lab_pin.sym} 1380 2600 0 0 {name=l1030 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1420 2570 0 0 {name=l1031 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 2600 0 0 {name=l1032 sig_type=std_logic lab=VDD}
C {pfet.sym} 1600 2600 0 0 {name=NPS1_9 model=pmos_lvt l=40n nfin=24}
C {lab_pin.sym} 1620 2630 0 0 {name=l1033 sig_type=std_logic lab=ps1}
C {lab_pin.sym} 1580 2600 0 0 {name=l1034 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1620 2570 0 0 {name=l1035 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 2600 0 0 {name=l1036 sig_type=std_logic lab=VDD}
C {pfet.sym} 1800 2600 0 0 {name=NPS1_10 model=pmos_lvt l=40n nfin=24}
C {lab_pin.sym} 1820 2630 0 0 {name=l1037 sig_type=std_logic lab=ps1}
C {lab_pin.sym} 1780 2600 0 0 {name=l1038 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1820 2570 0 0 {name=l1039 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 2600 0 0 {name=l1040 sig_type=std_logic lab=VDD}
C {pfet.sym} 2000 2600 0 0 {name=NPS1_11 model=pmos_lvt l=40n nfin=24}
C {lab_pin.sym} 2020 2630 0 0 {name=l1041 sig_type=std_logic lab=ps1}
C {lab_pin.sym} 1980 2600 0 0 {name=l1042 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 2020 2570 0 0 {name=l1043 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 2600 0 0 {name=l1044 sig_type=std_logic lab=VDD}
C {pfet.sym} 0 200 0 0 {name=NPI1 model=pmos_lvt l=20n nfin=400}
C {lab_pin.sym} 20 230 0 0 {name=l5 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=n3}
C {lab_pin.sym} 20 170 0 0 {name=l7 sig_type=std_logic lab=ps1}
C {lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {min L, band 7 needs the speed; stays stronger than the starve device} 60 190 0 0 0.15 0.15 {}
C {nfet.sym} 0 400 0 0 {name=NNI1 model=nmos_lvt l=20n nfin=320}
C {lab_pin.sym} 20 370 0 0 {name=l9 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=n3}
C {lab_pin.sym} 20 430 0 0 {name=l11 sig_type=std_logic lab=ns1}
C {lab_pin.sym} 20 400 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {min L, band 7 needs the speed; stays stronger than the starve device} 60 390 0 0 0.15 0.15 {}
T {starve, mirrors the vi diode, 2x min L against flicker, 11 units of 24 fins, sized for the jitter row} -200 3140 0 0 0.15 0.15 {}
C {nfet.sym} 0 3200 0 0 {name=NNS1_1 model=nmos_lvt l=40n nfin=24}
C {lab_pin.sym} 20 3170 0 0 {name=l1045 sig_type=std_logic lab=ns1}
C {lab_pin.sym} -20 3200 0 0 {name=l1046 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 20 3230 0 0 {name=l1047 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3200 0 0 {name=l1048 sig_type=std_logic lab=VSS}
C {nfet.sym} 200 3200 0 0 {name=NNS1_2 model=nmos_lvt l=40n nfin=24}
C {lab_pin.sym} 220 3170 0 0 {name=l1049 sig_type=std_logic lab=ns1}
C {lab_pin.sym} 180 3200 0 0 {name=l1050 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 220 3230 0 0 {name=l1051 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 3200 0 0 {name=l1052 sig_type=std_logic lab=VSS}
C {nfet.sym} 400 3200 0 0 {name=NNS1_3 model=nmos_lvt l=40n nfin=24}
C {lab_pin.sym} 420 3170 0 0 {name=l1053 sig_type=std_logic lab=ns1}
C {lab_pin.sym} 380 3200 0 0 {name=l1054 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 420 3230 0 0 {name=l1055 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 3200 0 0 {name=l1056 sig_type=std_logic lab=VSS}
C {nfet.sym} 600 3200 0 0 {name=NNS1_4 model=nmos_lvt l=40n nfin=24}
C {lab_pin.sym} 620 3170 0 0 {name=l1057 sig_type=std_logic lab=ns1}
C {lab_pin.sym} 580 3200 0 0 {name=l1058 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 620 3230 0 0 {name=l1059 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 3200 0 0 {name=l1060 sig_type=std_logic lab=VSS}
C {nfet.sym} 800 3200 0 0 {name=NNS1_5 model=nmos_lvt l=40n nfin=24}
C {lab_pin.sym} 820 3170 0 0 {name=l1061 sig_type=std_logic lab=ns1}
C {lab_pin.sym} 780 3200 0 0 {name=l1062 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 820 3230 0 0 {name=l1063 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 3200 0 0 {name=l1064 sig_type=std_logic lab=VSS}
C {nfet.sym} 1000 3200 0 0 {name=NNS1_6 model=nmos_lvt l=40n nfin=24}
C {lab_pin.sym} 1020 3170 0 0 {name=l1065 sig_type=std_logic lab=ns1}
C {lab_pin.sym} 980 3200 0 0 {name=l1066 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 1020 3230 0 0 {name=l1067 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 3200 0 0 {name=l1068 sig_type=std_logic lab=VSS}
C {nfet.sym} 1200 3200 0 0 {name=NNS1_7 model=nmos_lvt l=40n nfin=24}
C {lab_pin.sym} 1220 3170 0 0 {name=l1069 sig_type=std_logic lab=ns1}
C {lab_pin.sym} 1180 3200 0 0 {name=l1070 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 1220 3230 0 0 {name=l1071 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 3200 0 0 {name=l1072 sig_type=std_logic lab=VSS}
C {nfet.sym} 1400 3200 0 0 {name=NNS1_8 model=nmos_lvt l=40n nfin=24}
C {lab_pin.sym} 1420 3170 0 0 {name=l1073 sig_type=std_logic lab=ns1}
C {lab_pin.sym} 1380 3200 0 0 {name=l1074 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 1420 3230 0 0 {name=l1075 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 3200 0 0 {name=l1076 sig_type=std_logic lab=VSS}
C {nfet.sym} 1600 3200 0 0 {name=NNS1_9 model=nmos_lvt l=40n nfin=24}
C {lab_pin.sym} 1620 3170 0 0 {name=l1077 sig_type=std_logic lab=ns1}
C {lab_pin.sym} 1580 3200 0 0 {name=l1078 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 1620 3230 0 0 {name=l1079 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 3200 0 0 {name=l1080 sig_type=std_logic lab=VSS}
C {nfet.sym} 1800 3200 0 0 {name=NNS1_10 model=nmos_lvt l=40n nfin=24}
C {lab_pin.sym} 1820 3170 0 0 {name=l1081 sig_type=std_logic lab=ns1}
C {lab_pin.sym} 1780 3200 0 0 {name=l1082 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 1820 3230 0 0 {name=l1083 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 3200 0 0 {name=l1084 sig_type=std_logic lab=VSS}
C {nfet.sym} 2000 3200 0 0 {name=NNS1_11 model=nmos_lvt l=40n nfin=24}
C {lab_pin.sym} 2020 3170 0 0 {name=l1085 sig_type=std_logic lab=ns1}
C {lab_pin.sym} 1980 3200 0 0 {name=l1086 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 2020 3230 0 0 {name=l1087 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 3200 0 0 {name=l1088 sig_type=std_logic lab=VSS}
C {capa.sym} 600 0 0 0 {name=C1F m=1 value="\{14f*cfactor\}"}
C {lab_pin.sym} 600 -30 0 0 {name=l17 sig_type=std_logic lab=n1}
C {lab_pin.sym} 600 30 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {fixed load, sets the top of band 7} 630 -10 0 0 0.15 0.15 {}
C {capa.sym} 600 200 0 0 {name=C1A m=1 value="\{17.72f*cfactor\}"}
C {lab_pin.sym} 600 170 0 0 {name=l19 sig_type=std_logic lab=n1}
C {lab_pin.sym} 600 230 0 0 {name=l20 sig_type=std_logic lab=xa1}
C {pfet.sym} 1000 200 0 0 {name=NPA1 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1020 230 0 0 {name=l21 sig_type=std_logic lab=xa1}
C {lab_pin.sym} 980 200 0 0 {name=l22 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1020 170 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 200 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {capa.sym} 600 400 0 0 {name=C1B m=1 value="\{37.12f*cfactor\}"}
C {lab_pin.sym} 600 370 0 0 {name=l25 sig_type=std_logic lab=n1}
C {lab_pin.sym} 600 430 0 0 {name=l26 sig_type=std_logic lab=yb1}
C {pfet.sym} 1000 400 0 0 {name=NPB1 model=pmos_lvt l=20n nfin=28}
C {lab_pin.sym} 1020 430 0 0 {name=l27 sig_type=std_logic lab=yb1}
C {lab_pin.sym} 980 400 0 0 {name=l28 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1020 370 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 400 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {capa.sym} 600 600 0 0 {name=C1C m=1 value="\{84.76f*cfactor\}"}
C {lab_pin.sym} 600 570 0 0 {name=l31 sig_type=std_logic lab=n1}
C {lab_pin.sym} 600 630 0 0 {name=l32 sig_type=std_logic lab=yc1}
C {pfet.sym} 1000 600 0 0 {name=NPC1 model=pmos_lvt l=20n nfin=80}
C {lab_pin.sym} 1020 630 0 0 {name=l33 sig_type=std_logic lab=yc1}
C {lab_pin.sym} 980 600 0 0 {name=l34 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1020 570 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 600 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {capa.sym} 600 800 0 0 {name=C1AB m=1 value="\{7.76f*cfactor\}"}
C {lab_pin.sym} 600 770 0 0 {name=l37 sig_type=std_logic lab=n1}
C {lab_pin.sym} 600 830 0 0 {name=l38 sig_type=std_logic lab=xab1}
C {pfet.sym} 1000 800 0 0 {name=NPAB1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1020 830 0 0 {name=l39 sig_type=std_logic lab=xab1}
C {lab_pin.sym} 980 800 0 0 {name=l40 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1020 770 0 0 {name=l41 sig_type=std_logic lab=yb1}
C {lab_pin.sym} 1020 800 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {capa.sym} 600 1000 0 0 {name=C1AC m=1 value="\{17.4f*cfactor\}"}
C {lab_pin.sym} 600 970 0 0 {name=l43 sig_type=std_logic lab=n1}
C {lab_pin.sym} 600 1030 0 0 {name=l44 sig_type=std_logic lab=xac1}
C {pfet.sym} 1000 1000 0 0 {name=NPAC1 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1020 1030 0 0 {name=l45 sig_type=std_logic lab=xac1}
C {lab_pin.sym} 980 1000 0 0 {name=l46 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1020 970 0 0 {name=l47 sig_type=std_logic lab=yc1}
C {lab_pin.sym} 1020 1000 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {capa.sym} 600 1200 0 0 {name=C1BC m=1 value="\{36.08f*cfactor\}"}
C {lab_pin.sym} 600 1170 0 0 {name=l49 sig_type=std_logic lab=n1}
C {lab_pin.sym} 600 1230 0 0 {name=l50 sig_type=std_logic lab=zbc1}
C {pfet.sym} 1000 1200 0 0 {name=NPBC1 model=pmos_lvt l=20n nfin=20}
C {lab_pin.sym} 1020 1230 0 0 {name=l51 sig_type=std_logic lab=zbc1}
C {lab_pin.sym} 980 1200 0 0 {name=l52 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1020 1170 0 0 {name=l53 sig_type=std_logic lab=yc1}
C {lab_pin.sym} 1020 1200 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {capa.sym} 600 1400 0 0 {name=C1ABC m=1 value="\{8f*cfactor\}"}
C {lab_pin.sym} 600 1370 0 0 {name=l55 sig_type=std_logic lab=n1}
C {lab_pin.sym} 600 1430 0 0 {name=l56 sig_type=std_logic lab=xabc1}
C {pfet.sym} 1000 1400 0 0 {name=NPABC1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1020 1430 0 0 {name=l57 sig_type=std_logic lab=xabc1}
C {lab_pin.sym} 980 1400 0 0 {name=l58 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1020 1370 0 0 {name=l59 sig_type=std_logic lab=zbc1}
C {lab_pin.sym} 1020 1400 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {band0 step, base load times r - 1 (r near 1.19, from the product with the trims of r = 1.15)} 630 190 0 0 0.15 0.15 {}
T {band1 step, base times r^2 - 1} 630 390 0 0 0.15 0.15 {}
T {band2 step, base times r^4 - 1} 630 590 0 0 0.15 0.15 {}
T {cross term (r - 1)(r^2 - 1), only with band0 and band1 low} 630 790 0 0 0.15 0.15 {}
T {cross term (r - 1)(r^4 - 1), only with band0 and band2 low} 630 990 0 0 0.15 0.15 {}
T {cross term (r^2 - 1)(r^4 - 1), only with band1 and band2 low} 630 1190 0 0 0.15 0.15 {}
T {cross term of all three} 630 1390 0 0 0.15 0.15 {}
T {switch to VDD, on when its bit is low; about one fin per 1.5 fF behind it} 1060 190 0 0 0.15 0.15 {}
T {series switches decode the code, so no logic sits beside the ring} 1060 590 0 0 0.15 0.15 {}
T {as stage 1, 11 units of 24 fins} -200 3740 0 0 0.15 0.15 {}
C {pfet.sym} 0 3800 0 0 {name=NPS2_1 model=pmos_lvt l=40n nfin=24}
C {lab_pin.sym} 20 3830 0 0 {name=l1089 sig_type=std_logic lab=ps2}
C {lab_pin.sym} -20 3800 0 0 {name=l1090 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 20 3770 0 0 {name=l1091 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3800 0 0 {name=l1092 sig_type=std_logic lab=VDD}
C {pfet.sym} 200 3800 0 0 {name=NPS2_2 model=pmos_lvt l=40n nfin=24}
C {lab_pin.sym} 220 3830 0 0 {name=l1093 sig_type=std_logic lab=ps2}
C {lab_pin.sym} 180 3800 0 0 {name=l1094 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 220 3770 0 0 {name=l1095 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 3800 0 0 {name=l1096 sig_type=std_logic lab=VDD}
C {pfet.sym} 400 3800 0 0 {name=NPS2_3 model=pmos_lvt l=40n nfin=24}
C {lab_pin.sym} 420 3830 0 0 {name=l1097 sig_type=std_logic lab=ps2}
C {lab_pin.sym} 380 3800 0 0 {name=l1098 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 420 3770 0 0 {name=l1099 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 3800 0 0 {name=l1100 sig_type=std_logic lab=VDD}
C {pfet.sym} 600 3800 0 0 {name=NPS2_4 model=pmos_lvt l=40n nfin=24}
C {lab_pin.sym} 620 3830 0 0 {name=l1101 sig_type=std_logic lab=ps2}
C {lab_pin.sym} 580 3800 0 0 {name=l1102 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 620 3770 0 0 {name=l1103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 3800 0 0 {name=l1104 sig_type=std_logic lab=VDD}
C {pfet.sym} 800 3800 0 0 {name=NPS2_5 model=pmos_lvt l=40n nfin=24}
C {lab_pin.sym} 820 3830 0 0 {name=l1105 sig_type=std_logic lab=ps2}
C {lab_pin.sym} 780 3800 0 0 {name=l1106 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 820 3770 0 0 {name=l1107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 3800 0 0 {name=l1108 sig_type=std_logic lab=VDD}
C {pfet.sym} 1000 3800 0 0 {name=NPS2_6 model=pmos_lvt l=40n nfin=24}
C {lab_pin.sym} 1020 3830 0 0 {name=l1109 sig_type=std_logic lab=ps2}
C {lab_pin.sym} 980 3800 0 0 {name=l1110 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1020 3770 0 0 {name=l1111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 3800 0 0 {name=l1112 sig_type=std_logic lab=VDD}
C {pfet.sym} 1200 3800 0 0 {name=NPS2_7 model=pmos_lvt l=40n nfin=24}
C {lab_pin.sym} 1220 3830 0 0 {name=l1113 sig_type=std_logic lab=ps2}
C {lab_pin.sym} 1180 3800 0 0 {name=l1114 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1220 3770 0 0 {name=l1115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 3800 0 0 {name=l1116 sig_type=std_logic lab=VDD}
C {pfet.sym} 1400 3800 0 0 {name=NPS2_8 model=pmos_lvt l=40n nfin=24}
C {lab_pin.sym} 1420 3830 0 0 {name=l1117 sig_type=std_logic lab=ps2}
C {lab_pin.sym} 1380 3800 0 0 {name=l1118 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1420 3770 0 0 {name=l1119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 3800 0 0 {name=l1120 sig_type=std_logic lab=VDD}
C {pfet.sym} 1600 3800 0 0 {name=NPS2_9 model=pmos_lvt l=40n nfin=24}
C {lab_pin.sym} 1620 3830 0 0 {name=l1121 sig_type=std_logic lab=ps2}
C {lab_pin.sym} 1580 3800 0 0 {name=l1122 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1620 3770 0 0 {name=l1123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 3800 0 0 {name=l1124 sig_type=std_logic lab=VDD}
C {pfet.sym} 1800 3800 0 0 {name=NPS2_10 model=pmos_lvt l=40n nfin=24}
C {lab_pin.sym} 1820 3830 0 0 {name=l1125 sig_type=std_logic lab=ps2}
C {lab_pin.sym} 1780 3800 0 0 {name=l1126 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1820 3770 0 0 {name=l1127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 3800 0 0 {name=l1128 sig_type=std_logic lab=VDD}
C {pfet.sym} 2000 3800 0 0 {name=NPS2_11 model=pmos_lvt l=40n nfin=24}
C {lab_pin.sym} 2020 3830 0 0 {name=l1129 sig_type=std_logic lab=ps2}
C {lab_pin.sym} 1980 3800 0 0 {name=l1130 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 2020 3770 0 0 {name=l1131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 3800 0 0 {name=l1132 sig_type=std_logic lab=VDD}
C {pfet.sym} 1500 200 0 0 {name=NPI2 model=pmos_lvt l=20n nfin=400}
C {lab_pin.sym} 1520 230 0 0 {name=l65 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1480 200 0 0 {name=l66 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1520 170 0 0 {name=l67 sig_type=std_logic lab=ps2}
C {lab_pin.sym} 1520 200 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {as stage 1} 1560 190 0 0 0.15 0.15 {}
C {nfet.sym} 1500 400 0 0 {name=NNI2 model=nmos_lvt l=20n nfin=320}
C {lab_pin.sym} 1520 370 0 0 {name=l69 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1480 400 0 0 {name=l70 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1520 430 0 0 {name=l71 sig_type=std_logic lab=ns2}
C {lab_pin.sym} 1520 400 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {as stage 1} 1560 390 0 0 0.15 0.15 {}
T {as stage 1, 11 units of 24 fins} -200 4340 0 0 0.15 0.15 {}
C {nfet.sym} 0 4400 0 0 {name=NNS2_1 model=nmos_lvt l=40n nfin=24}
C {lab_pin.sym} 20 4370 0 0 {name=l1133 sig_type=std_logic lab=ns2}
C {lab_pin.sym} -20 4400 0 0 {name=l1134 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 20 4430 0 0 {name=l1135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 4400 0 0 {name=l1136 sig_type=std_logic lab=VSS}
C {nfet.sym} 200 4400 0 0 {name=NNS2_2 model=nmos_lvt l=40n nfin=24}
C {lab_pin.sym} 220 4370 0 0 {name=l1137 sig_type=std_logic lab=ns2}
C {lab_pin.sym} 180 4400 0 0 {name=l1138 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 220 4430 0 0 {name=l1139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 4400 0 0 {name=l1140 sig_type=std_logic lab=VSS}
C {nfet.sym} 400 4400 0 0 {name=NNS2_3 model=nmos_lvt l=40n nfin=24}
C {lab_pin.sym} 420 4370 0 0 {name=l1141 sig_type=std_logic lab=ns2}
C {lab_pin.sym} 380 4400 0 0 {name=l1142 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 420 4430 0 0 {name=l1143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 4400 0 0 {name=l1144 sig_type=std_logic lab=VSS}
C {nfet.sym} 600 4400 0 0 {name=NNS2_4 model=nmos_lvt l=40n nfin=24}
C {lab_pin.sym} 620 4370 0 0 {name=l1145 sig_type=std_logic lab=ns2}
C {lab_pin.sym} 580 4400 0 0 {name=l1146 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 620 4430 0 0 {name=l1147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 4400 0 0 {name=l1148 sig_type=std_logic lab=VSS}
C {nfet.sym} 800 4400 0 0 {name=NNS2_5 model=nmos_lvt l=40n nfin=24}
C {lab_pin.sym} 820 4370 0 0 {name=l1149 sig_type=std_logic lab=ns2}
C {lab_pin.sym} 780 4400 0 0 {name=l1150 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 820 4430 0 0 {name=l1151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 4400 0 0 {name=l1152 sig_type=std_logic lab=VSS}
C {nfet.sym} 1000 4400 0 0 {name=NNS2_6 model=nmos_lvt l=40n nfin=24}
C {lab_pin.sym} 1020 4370 0 0 {name=l1153 sig_type=std_logic lab=ns2}
C {lab_pin.sym} 980 4400 0 0 {name=l1154 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 1020 4430 0 0 {name=l1155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 4400 0 0 {name=l1156 sig_type=std_logic lab=VSS}
C {nfet.sym} 1200 4400 0 0 {name=NNS2_7 model=nmos_lvt l=40n nfin=24}
C {lab_pin.sym} 1220 4370 0 0 {name=l1157 sig_type=std_logic lab=ns2}
C {lab_pin.sym} 1180 4400 0 0 {name=l1158 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 1220 4430 0 0 {name=l1159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 4400 0 0 {name=l1160 sig_type=std_logic lab=VSS}
C {nfet.sym} 1400 4400 0 0 {name=NNS2_8 model=nmos_lvt l=40n nfin=24}
C {lab_pin.sym} 1420 4370 0 0 {name=l1161 sig_type=std_logic lab=ns2}
C {lab_pin.sym} 1380 4400 0 0 {name=l1162 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 1420 4430 0 0 {name=l1163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 4400 0 0 {name=l1164 sig_type=std_logic lab=VSS}
C {nfet.sym} 1600 4400 0 0 {name=NNS2_9 model=nmos_lvt l=40n nfin=24}
C {lab_pin.sym} 1620 4370 0 0 {name=l1165 sig_type=std_logic lab=ns2}
C {lab_pin.sym} 1580 4400 0 0 {name=l1166 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 1620 4430 0 0 {name=l1167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 4400 0 0 {name=l1168 sig_type=std_logic lab=VSS}
C {nfet.sym} 1800 4400 0 0 {name=NNS2_10 model=nmos_lvt l=40n nfin=24}
C {lab_pin.sym} 1820 4370 0 0 {name=l1169 sig_type=std_logic lab=ns2}
C {lab_pin.sym} 1780 4400 0 0 {name=l1170 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 1820 4430 0 0 {name=l1171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 4400 0 0 {name=l1172 sig_type=std_logic lab=VSS}
C {nfet.sym} 2000 4400 0 0 {name=NNS2_11 model=nmos_lvt l=40n nfin=24}
C {lab_pin.sym} 2020 4370 0 0 {name=l1173 sig_type=std_logic lab=ns2}
C {lab_pin.sym} 1980 4400 0 0 {name=l1174 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 2020 4430 0 0 {name=l1175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 4400 0 0 {name=l1176 sig_type=std_logic lab=VSS}
C {capa.sym} 2100 0 0 0 {name=C2F m=1 value="\{14f*cfactor\}"}
C {lab_pin.sym} 2100 -30 0 0 {name=l77 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2100 30 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {as stage 1} 2130 -10 0 0 0.15 0.15 {}
C {capa.sym} 2100 200 0 0 {name=C2A m=1 value="\{17.72f*cfactor\}"}
C {lab_pin.sym} 2100 170 0 0 {name=l79 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2100 230 0 0 {name=l80 sig_type=std_logic lab=xa2}
C {pfet.sym} 2500 200 0 0 {name=NPA2 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2520 230 0 0 {name=l81 sig_type=std_logic lab=xa2}
C {lab_pin.sym} 2480 200 0 0 {name=l82 sig_type=std_logic lab=band0}
C {lab_pin.sym} 2520 170 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 200 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {capa.sym} 2100 400 0 0 {name=C2B m=1 value="\{37.12f*cfactor\}"}
C {lab_pin.sym} 2100 370 0 0 {name=l85 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2100 430 0 0 {name=l86 sig_type=std_logic lab=yb2}
C {pfet.sym} 2500 400 0 0 {name=NPB2 model=pmos_lvt l=20n nfin=28}
C {lab_pin.sym} 2520 430 0 0 {name=l87 sig_type=std_logic lab=yb2}
C {lab_pin.sym} 2480 400 0 0 {name=l88 sig_type=std_logic lab=band1}
C {lab_pin.sym} 2520 370 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 400 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {capa.sym} 2100 600 0 0 {name=C2C m=1 value="\{84.76f*cfactor\}"}
C {lab_pin.sym} 2100 570 0 0 {name=l91 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2100 630 0 0 {name=l92 sig_type=std_logic lab=yc2}
C {pfet.sym} 2500 600 0 0 {name=NPC2 model=pmos_lvt l=20n nfin=80}
C {lab_pin.sym} 2520 630 0 0 {name=l93 sig_type=std_logic lab=yc2}
C {lab_pin.sym} 2480 600 0 0 {name=l94 sig_type=std_logic lab=band2}
C {lab_pin.sym} 2520 570 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 600 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {capa.sym} 2100 800 0 0 {name=C2AB m=1 value="\{7.76f*cfactor\}"}
C {lab_pin.sym} 2100 770 0 0 {name=l97 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2100 830 0 0 {name=l98 sig_type=std_logic lab=xab2}
C {pfet.sym} 2500 800 0 0 {name=NPAB2 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2520 830 0 0 {name=l99 sig_type=std_logic lab=xab2}
C {lab_pin.sym} 2480 800 0 0 {name=l100 sig_type=std_logic lab=band0}
C {lab_pin.sym} 2520 770 0 0 {name=l101 sig_type=std_logic lab=yb2}
C {lab_pin.sym} 2520 800 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {capa.sym} 2100 1000 0 0 {name=C2AC m=1 value="\{17.4f*cfactor\}"}
C {lab_pin.sym} 2100 970 0 0 {name=l103 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2100 1030 0 0 {name=l104 sig_type=std_logic lab=xac2}
C {pfet.sym} 2500 1000 0 0 {name=NPAC2 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2520 1030 0 0 {name=l105 sig_type=std_logic lab=xac2}
C {lab_pin.sym} 2480 1000 0 0 {name=l106 sig_type=std_logic lab=band0}
C {lab_pin.sym} 2520 970 0 0 {name=l107 sig_type=std_logic lab=yc2}
C {lab_pin.sym} 2520 1000 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {capa.sym} 2100 1200 0 0 {name=C2BC m=1 value="\{36.08f*cfactor\}"}
C {lab_pin.sym} 2100 1170 0 0 {name=l109 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2100 1230 0 0 {name=l110 sig_type=std_logic lab=zbc2}
C {pfet.sym} 2500 1200 0 0 {name=NPBC2 model=pmos_lvt l=20n nfin=20}
C {lab_pin.sym} 2520 1230 0 0 {name=l111 sig_type=std_logic lab=zbc2}
C {lab_pin.sym} 2480 1200 0 0 {name=l112 sig_type=std_logic lab=band1}
C {lab_pin.sym} 2520 1170 0 0 {name=l113 sig_type=std_logic lab=yc2}
C {lab_pin.sym} 2520 1200 0 0 {name=l114 sig_type=std_logic lab=VDD}
C {capa.sym} 2100 1400 0 0 {name=C2ABC m=1 value="\{8f*cfactor\}"}
C {lab_pin.sym} 2100 1370 0 0 {name=l115 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2100 1430 0 0 {name=l116 sig_type=std_logic lab=xabc2}
C {pfet.sym} 2500 1400 0 0 {name=NPABC2 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2520 1430 0 0 {name=l117 sig_type=std_logic lab=xabc2}
C {lab_pin.sym} 2480 1400 0 0 {name=l118 sig_type=std_logic lab=band0}
C {lab_pin.sym} 2520 1370 0 0 {name=l119 sig_type=std_logic lab=zbc2}
C {lab_pin.sym} 2520 1400 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {bank and switches as stage 1} 2560 190 0 0 0.15 0.15 {}
T {as stage 1, 11 units of 24 fins} -200 4940 0 0 0.15 0.15 {}
C {pfet.sym} 0 5000 0 0 {name=NPS3_1 model=pmos_lvt l=40n nfin=24}
C {lab_pin.sym} 20 5030 0 0 {name=l1177 sig_type=std_logic lab=ps3}
C {lab_pin.sym} -20 5000 0 0 {name=l1178 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 20 4970 0 0 {name=l1179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 5000 0 0 {name=l1180 sig_type=std_logic lab=VDD}
C {pfet.sym} 200 5000 0 0 {name=NPS3_2 model=pmos_lvt l=40n nfin=24}
C {lab_pin.sym} 220 5030 0 0 {name=l1181 sig_type=std_logic lab=ps3}
C {lab_pin.sym} 180 5000 0 0 {name=l1182 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 220 4970 0 0 {name=l1183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 5000 0 0 {name=l1184 sig_type=std_logic lab=VDD}
C {pfet.sym} 400 5000 0 0 {name=NPS3_3 model=pmos_lvt l=40n nfin=24}
C {lab_pin.sym} 420 5030 0 0 {name=l1185 sig_type=std_logic lab=ps3}
C {lab_pin.sym} 380 5000 0 0 {name=l1186 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 420 4970 0 0 {name=l1187 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 5000 0 0 {name=l1188 sig_type=std_logic lab=VDD}
C {pfet.sym} 600 5000 0 0 {name=NPS3_4 model=pmos_lvt l=40n nfin=24}
C {lab_pin.sym} 620 5030 0 0 {name=l1189 sig_type=std_logic lab=ps3}
C {lab_pin.sym} 580 5000 0 0 {name=l1190 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 620 4970 0 0 {name=l1191 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 5000 0 0 {name=l1192 sig_type=std_logic lab=VDD}
C {pfet.sym} 800 5000 0 0 {name=NPS3_5 model=pmos_lvt l=40n nfin=24}
C {lab_pin.sym} 820 5030 0 0 {name=l1193 sig_type=std_logic lab=ps3}
C {lab_pin.sym} 780 5000 0 0 {name=l1194 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 820 4970 0 0 {name=l1195 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 5000 0 0 {name=l1196 sig_type=std_logic lab=VDD}
C {pfet.sym} 1000 5000 0 0 {name=NPS3_6 model=pmos_lvt l=40n nfin=24}
C {lab_pin.sym} 1020 5030 0 0 {name=l1197 sig_type=std_logic lab=ps3}
C {lab_pin.sym} 980 5000 0 0 {name=l1198 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1020 4970 0 0 {name=l1199 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 5000 0 0 {name=l1200 sig_type=std_logic lab=VDD}
C {pfet.sym} 1200 5000 0 0 {name=NPS3_7 model=pmos_lvt l=40n nfin=24}
C {lab_pin.sym} 1220 5030 0 0 {name=l1201 sig_type=std_logic lab=ps3}
C {lab_pin.sym} 1180 5000 0 0 {name=l1202 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1220 4970 0 0 {name=l1203 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 5000 0 0 {name=l1204 sig_type=std_logic lab=VDD}
C {pfet.sym} 1400 5000 0 0 {name=NPS3_8 model=pmos_lvt l=40n nfin=24}
C {lab_pin.sym} 1420 5030 0 0 {name=l1205 sig_type=std_logic lab=ps3}
C {lab_pin.sym} 1380 5000 0 0 {name=l1206 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1420 4970 0 0 {name=l1207 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 5000 0 0 {name=l1208 sig_type=std_logic lab=VDD}
C {pfet.sym} 1600 5000 0 0 {name=NPS3_9 model=pmos_lvt l=40n nfin=24}
C {lab_pin.sym} 1620 5030 0 0 {name=l1209 sig_type=std_logic lab=ps3}
C {lab_pin.sym} 1580 5000 0 0 {name=l1210 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1620 4970 0 0 {name=l1211 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 5000 0 0 {name=l1212 sig_type=std_logic lab=VDD}
C {pfet.sym} 1800 5000 0 0 {name=NPS3_10 model=pmos_lvt l=40n nfin=24}
C {lab_pin.sym} 1820 5030 0 0 {name=l1213 sig_type=std_logic lab=ps3}
C {lab_pin.sym} 1780 5000 0 0 {name=l1214 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1820 4970 0 0 {name=l1215 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 5000 0 0 {name=l1216 sig_type=std_logic lab=VDD}
C {pfet.sym} 2000 5000 0 0 {name=NPS3_11 model=pmos_lvt l=40n nfin=24}
C {lab_pin.sym} 2020 5030 0 0 {name=l1217 sig_type=std_logic lab=ps3}
C {lab_pin.sym} 1980 5000 0 0 {name=l1218 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 2020 4970 0 0 {name=l1219 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 5000 0 0 {name=l1220 sig_type=std_logic lab=VDD}
C {pfet.sym} 3000 200 0 0 {name=NPI3 model=pmos_lvt l=20n nfin=400}
C {lab_pin.sym} 3020 230 0 0 {name=l125 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2980 200 0 0 {name=l126 sig_type=std_logic lab=n2}
C {lab_pin.sym} 3020 170 0 0 {name=l127 sig_type=std_logic lab=ps3}
C {lab_pin.sym} 3020 200 0 0 {name=l128 sig_type=std_logic lab=VDD}
T {as stage 1} 3060 190 0 0 0.15 0.15 {}
C {nfet.sym} 3000 400 0 0 {name=NNI3 model=nmos_lvt l=20n nfin=320}
C {lab_pin.sym} 3020 370 0 0 {name=l129 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2980 400 0 0 {name=l130 sig_type=std_logic lab=n2}
C {lab_pin.sym} 3020 430 0 0 {name=l131 sig_type=std_logic lab=ns3}
C {lab_pin.sym} 3020 400 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {as stage 1} 3060 390 0 0 0.15 0.15 {}
T {as stage 1, 11 units of 24 fins} -200 5540 0 0 0.15 0.15 {}
C {nfet.sym} 0 5600 0 0 {name=NNS3_1 model=nmos_lvt l=40n nfin=24}
C {lab_pin.sym} 20 5570 0 0 {name=l1221 sig_type=std_logic lab=ns3}
C {lab_pin.sym} -20 5600 0 0 {name=l1222 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 20 5630 0 0 {name=l1223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 5600 0 0 {name=l1224 sig_type=std_logic lab=VSS}
C {nfet.sym} 200 5600 0 0 {name=NNS3_2 model=nmos_lvt l=40n nfin=24}
C {lab_pin.sym} 220 5570 0 0 {name=l1225 sig_type=std_logic lab=ns3}
C {lab_pin.sym} 180 5600 0 0 {name=l1226 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 220 5630 0 0 {name=l1227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 5600 0 0 {name=l1228 sig_type=std_logic lab=VSS}
C {nfet.sym} 400 5600 0 0 {name=NNS3_3 model=nmos_lvt l=40n nfin=24}
C {lab_pin.sym} 420 5570 0 0 {name=l1229 sig_type=std_logic lab=ns3}
C {lab_pin.sym} 380 5600 0 0 {name=l1230 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 420 5630 0 0 {name=l1231 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 5600 0 0 {name=l1232 sig_type=std_logic lab=VSS}
C {nfet.sym} 600 5600 0 0 {name=NNS3_4 model=nmos_lvt l=40n nfin=24}
C {lab_pin.sym} 620 5570 0 0 {name=l1233 sig_type=std_logic lab=ns3}
C {lab_pin.sym} 580 5600 0 0 {name=l1234 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 620 5630 0 0 {name=l1235 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 5600 0 0 {name=l1236 sig_type=std_logic lab=VSS}
C {nfet.sym} 800 5600 0 0 {name=NNS3_5 model=nmos_lvt l=40n nfin=24}
C {lab_pin.sym} 820 5570 0 0 {name=l1237 sig_type=std_logic lab=ns3}
C {lab_pin.sym} 780 5600 0 0 {name=l1238 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 820 5630 0 0 {name=l1239 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 5600 0 0 {name=l1240 sig_type=std_logic lab=VSS}
C {nfet.sym} 1000 5600 0 0 {name=NNS3_6 model=nmos_lvt l=40n nfin=24}
C {lab_pin.sym} 1020 5570 0 0 {name=l1241 sig_type=std_logic lab=ns3}
C {lab_pin.sym} 980 5600 0 0 {name=l1242 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 1020 5630 0 0 {name=l1243 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 5600 0 0 {name=l1244 sig_type=std_logic lab=VSS}
C {nfet.sym} 1200 5600 0 0 {name=NNS3_7 model=nmos_lvt l=40n nfin=24}
C {lab_pin.sym} 1220 5570 0 0 {name=l1245 sig_type=std_logic lab=ns3}
C {lab_pin.sym} 1180 5600 0 0 {name=l1246 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 1220 5630 0 0 {name=l1247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 5600 0 0 {name=l1248 sig_type=std_logic lab=VSS}
C {nfet.sym} 1400 5600 0 0 {name=NNS3_8 model=nmos_lvt l=40n nfin=24}
C {lab_pin.sym} 1420 5570 0 0 {name=l1249 sig_type=std_logic lab=ns3}
C {lab_pin.sym} 1380 5600 0 0 {name=l1250 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 1420 5630 0 0 {name=l1251 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 5600 0 0 {name=l1252 sig_type=std_logic lab=VSS}
C {nfet.sym} 1600 5600 0 0 {name=NNS3_9 model=nmos_lvt l=40n nfin=24}
C {lab_pin.sym} 1620 5570 0 0 {name=l1253 sig_type=std_logic lab=ns3}
C {lab_pin.sym} 1580 5600 0 0 {name=l1254 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 1620 5630 0 0 {name=l1255 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 5600 0 0 {name=l1256 sig_type=std_logic lab=VSS}
C {nfet.sym} 1800 5600 0 0 {name=NNS3_10 model=nmos_lvt l=40n nfin=24}
C {lab_pin.sym} 1820 5570 0 0 {name=l1257 sig_type=std_logic lab=ns3}
C {lab_pin.sym} 1780 5600 0 0 {name=l1258 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 1820 5630 0 0 {name=l1259 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 5600 0 0 {name=l1260 sig_type=std_logic lab=VSS}
C {nfet.sym} 2000 5600 0 0 {name=NNS3_11 model=nmos_lvt l=40n nfin=24}
C {lab_pin.sym} 2020 5570 0 0 {name=l1261 sig_type=std_logic lab=ns3}
C {lab_pin.sym} 1980 5600 0 0 {name=l1262 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 2020 5630 0 0 {name=l1263 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 5600 0 0 {name=l1264 sig_type=std_logic lab=VSS}
C {capa.sym} 3600 0 0 0 {name=C3F m=1 value="\{14f*cfactor\}"}
C {lab_pin.sym} 3600 -30 0 0 {name=l137 sig_type=std_logic lab=n3}
C {lab_pin.sym} 3600 30 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {as stage 1} 3630 -10 0 0 0.15 0.15 {}
C {capa.sym} 3600 200 0 0 {name=C3A m=1 value="\{17.72f*cfactor\}"}
C {lab_pin.sym} 3600 170 0 0 {name=l139 sig_type=std_logic lab=n3}
C {lab_pin.sym} 3600 230 0 0 {name=l140 sig_type=std_logic lab=xa3}
C {pfet.sym} 4000 200 0 0 {name=NPA3 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 4020 230 0 0 {name=l141 sig_type=std_logic lab=xa3}
C {lab_pin.sym} 3980 200 0 0 {name=l142 sig_type=std_logic lab=band0}
C {lab_pin.sym} 4020 170 0 0 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4020 200 0 0 {name=l144 sig_type=std_logic lab=VDD}
C {capa.sym} 3600 400 0 0 {name=C3B m=1 value="\{37.12f*cfactor\}"}
C {lab_pin.sym} 3600 370 0 0 {name=l145 sig_type=std_logic lab=n3}
C {lab_pin.sym} 3600 430 0 0 {name=l146 sig_type=std_logic lab=yb3}
C {pfet.sym} 4000 400 0 0 {name=NPB3 model=pmos_lvt l=20n nfin=28}
C {lab_pin.sym} 4020 430 0 0 {name=l147 sig_type=std_logic lab=yb3}
C {lab_pin.sym} 3980 400 0 0 {name=l148 sig_type=std_logic lab=band1}
C {lab_pin.sym} 4020 370 0 0 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4020 400 0 0 {name=l150 sig_type=std_logic lab=VDD}
C {capa.sym} 3600 600 0 0 {name=C3C m=1 value="\{84.76f*cfactor\}"}
C {lab_pin.sym} 3600 570 0 0 {name=l151 sig_type=std_logic lab=n3}
C {lab_pin.sym} 3600 630 0 0 {name=l152 sig_type=std_logic lab=yc3}
C {pfet.sym} 4000 600 0 0 {name=NPC3 model=pmos_lvt l=20n nfin=80}
C {lab_pin.sym} 4020 630 0 0 {name=l153 sig_type=std_logic lab=yc3}
C {lab_pin.sym} 3980 600 0 0 {name=l154 sig_type=std_logic lab=band2}
C {lab_pin.sym} 4020 570 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4020 600 0 0 {name=l156 sig_type=std_logic lab=VDD}
C {capa.sym} 3600 800 0 0 {name=C3AB m=1 value="\{7.76f*cfactor\}"}
C {lab_pin.sym} 3600 770 0 0 {name=l157 sig_type=std_logic lab=n3}
C {lab_pin.sym} 3600 830 0 0 {name=l158 sig_type=std_logic lab=xab3}
C {pfet.sym} 4000 800 0 0 {name=NPAB3 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 4020 830 0 0 {name=l159 sig_type=std_logic lab=xab3}
C {lab_pin.sym} 3980 800 0 0 {name=l160 sig_type=std_logic lab=band0}
C {lab_pin.sym} 4020 770 0 0 {name=l161 sig_type=std_logic lab=yb3}
C {lab_pin.sym} 4020 800 0 0 {name=l162 sig_type=std_logic lab=VDD}
C {capa.sym} 3600 1000 0 0 {name=C3AC m=1 value="\{17.4f*cfactor\}"}
C {lab_pin.sym} 3600 970 0 0 {name=l163 sig_type=std_logic lab=n3}
C {lab_pin.sym} 3600 1030 0 0 {name=l164 sig_type=std_logic lab=xac3}
C {pfet.sym} 4000 1000 0 0 {name=NPAC3 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 4020 1030 0 0 {name=l165 sig_type=std_logic lab=xac3}
C {lab_pin.sym} 3980 1000 0 0 {name=l166 sig_type=std_logic lab=band0}
C {lab_pin.sym} 4020 970 0 0 {name=l167 sig_type=std_logic lab=yc3}
C {lab_pin.sym} 4020 1000 0 0 {name=l168 sig_type=std_logic lab=VDD}
C {capa.sym} 3600 1200 0 0 {name=C3BC m=1 value="\{36.08f*cfactor\}"}
C {lab_pin.sym} 3600 1170 0 0 {name=l169 sig_type=std_logic lab=n3}
C {lab_pin.sym} 3600 1230 0 0 {name=l170 sig_type=std_logic lab=zbc3}
C {pfet.sym} 4000 1200 0 0 {name=NPBC3 model=pmos_lvt l=20n nfin=20}
C {lab_pin.sym} 4020 1230 0 0 {name=l171 sig_type=std_logic lab=zbc3}
C {lab_pin.sym} 3980 1200 0 0 {name=l172 sig_type=std_logic lab=band1}
C {lab_pin.sym} 4020 1170 0 0 {name=l173 sig_type=std_logic lab=yc3}
C {lab_pin.sym} 4020 1200 0 0 {name=l174 sig_type=std_logic lab=VDD}
C {capa.sym} 3600 1400 0 0 {name=C3ABC m=1 value="\{8f*cfactor\}"}
C {lab_pin.sym} 3600 1370 0 0 {name=l175 sig_type=std_logic lab=n3}
C {lab_pin.sym} 3600 1430 0 0 {name=l176 sig_type=std_logic lab=xabc3}
C {pfet.sym} 4000 1400 0 0 {name=NPABC3 model=pmos_lvt l=20n nfin=4}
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

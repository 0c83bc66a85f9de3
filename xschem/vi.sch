v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -400 60 0 0 {name=p2 lab=vbn}
C {opin.sym} -400 120 0 0 {name=p3 lab=vpr}
C {opin.sym} -400 180 0 0 {name=p4 lab=vnr}
C {iopin.sym} -400 240 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 300 0 0 {name=p6 lab=VSS}
T {fixed share, 24 times a 2-fin bias mirror, 6 units of 8 fins} -200 940 0 0 0.15 0.15 {}
C {nfet.sym} 0 1000 0 0 {name=NNF_1 model=nmos_lvt l=60n nfin=8}
C {lab_pin.sym} 20 970 0 0 {name=l1001 sig_type=std_logic lab=vpr}
C {lab_pin.sym} -20 1000 0 0 {name=l1002 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1030 0 0 {name=l1003 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=l1004 sig_type=std_logic lab=VSS}
C {nfet.sym} 200 1000 0 0 {name=NNF_2 model=nmos_lvt l=60n nfin=8}
C {lab_pin.sym} 220 970 0 0 {name=l1005 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 180 1000 0 0 {name=l1006 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 1030 0 0 {name=l1007 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1000 0 0 {name=l1008 sig_type=std_logic lab=VSS}
C {nfet.sym} 400 1000 0 0 {name=NNF_3 model=nmos_lvt l=60n nfin=8}
C {lab_pin.sym} 420 970 0 0 {name=l1009 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 380 1000 0 0 {name=l1010 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 1030 0 0 {name=l1011 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1000 0 0 {name=l1012 sig_type=std_logic lab=VSS}
C {nfet.sym} 600 1000 0 0 {name=NNF_4 model=nmos_lvt l=60n nfin=8}
C {lab_pin.sym} 620 970 0 0 {name=l1013 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 580 1000 0 0 {name=l1014 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 1030 0 0 {name=l1015 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1000 0 0 {name=l1016 sig_type=std_logic lab=VSS}
C {nfet.sym} 800 1000 0 0 {name=NNF_5 model=nmos_lvt l=60n nfin=8}
C {lab_pin.sym} 820 970 0 0 {name=l1017 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 780 1000 0 0 {name=l1018 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 1030 0 0 {name=l1019 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1000 0 0 {name=l1020 sig_type=std_logic lab=VSS}
C {nfet.sym} 1000 1000 0 0 {name=NNF_6 model=nmos_lvt l=60n nfin=8}
C {lab_pin.sym} 1020 970 0 0 {name=l1021 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 980 1000 0 0 {name=l1022 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 1030 0 0 {name=l1023 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1000 0 0 {name=l1024 sig_type=std_logic lab=VSS}
C {res.sym} -100 600 0 0 {name=RFIX m=1 value="\{1.25k*rfactor\}"}
C {lab_pin.sym} -100 570 0 0 {name=l5 sig_type=std_logic lab=vpr}
C {lab_pin.sym} -100 630 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {fixed share, same R kind as RDEG so the tuning ratio ignores rfactor} -70 590 0 0 0.15 0.15 {}
T {vctrl share, low VT so it conducts at 0.2 V, long L for flicker, 12 units of 16 fins} -200 1540 0 0 0.15 0.15 {}
C {nfet.sym} 0 1600 0 0 {name=NNC_1 model=nmos_slvt l=80n nfin=16}
C {lab_pin.sym} 20 1570 0 0 {name=l1025 sig_type=std_logic lab=vpr}
C {lab_pin.sym} -20 1600 0 0 {name=l1026 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 20 1630 0 0 {name=l1027 sig_type=std_logic lab=vdeg}
C {lab_pin.sym} 20 1600 0 0 {name=l1028 sig_type=std_logic lab=VSS}
C {nfet.sym} 200 1600 0 0 {name=NNC_2 model=nmos_slvt l=80n nfin=16}
C {lab_pin.sym} 220 1570 0 0 {name=l1029 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 180 1600 0 0 {name=l1030 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 220 1630 0 0 {name=l1031 sig_type=std_logic lab=vdeg}
C {lab_pin.sym} 220 1600 0 0 {name=l1032 sig_type=std_logic lab=VSS}
C {nfet.sym} 400 1600 0 0 {name=NNC_3 model=nmos_slvt l=80n nfin=16}
C {lab_pin.sym} 420 1570 0 0 {name=l1033 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 380 1600 0 0 {name=l1034 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 420 1630 0 0 {name=l1035 sig_type=std_logic lab=vdeg}
C {lab_pin.sym} 420 1600 0 0 {name=l1036 sig_type=std_logic lab=VSS}
C {nfet.sym} 600 1600 0 0 {name=NNC_4 model=nmos_slvt l=80n nfin=16}
C {lab_pin.sym} 620 1570 0 0 {name=l1037 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 580 1600 0 0 {name=l1038 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 620 1630 0 0 {name=l1039 sig_type=std_logic lab=vdeg}
C {lab_pin.sym} 620 1600 0 0 {name=l1040 sig_type=std_logic lab=VSS}
C {nfet.sym} 800 1600 0 0 {name=NNC_5 model=nmos_slvt l=80n nfin=16}
C {lab_pin.sym} 820 1570 0 0 {name=l1041 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 780 1600 0 0 {name=l1042 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 820 1630 0 0 {name=l1043 sig_type=std_logic lab=vdeg}
C {lab_pin.sym} 820 1600 0 0 {name=l1044 sig_type=std_logic lab=VSS}
C {nfet.sym} 1000 1600 0 0 {name=NNC_6 model=nmos_slvt l=80n nfin=16}
C {lab_pin.sym} 1020 1570 0 0 {name=l1045 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 980 1600 0 0 {name=l1046 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1020 1630 0 0 {name=l1047 sig_type=std_logic lab=vdeg}
C {lab_pin.sym} 1020 1600 0 0 {name=l1048 sig_type=std_logic lab=VSS}
C {nfet.sym} 1200 1600 0 0 {name=NNC_7 model=nmos_slvt l=80n nfin=16}
C {lab_pin.sym} 1220 1570 0 0 {name=l1049 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1180 1600 0 0 {name=l1050 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1220 1630 0 0 {name=l1051 sig_type=std_logic lab=vdeg}
C {lab_pin.sym} 1220 1600 0 0 {name=l1052 sig_type=std_logic lab=VSS}
C {nfet.sym} 1400 1600 0 0 {name=NNC_8 model=nmos_slvt l=80n nfin=16}
C {lab_pin.sym} 1420 1570 0 0 {name=l1053 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1380 1600 0 0 {name=l1054 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1420 1630 0 0 {name=l1055 sig_type=std_logic lab=vdeg}
C {lab_pin.sym} 1420 1600 0 0 {name=l1056 sig_type=std_logic lab=VSS}
C {nfet.sym} 1600 1600 0 0 {name=NNC_9 model=nmos_slvt l=80n nfin=16}
C {lab_pin.sym} 1620 1570 0 0 {name=l1057 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1580 1600 0 0 {name=l1058 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1620 1630 0 0 {name=l1059 sig_type=std_logic lab=vdeg}
C {lab_pin.sym} 1620 1600 0 0 {name=l1060 sig_type=std_logic lab=VSS}
C {nfet.sym} 1800 1600 0 0 {name=NNC_10 model=nmos_slvt l=80n nfin=16}
C {lab_pin.sym} 1820 1570 0 0 {name=l1061 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1780 1600 0 0 {name=l1062 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1820 1630 0 0 {name=l1063 sig_type=std_logic lab=vdeg}
C {lab_pin.sym} 1820 1600 0 0 {name=l1064 sig_type=std_logic lab=VSS}
C {nfet.sym} 2000 1600 0 0 {name=NNC_11 model=nmos_slvt l=80n nfin=16}
C {lab_pin.sym} 2020 1570 0 0 {name=l1065 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1980 1600 0 0 {name=l1066 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 2020 1630 0 0 {name=l1067 sig_type=std_logic lab=vdeg}
C {lab_pin.sym} 2020 1600 0 0 {name=l1068 sig_type=std_logic lab=VSS}
C {nfet.sym} 2200 1600 0 0 {name=NNC_12 model=nmos_slvt l=80n nfin=16}
C {lab_pin.sym} 2220 1570 0 0 {name=l1069 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 2180 1600 0 0 {name=l1070 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 2220 1630 0 0 {name=l1071 sig_type=std_logic lab=vdeg}
C {lab_pin.sym} 2220 1600 0 0 {name=l1072 sig_type=std_logic lab=VSS}
C {res.sym} 320 600 0 0 {name=RDEG m=1 value="\{0.6667k*rfactor\}"}
C {lab_pin.sym} 320 570 0 0 {name=l11 sig_type=std_logic lab=vdeg}
C {lab_pin.sym} 320 630 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {degeneration, keeps the share linear in vctrl} 350 590 0 0 0.15 0.15 {}
T {diode, ring P starve mirrors it, 24 units of 8 fins} -200 2140 0 0 0.15 0.15 {}
C {pfet.sym} 0 2200 0 0 {name=NPD_1 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 20 2230 0 0 {name=l1073 sig_type=std_logic lab=vpr}
C {lab_pin.sym} -20 2200 0 0 {name=l1074 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 20 2170 0 0 {name=l1075 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2200 0 0 {name=l1076 sig_type=std_logic lab=VDD}
C {pfet.sym} 200 2200 0 0 {name=NPD_2 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 220 2230 0 0 {name=l1077 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 180 2200 0 0 {name=l1078 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 220 2170 0 0 {name=l1079 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 2200 0 0 {name=l1080 sig_type=std_logic lab=VDD}
C {pfet.sym} 400 2200 0 0 {name=NPD_3 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 420 2230 0 0 {name=l1081 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 380 2200 0 0 {name=l1082 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 420 2170 0 0 {name=l1083 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 2200 0 0 {name=l1084 sig_type=std_logic lab=VDD}
C {pfet.sym} 600 2200 0 0 {name=NPD_4 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 620 2230 0 0 {name=l1085 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 580 2200 0 0 {name=l1086 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 620 2170 0 0 {name=l1087 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 2200 0 0 {name=l1088 sig_type=std_logic lab=VDD}
C {pfet.sym} 800 2200 0 0 {name=NPD_5 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 820 2230 0 0 {name=l1089 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 780 2200 0 0 {name=l1090 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 820 2170 0 0 {name=l1091 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 2200 0 0 {name=l1092 sig_type=std_logic lab=VDD}
C {pfet.sym} 1000 2200 0 0 {name=NPD_6 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 1020 2230 0 0 {name=l1093 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 980 2200 0 0 {name=l1094 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1020 2170 0 0 {name=l1095 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 2200 0 0 {name=l1096 sig_type=std_logic lab=VDD}
C {pfet.sym} 1200 2200 0 0 {name=NPD_7 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 1220 2230 0 0 {name=l1097 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1180 2200 0 0 {name=l1098 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1220 2170 0 0 {name=l1099 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 2200 0 0 {name=l1100 sig_type=std_logic lab=VDD}
C {pfet.sym} 1400 2200 0 0 {name=NPD_8 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 1420 2230 0 0 {name=l1101 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1380 2200 0 0 {name=l1102 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1420 2170 0 0 {name=l1103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 2200 0 0 {name=l1104 sig_type=std_logic lab=VDD}
C {pfet.sym} 1600 2200 0 0 {name=NPD_9 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 1620 2230 0 0 {name=l1105 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1580 2200 0 0 {name=l1106 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1620 2170 0 0 {name=l1107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 2200 0 0 {name=l1108 sig_type=std_logic lab=VDD}
C {pfet.sym} 1800 2200 0 0 {name=NPD_10 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 1820 2230 0 0 {name=l1109 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1780 2200 0 0 {name=l1110 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1820 2170 0 0 {name=l1111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 2200 0 0 {name=l1112 sig_type=std_logic lab=VDD}
C {pfet.sym} 2000 2200 0 0 {name=NPD_11 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 2020 2230 0 0 {name=l1113 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1980 2200 0 0 {name=l1114 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 2020 2170 0 0 {name=l1115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 2200 0 0 {name=l1116 sig_type=std_logic lab=VDD}
C {pfet.sym} 2200 2200 0 0 {name=NPD_12 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 2220 2230 0 0 {name=l1117 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 2180 2200 0 0 {name=l1118 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 2220 2170 0 0 {name=l1119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 2200 0 0 {name=l1120 sig_type=std_logic lab=VDD}
C {pfet.sym} 2400 2200 0 0 {name=NPD_13 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 2420 2230 0 0 {name=l1121 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 2380 2200 0 0 {name=l1122 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 2420 2170 0 0 {name=l1123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 2200 0 0 {name=l1124 sig_type=std_logic lab=VDD}
C {pfet.sym} 2600 2200 0 0 {name=NPD_14 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 2620 2230 0 0 {name=l1125 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 2580 2200 0 0 {name=l1126 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 2620 2170 0 0 {name=l1127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 2200 0 0 {name=l1128 sig_type=std_logic lab=VDD}
C {pfet.sym} 2800 2200 0 0 {name=NPD_15 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 2820 2230 0 0 {name=l1129 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 2780 2200 0 0 {name=l1130 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 2820 2170 0 0 {name=l1131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 2200 0 0 {name=l1132 sig_type=std_logic lab=VDD}
C {pfet.sym} 3000 2200 0 0 {name=NPD_16 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 3020 2230 0 0 {name=l1133 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 2980 2200 0 0 {name=l1134 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 3020 2170 0 0 {name=l1135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 2200 0 0 {name=l1136 sig_type=std_logic lab=VDD}
C {pfet.sym} 0 2350 0 0 {name=NPD_17 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 20 2380 0 0 {name=l1137 sig_type=std_logic lab=vpr}
C {lab_pin.sym} -20 2350 0 0 {name=l1138 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 20 2320 0 0 {name=l1139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2350 0 0 {name=l1140 sig_type=std_logic lab=VDD}
C {pfet.sym} 200 2350 0 0 {name=NPD_18 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 220 2380 0 0 {name=l1141 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 180 2350 0 0 {name=l1142 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 220 2320 0 0 {name=l1143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 2350 0 0 {name=l1144 sig_type=std_logic lab=VDD}
C {pfet.sym} 400 2350 0 0 {name=NPD_19 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 420 2380 0 0 {name=l1145 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 380 2350 0 0 {name=l1146 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 420 2320 0 0 {name=l1147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 2350 0 0 {name=l1148 sig_type=std_logic lab=VDD}
C {pfet.sym} 600 2350 0 0 {name=NPD_20 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 620 2380 0 0 {name=l1149 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 580 2350 0 0 {name=l1150 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 620 2320 0 0 {name=l1151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 2350 0 0 {name=l1152 sig_type=std_logic lab=VDD}
C {pfet.sym} 800 2350 0 0 {name=NPD_21 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 820 2380 0 0 {name=l1153 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 780 2350 0 0 {name=l1154 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 820 2320 0 0 {name=l1155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 2350 0 0 {name=l1156 sig_type=std_logic lab=VDD}
C {pfet.sym} 1000 2350 0 0 {name=NPD_22 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 1020 2380 0 0 {name=l1157 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 980 2350 0 0 {name=l1158 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1020 2320 0 0 {name=l1159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 2350 0 0 {name=l1160 sig_type=std_logic lab=VDD}
C {pfet.sym} 1200 2350 0 0 {name=NPD_23 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 1220 2380 0 0 {name=l1161 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1180 2350 0 0 {name=l1162 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1220 2320 0 0 {name=l1163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 2350 0 0 {name=l1164 sig_type=std_logic lab=VDD}
C {pfet.sym} 1400 2350 0 0 {name=NPD_24 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 1420 2380 0 0 {name=l1165 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1380 2350 0 0 {name=l1166 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1420 2320 0 0 {name=l1167 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 2350 0 0 {name=l1168 sig_type=std_logic lab=VDD}
T {copies the sum to the N side, 24 units of 8 fins} -200 3040 0 0 0.15 0.15 {}
C {pfet.sym} 0 3100 0 0 {name=NPM_1 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 20 3130 0 0 {name=l1169 sig_type=std_logic lab=vnr}
C {lab_pin.sym} -20 3100 0 0 {name=l1170 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 20 3070 0 0 {name=l1171 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3100 0 0 {name=l1172 sig_type=std_logic lab=VDD}
C {pfet.sym} 200 3100 0 0 {name=NPM_2 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 220 3130 0 0 {name=l1173 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 180 3100 0 0 {name=l1174 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 220 3070 0 0 {name=l1175 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 3100 0 0 {name=l1176 sig_type=std_logic lab=VDD}
C {pfet.sym} 400 3100 0 0 {name=NPM_3 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 420 3130 0 0 {name=l1177 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 380 3100 0 0 {name=l1178 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 420 3070 0 0 {name=l1179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 3100 0 0 {name=l1180 sig_type=std_logic lab=VDD}
C {pfet.sym} 600 3100 0 0 {name=NPM_4 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 620 3130 0 0 {name=l1181 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 580 3100 0 0 {name=l1182 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 620 3070 0 0 {name=l1183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 3100 0 0 {name=l1184 sig_type=std_logic lab=VDD}
C {pfet.sym} 800 3100 0 0 {name=NPM_5 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 820 3130 0 0 {name=l1185 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 780 3100 0 0 {name=l1186 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 820 3070 0 0 {name=l1187 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 3100 0 0 {name=l1188 sig_type=std_logic lab=VDD}
C {pfet.sym} 1000 3100 0 0 {name=NPM_6 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 1020 3130 0 0 {name=l1189 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 980 3100 0 0 {name=l1190 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1020 3070 0 0 {name=l1191 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 3100 0 0 {name=l1192 sig_type=std_logic lab=VDD}
C {pfet.sym} 1200 3100 0 0 {name=NPM_7 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 1220 3130 0 0 {name=l1193 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 1180 3100 0 0 {name=l1194 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1220 3070 0 0 {name=l1195 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 3100 0 0 {name=l1196 sig_type=std_logic lab=VDD}
C {pfet.sym} 1400 3100 0 0 {name=NPM_8 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 1420 3130 0 0 {name=l1197 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 1380 3100 0 0 {name=l1198 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1420 3070 0 0 {name=l1199 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 3100 0 0 {name=l1200 sig_type=std_logic lab=VDD}
C {pfet.sym} 1600 3100 0 0 {name=NPM_9 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 1620 3130 0 0 {name=l1201 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 1580 3100 0 0 {name=l1202 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1620 3070 0 0 {name=l1203 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 3100 0 0 {name=l1204 sig_type=std_logic lab=VDD}
C {pfet.sym} 1800 3100 0 0 {name=NPM_10 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 1820 3130 0 0 {name=l1205 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 1780 3100 0 0 {name=l1206 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1820 3070 0 0 {name=l1207 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 3100 0 0 {name=l1208 sig_type=std_logic lab=VDD}
C {pfet.sym} 2000 3100 0 0 {name=NPM_11 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 2020 3130 0 0 {name=l1209 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 1980 3100 0 0 {name=l1210 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 2020 3070 0 0 {name=l1211 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 3100 0 0 {name=l1212 sig_type=std_logic lab=VDD}
C {pfet.sym} 2200 3100 0 0 {name=NPM_12 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 2220 3130 0 0 {name=l1213 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 2180 3100 0 0 {name=l1214 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 2220 3070 0 0 {name=l1215 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 3100 0 0 {name=l1216 sig_type=std_logic lab=VDD}
C {pfet.sym} 2400 3100 0 0 {name=NPM_13 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 2420 3130 0 0 {name=l1217 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 2380 3100 0 0 {name=l1218 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 2420 3070 0 0 {name=l1219 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 3100 0 0 {name=l1220 sig_type=std_logic lab=VDD}
C {pfet.sym} 2600 3100 0 0 {name=NPM_14 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 2620 3130 0 0 {name=l1221 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 2580 3100 0 0 {name=l1222 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 2620 3070 0 0 {name=l1223 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 3100 0 0 {name=l1224 sig_type=std_logic lab=VDD}
C {pfet.sym} 2800 3100 0 0 {name=NPM_15 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 2820 3130 0 0 {name=l1225 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 2780 3100 0 0 {name=l1226 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 2820 3070 0 0 {name=l1227 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 3100 0 0 {name=l1228 sig_type=std_logic lab=VDD}
C {pfet.sym} 3000 3100 0 0 {name=NPM_16 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 3020 3130 0 0 {name=l1229 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 2980 3100 0 0 {name=l1230 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 3020 3070 0 0 {name=l1231 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 3100 0 0 {name=l1232 sig_type=std_logic lab=VDD}
C {pfet.sym} 0 3250 0 0 {name=NPM_17 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 20 3280 0 0 {name=l1233 sig_type=std_logic lab=vnr}
C {lab_pin.sym} -20 3250 0 0 {name=l1234 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 20 3220 0 0 {name=l1235 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3250 0 0 {name=l1236 sig_type=std_logic lab=VDD}
C {pfet.sym} 200 3250 0 0 {name=NPM_18 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 220 3280 0 0 {name=l1237 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 180 3250 0 0 {name=l1238 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 220 3220 0 0 {name=l1239 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 3250 0 0 {name=l1240 sig_type=std_logic lab=VDD}
C {pfet.sym} 400 3250 0 0 {name=NPM_19 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 420 3280 0 0 {name=l1241 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 380 3250 0 0 {name=l1242 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 420 3220 0 0 {name=l1243 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 3250 0 0 {name=l1244 sig_type=std_logic lab=VDD}
C {pfet.sym} 600 3250 0 0 {name=NPM_20 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 620 3280 0 0 {name=l1245 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 580 3250 0 0 {name=l1246 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 620 3220 0 0 {name=l1247 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 3250 0 0 {name=l1248 sig_type=std_logic lab=VDD}
C {pfet.sym} 800 3250 0 0 {name=NPM_21 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 820 3280 0 0 {name=l1249 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 780 3250 0 0 {name=l1250 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 820 3220 0 0 {name=l1251 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 3250 0 0 {name=l1252 sig_type=std_logic lab=VDD}
C {pfet.sym} 1000 3250 0 0 {name=NPM_22 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 1020 3280 0 0 {name=l1253 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 980 3250 0 0 {name=l1254 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1020 3220 0 0 {name=l1255 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 3250 0 0 {name=l1256 sig_type=std_logic lab=VDD}
C {pfet.sym} 1200 3250 0 0 {name=NPM_23 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 1220 3280 0 0 {name=l1257 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 1180 3250 0 0 {name=l1258 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1220 3220 0 0 {name=l1259 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 3250 0 0 {name=l1260 sig_type=std_logic lab=VDD}
C {pfet.sym} 1400 3250 0 0 {name=NPM_24 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 1420 3280 0 0 {name=l1261 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 1380 3250 0 0 {name=l1262 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1420 3220 0 0 {name=l1263 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 3250 0 0 {name=l1264 sig_type=std_logic lab=VDD}
T {diode, ring N starve mirrors it, 24 units of 8 fins} -200 3940 0 0 0.15 0.15 {}
C {nfet.sym} 0 4000 0 0 {name=NND_1 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 20 3970 0 0 {name=l1265 sig_type=std_logic lab=vnr}
C {lab_pin.sym} -20 4000 0 0 {name=l1266 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 20 4030 0 0 {name=l1267 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 4000 0 0 {name=l1268 sig_type=std_logic lab=VSS}
C {nfet.sym} 200 4000 0 0 {name=NND_2 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 220 3970 0 0 {name=l1269 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 180 4000 0 0 {name=l1270 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 220 4030 0 0 {name=l1271 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 4000 0 0 {name=l1272 sig_type=std_logic lab=VSS}
C {nfet.sym} 400 4000 0 0 {name=NND_3 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 420 3970 0 0 {name=l1273 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 380 4000 0 0 {name=l1274 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 420 4030 0 0 {name=l1275 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 4000 0 0 {name=l1276 sig_type=std_logic lab=VSS}
C {nfet.sym} 600 4000 0 0 {name=NND_4 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 620 3970 0 0 {name=l1277 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 580 4000 0 0 {name=l1278 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 620 4030 0 0 {name=l1279 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 4000 0 0 {name=l1280 sig_type=std_logic lab=VSS}
C {nfet.sym} 800 4000 0 0 {name=NND_5 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 820 3970 0 0 {name=l1281 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 780 4000 0 0 {name=l1282 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 820 4030 0 0 {name=l1283 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 4000 0 0 {name=l1284 sig_type=std_logic lab=VSS}
C {nfet.sym} 1000 4000 0 0 {name=NND_6 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 1020 3970 0 0 {name=l1285 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 980 4000 0 0 {name=l1286 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 1020 4030 0 0 {name=l1287 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 4000 0 0 {name=l1288 sig_type=std_logic lab=VSS}
C {nfet.sym} 1200 4000 0 0 {name=NND_7 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 1220 3970 0 0 {name=l1289 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 1180 4000 0 0 {name=l1290 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 1220 4030 0 0 {name=l1291 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 4000 0 0 {name=l1292 sig_type=std_logic lab=VSS}
C {nfet.sym} 1400 4000 0 0 {name=NND_8 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 1420 3970 0 0 {name=l1293 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 1380 4000 0 0 {name=l1294 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 1420 4030 0 0 {name=l1295 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 4000 0 0 {name=l1296 sig_type=std_logic lab=VSS}
C {nfet.sym} 1600 4000 0 0 {name=NND_9 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 1620 3970 0 0 {name=l1297 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 1580 4000 0 0 {name=l1298 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 1620 4030 0 0 {name=l1299 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 4000 0 0 {name=l1300 sig_type=std_logic lab=VSS}
C {nfet.sym} 1800 4000 0 0 {name=NND_10 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 1820 3970 0 0 {name=l1301 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 1780 4000 0 0 {name=l1302 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 1820 4030 0 0 {name=l1303 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 4000 0 0 {name=l1304 sig_type=std_logic lab=VSS}
C {nfet.sym} 2000 4000 0 0 {name=NND_11 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 2020 3970 0 0 {name=l1305 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 1980 4000 0 0 {name=l1306 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 2020 4030 0 0 {name=l1307 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 4000 0 0 {name=l1308 sig_type=std_logic lab=VSS}
C {nfet.sym} 2200 4000 0 0 {name=NND_12 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 2220 3970 0 0 {name=l1309 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 2180 4000 0 0 {name=l1310 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 2220 4030 0 0 {name=l1311 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 4000 0 0 {name=l1312 sig_type=std_logic lab=VSS}
C {nfet.sym} 2400 4000 0 0 {name=NND_13 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 2420 3970 0 0 {name=l1313 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 2380 4000 0 0 {name=l1314 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 2420 4030 0 0 {name=l1315 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 4000 0 0 {name=l1316 sig_type=std_logic lab=VSS}
C {nfet.sym} 2600 4000 0 0 {name=NND_14 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 2620 3970 0 0 {name=l1317 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 2580 4000 0 0 {name=l1318 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 2620 4030 0 0 {name=l1319 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 4000 0 0 {name=l1320 sig_type=std_logic lab=VSS}
C {nfet.sym} 2800 4000 0 0 {name=NND_15 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 2820 3970 0 0 {name=l1321 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 2780 4000 0 0 {name=l1322 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 2820 4030 0 0 {name=l1323 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 4000 0 0 {name=l1324 sig_type=std_logic lab=VSS}
C {nfet.sym} 3000 4000 0 0 {name=NND_16 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 3020 3970 0 0 {name=l1325 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 2980 4000 0 0 {name=l1326 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 3020 4030 0 0 {name=l1327 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 4000 0 0 {name=l1328 sig_type=std_logic lab=VSS}
C {nfet.sym} 0 4150 0 0 {name=NND_17 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 20 4120 0 0 {name=l1329 sig_type=std_logic lab=vnr}
C {lab_pin.sym} -20 4150 0 0 {name=l1330 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 20 4180 0 0 {name=l1331 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 4150 0 0 {name=l1332 sig_type=std_logic lab=VSS}
C {nfet.sym} 200 4150 0 0 {name=NND_18 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 220 4120 0 0 {name=l1333 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 180 4150 0 0 {name=l1334 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 220 4180 0 0 {name=l1335 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 4150 0 0 {name=l1336 sig_type=std_logic lab=VSS}
C {nfet.sym} 400 4150 0 0 {name=NND_19 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 420 4120 0 0 {name=l1337 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 380 4150 0 0 {name=l1338 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 420 4180 0 0 {name=l1339 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 4150 0 0 {name=l1340 sig_type=std_logic lab=VSS}
C {nfet.sym} 600 4150 0 0 {name=NND_20 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 620 4120 0 0 {name=l1341 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 580 4150 0 0 {name=l1342 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 620 4180 0 0 {name=l1343 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 4150 0 0 {name=l1344 sig_type=std_logic lab=VSS}
C {nfet.sym} 800 4150 0 0 {name=NND_21 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 820 4120 0 0 {name=l1345 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 780 4150 0 0 {name=l1346 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 820 4180 0 0 {name=l1347 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 4150 0 0 {name=l1348 sig_type=std_logic lab=VSS}
C {nfet.sym} 1000 4150 0 0 {name=NND_22 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 1020 4120 0 0 {name=l1349 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 980 4150 0 0 {name=l1350 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 1020 4180 0 0 {name=l1351 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 4150 0 0 {name=l1352 sig_type=std_logic lab=VSS}
C {nfet.sym} 1200 4150 0 0 {name=NND_23 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 1220 4120 0 0 {name=l1353 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 1180 4150 0 0 {name=l1354 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 1220 4180 0 0 {name=l1355 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 4150 0 0 {name=l1356 sig_type=std_logic lab=VSS}
C {nfet.sym} 1400 4150 0 0 {name=NND_24 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 1420 4120 0 0 {name=l1357 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 1380 4150 0 0 {name=l1358 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 1420 4180 0 0 {name=l1359 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 4150 0 0 {name=l1360 sig_type=std_logic lab=VSS}

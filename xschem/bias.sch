v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -300 0 0 0 {name=p1 lab=vbn}
C {opin.sym} -300 40 0 0 {name=p2 lab=vbp}
C {iopin.sym} -300 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VSS}
T {sets vbn, eight consumer half-units, 8 units of 8 fins} -200 540 0 0 0.15 0.15 {}
C {nfet.sym} 0 600 0 0 {name=N1_1 model=nmos_lvt l=60n nfin=8}
C {lab_pin.sym} 20 570 0 0 {name=l1001 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 600 0 0 {name=l1002 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 630 0 0 {name=l1003 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l1004 sig_type=std_logic lab=VSS}
C {nfet.sym} 200 600 0 0 {name=N1_2 model=nmos_lvt l=60n nfin=8}
C {lab_pin.sym} 220 570 0 0 {name=l1005 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 180 600 0 0 {name=l1006 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 630 0 0 {name=l1007 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 600 0 0 {name=l1008 sig_type=std_logic lab=VSS}
C {nfet.sym} 400 600 0 0 {name=N1_3 model=nmos_lvt l=60n nfin=8}
C {lab_pin.sym} 420 570 0 0 {name=l1009 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 380 600 0 0 {name=l1010 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 630 0 0 {name=l1011 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l1012 sig_type=std_logic lab=VSS}
C {nfet.sym} 600 600 0 0 {name=N1_4 model=nmos_lvt l=60n nfin=8}
C {lab_pin.sym} 620 570 0 0 {name=l1013 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 580 600 0 0 {name=l1014 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 630 0 0 {name=l1015 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l1016 sig_type=std_logic lab=VSS}
C {nfet.sym} 800 600 0 0 {name=N1_5 model=nmos_lvt l=60n nfin=8}
C {lab_pin.sym} 820 570 0 0 {name=l1017 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 780 600 0 0 {name=l1018 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 630 0 0 {name=l1019 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=l1020 sig_type=std_logic lab=VSS}
C {nfet.sym} 1000 600 0 0 {name=N1_6 model=nmos_lvt l=60n nfin=8}
C {lab_pin.sym} 1020 570 0 0 {name=l1021 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 600 0 0 {name=l1022 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 630 0 0 {name=l1023 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 600 0 0 {name=l1024 sig_type=std_logic lab=VSS}
C {nfet.sym} 1200 600 0 0 {name=N1_7 model=nmos_lvt l=60n nfin=8}
C {lab_pin.sym} 1220 570 0 0 {name=l1025 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1180 600 0 0 {name=l1026 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 630 0 0 {name=l1027 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l1028 sig_type=std_logic lab=VSS}
C {nfet.sym} 1400 600 0 0 {name=N1_8 model=nmos_lvt l=60n nfin=8}
C {lab_pin.sym} 1420 570 0 0 {name=l1029 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1380 600 0 0 {name=l1030 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1420 630 0 0 {name=l1031 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 600 0 0 {name=l1032 sig_type=std_logic lab=VSS}
T {32x the vbn diode for the gm ratio, so the loop closes across over twice the old I*R, 16 units of 128 fins} -200 1140 0 0 0.15 0.15 {}
C {nfet.sym} 0 1200 0 0 {name=N2_1 model=nmos_lvt l=60n nfin=128}
C {lab_pin.sym} 20 1170 0 0 {name=l1033 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 1200 0 0 {name=l1034 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1230 0 0 {name=l1035 sig_type=std_logic lab=nr}
C {lab_pin.sym} 20 1200 0 0 {name=l1036 sig_type=std_logic lab=VSS}
C {nfet.sym} 200 1200 0 0 {name=N2_2 model=nmos_lvt l=60n nfin=128}
C {lab_pin.sym} 220 1170 0 0 {name=l1037 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 180 1200 0 0 {name=l1038 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 1230 0 0 {name=l1039 sig_type=std_logic lab=nr}
C {lab_pin.sym} 220 1200 0 0 {name=l1040 sig_type=std_logic lab=VSS}
C {nfet.sym} 400 1200 0 0 {name=N2_3 model=nmos_lvt l=60n nfin=128}
C {lab_pin.sym} 420 1170 0 0 {name=l1041 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 380 1200 0 0 {name=l1042 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 1230 0 0 {name=l1043 sig_type=std_logic lab=nr}
C {lab_pin.sym} 420 1200 0 0 {name=l1044 sig_type=std_logic lab=VSS}
C {nfet.sym} 600 1200 0 0 {name=N2_4 model=nmos_lvt l=60n nfin=128}
C {lab_pin.sym} 620 1170 0 0 {name=l1045 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 580 1200 0 0 {name=l1046 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 1230 0 0 {name=l1047 sig_type=std_logic lab=nr}
C {lab_pin.sym} 620 1200 0 0 {name=l1048 sig_type=std_logic lab=VSS}
C {nfet.sym} 800 1200 0 0 {name=N2_5 model=nmos_lvt l=60n nfin=128}
C {lab_pin.sym} 820 1170 0 0 {name=l1049 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 780 1200 0 0 {name=l1050 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 1230 0 0 {name=l1051 sig_type=std_logic lab=nr}
C {lab_pin.sym} 820 1200 0 0 {name=l1052 sig_type=std_logic lab=VSS}
C {nfet.sym} 1000 1200 0 0 {name=N2_6 model=nmos_lvt l=60n nfin=128}
C {lab_pin.sym} 1020 1170 0 0 {name=l1053 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 980 1200 0 0 {name=l1054 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 1230 0 0 {name=l1055 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1020 1200 0 0 {name=l1056 sig_type=std_logic lab=VSS}
C {nfet.sym} 1200 1200 0 0 {name=N2_7 model=nmos_lvt l=60n nfin=128}
C {lab_pin.sym} 1220 1170 0 0 {name=l1057 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1180 1200 0 0 {name=l1058 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 1230 0 0 {name=l1059 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1220 1200 0 0 {name=l1060 sig_type=std_logic lab=VSS}
C {nfet.sym} 1400 1200 0 0 {name=N2_8 model=nmos_lvt l=60n nfin=128}
C {lab_pin.sym} 1420 1170 0 0 {name=l1061 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1380 1200 0 0 {name=l1062 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1420 1230 0 0 {name=l1063 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1420 1200 0 0 {name=l1064 sig_type=std_logic lab=VSS}
C {nfet.sym} 1600 1200 0 0 {name=N2_9 model=nmos_lvt l=60n nfin=128}
C {lab_pin.sym} 1620 1170 0 0 {name=l1065 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1580 1200 0 0 {name=l1066 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1620 1230 0 0 {name=l1067 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1620 1200 0 0 {name=l1068 sig_type=std_logic lab=VSS}
C {nfet.sym} 1800 1200 0 0 {name=N2_10 model=nmos_lvt l=60n nfin=128}
C {lab_pin.sym} 1820 1170 0 0 {name=l1069 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1780 1200 0 0 {name=l1070 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1820 1230 0 0 {name=l1071 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1820 1200 0 0 {name=l1072 sig_type=std_logic lab=VSS}
C {nfet.sym} 2000 1200 0 0 {name=N2_11 model=nmos_lvt l=60n nfin=128}
C {lab_pin.sym} 2020 1170 0 0 {name=l1073 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1980 1200 0 0 {name=l1074 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2020 1230 0 0 {name=l1075 sig_type=std_logic lab=nr}
C {lab_pin.sym} 2020 1200 0 0 {name=l1076 sig_type=std_logic lab=VSS}
C {nfet.sym} 2200 1200 0 0 {name=N2_12 model=nmos_lvt l=60n nfin=128}
C {lab_pin.sym} 2220 1170 0 0 {name=l1077 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2180 1200 0 0 {name=l1078 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2220 1230 0 0 {name=l1079 sig_type=std_logic lab=nr}
C {lab_pin.sym} 2220 1200 0 0 {name=l1080 sig_type=std_logic lab=VSS}
C {nfet.sym} 2400 1200 0 0 {name=N2_13 model=nmos_lvt l=60n nfin=128}
C {lab_pin.sym} 2420 1170 0 0 {name=l1081 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2380 1200 0 0 {name=l1082 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2420 1230 0 0 {name=l1083 sig_type=std_logic lab=nr}
C {lab_pin.sym} 2420 1200 0 0 {name=l1084 sig_type=std_logic lab=VSS}
C {nfet.sym} 2600 1200 0 0 {name=N2_14 model=nmos_lvt l=60n nfin=128}
C {lab_pin.sym} 2620 1170 0 0 {name=l1085 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2580 1200 0 0 {name=l1086 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2620 1230 0 0 {name=l1087 sig_type=std_logic lab=nr}
C {lab_pin.sym} 2620 1200 0 0 {name=l1088 sig_type=std_logic lab=VSS}
C {nfet.sym} 2800 1200 0 0 {name=N2_15 model=nmos_lvt l=60n nfin=128}
C {lab_pin.sym} 2820 1170 0 0 {name=l1089 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2780 1200 0 0 {name=l1090 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2820 1230 0 0 {name=l1091 sig_type=std_logic lab=nr}
C {lab_pin.sym} 2820 1200 0 0 {name=l1092 sig_type=std_logic lab=VSS}
C {nfet.sym} 3000 1200 0 0 {name=N2_16 model=nmos_lvt l=60n nfin=128}
C {lab_pin.sym} 3020 1170 0 0 {name=l1093 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2980 1200 0 0 {name=l1094 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3020 1230 0 0 {name=l1095 sig_type=std_logic lab=nr}
C {lab_pin.sym} 3020 1200 0 0 {name=l1096 sig_type=std_logic lab=VSS}
C {res.sym} 640 0 0 0 {name=R1 value="\{1.4875k*rfactor\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l9 sig_type=std_logic lab=nr}
C {lab_pin.sym} 640 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {sets about 5 uA a 4-fin consumer with the 32:1 ratio} 680 35 0 0 0.15 0.15 {}
T {mirrors into N1, 8 units of 8 fins} -200 2640 0 0 0.15 0.15 {}
C {pfet.sym} 0 2700 0 0 {name=N3_1 model=pmos_lvt l=60n nfin=8}
C {lab_pin.sym} 20 2730 0 0 {name=l1289 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 2700 0 0 {name=l1290 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 2670 0 0 {name=l1291 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2700 0 0 {name=l1292 sig_type=std_logic lab=VDD}
C {pfet.sym} 200 2700 0 0 {name=N3_2 model=pmos_lvt l=60n nfin=8}
C {lab_pin.sym} 220 2730 0 0 {name=l1293 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 180 2700 0 0 {name=l1294 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 2670 0 0 {name=l1295 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 2700 0 0 {name=l1296 sig_type=std_logic lab=VDD}
C {pfet.sym} 400 2700 0 0 {name=N3_3 model=pmos_lvt l=60n nfin=8}
C {lab_pin.sym} 420 2730 0 0 {name=l1297 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 380 2700 0 0 {name=l1298 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 2670 0 0 {name=l1299 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 2700 0 0 {name=l1300 sig_type=std_logic lab=VDD}
C {pfet.sym} 600 2700 0 0 {name=N3_4 model=pmos_lvt l=60n nfin=8}
C {lab_pin.sym} 620 2730 0 0 {name=l1301 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 580 2700 0 0 {name=l1302 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 2670 0 0 {name=l1303 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 2700 0 0 {name=l1304 sig_type=std_logic lab=VDD}
C {pfet.sym} 800 2700 0 0 {name=N3_5 model=pmos_lvt l=60n nfin=8}
C {lab_pin.sym} 820 2730 0 0 {name=l1305 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 780 2700 0 0 {name=l1306 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 820 2670 0 0 {name=l1307 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 2700 0 0 {name=l1308 sig_type=std_logic lab=VDD}
C {pfet.sym} 1000 2700 0 0 {name=N3_6 model=pmos_lvt l=60n nfin=8}
C {lab_pin.sym} 1020 2730 0 0 {name=l1309 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 2700 0 0 {name=l1310 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 2670 0 0 {name=l1311 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 2700 0 0 {name=l1312 sig_type=std_logic lab=VDD}
C {pfet.sym} 1200 2700 0 0 {name=N3_7 model=pmos_lvt l=60n nfin=8}
C {lab_pin.sym} 1220 2730 0 0 {name=l1313 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1180 2700 0 0 {name=l1314 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 2670 0 0 {name=l1315 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 2700 0 0 {name=l1316 sig_type=std_logic lab=VDD}
C {pfet.sym} 1400 2700 0 0 {name=N3_8 model=pmos_lvt l=60n nfin=8}
C {lab_pin.sym} 1420 2730 0 0 {name=l1317 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1380 2700 0 0 {name=l1318 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1420 2670 0 0 {name=l1319 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 2700 0 0 {name=l1320 sig_type=std_logic lab=VDD}
T {sets vbp, eight consumer half-units, 8 units of 8 fins} -200 3240 0 0 0.15 0.15 {}
C {pfet.sym} 0 3300 0 0 {name=N4_1 model=pmos_lvt l=60n nfin=8}
C {lab_pin.sym} 20 3330 0 0 {name=l1321 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 3300 0 0 {name=l1322 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 3270 0 0 {name=l1323 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3300 0 0 {name=l1324 sig_type=std_logic lab=VDD}
C {pfet.sym} 200 3300 0 0 {name=N4_2 model=pmos_lvt l=60n nfin=8}
C {lab_pin.sym} 220 3330 0 0 {name=l1325 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 180 3300 0 0 {name=l1326 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 3270 0 0 {name=l1327 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 3300 0 0 {name=l1328 sig_type=std_logic lab=VDD}
C {pfet.sym} 400 3300 0 0 {name=N4_3 model=pmos_lvt l=60n nfin=8}
C {lab_pin.sym} 420 3330 0 0 {name=l1329 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 380 3300 0 0 {name=l1330 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 3270 0 0 {name=l1331 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 3300 0 0 {name=l1332 sig_type=std_logic lab=VDD}
C {pfet.sym} 600 3300 0 0 {name=N4_4 model=pmos_lvt l=60n nfin=8}
C {lab_pin.sym} 620 3330 0 0 {name=l1333 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 580 3300 0 0 {name=l1334 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 3270 0 0 {name=l1335 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 3300 0 0 {name=l1336 sig_type=std_logic lab=VDD}
C {pfet.sym} 800 3300 0 0 {name=N4_5 model=pmos_lvt l=60n nfin=8}
C {lab_pin.sym} 820 3330 0 0 {name=l1337 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 780 3300 0 0 {name=l1338 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 820 3270 0 0 {name=l1339 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 3300 0 0 {name=l1340 sig_type=std_logic lab=VDD}
C {pfet.sym} 1000 3300 0 0 {name=N4_6 model=pmos_lvt l=60n nfin=8}
C {lab_pin.sym} 1020 3330 0 0 {name=l1341 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 980 3300 0 0 {name=l1342 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 3270 0 0 {name=l1343 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 3300 0 0 {name=l1344 sig_type=std_logic lab=VDD}
C {pfet.sym} 1200 3300 0 0 {name=N4_7 model=pmos_lvt l=60n nfin=8}
C {lab_pin.sym} 1220 3330 0 0 {name=l1345 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1180 3300 0 0 {name=l1346 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 3270 0 0 {name=l1347 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 3300 0 0 {name=l1348 sig_type=std_logic lab=VDD}
C {pfet.sym} 1400 3300 0 0 {name=N4_8 model=pmos_lvt l=60n nfin=8}
C {lab_pin.sym} 1420 3330 0 0 {name=l1349 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1380 3300 0 0 {name=l1350 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1420 3270 0 0 {name=l1351 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 3300 0 0 {name=l1352 sig_type=std_logic lab=VDD}
C {nfet.sym} 1600 0 0 0 {name=N5 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1580 0 0 0 {name=l20 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1620 30 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {start-up pull-down on vbp} 1640 35 0 0 0.15 0.15 {}
C {pfet.sym} 0 220 0 0 {name=N6 model=pmos_lvt l=200n nfin=4}
C {lab_pin.sym} 20 250 0 0 {name=l23 sig_type=std_logic lab=kick}
C {lab_pin.sym} -20 220 0 0 {name=l24 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 190 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 220 0 0 {name=l26 sig_type=std_logic lab=VDD}
T {weak, so kick falls once vbn is up} 40 255 0 0 0.15 0.15 {}
C {nfet.sym} 320 220 0 0 {name=N7 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 340 190 0 0 {name=l27 sig_type=std_logic lab=kick}
C {lab_pin.sym} 300 220 0 0 {name=l28 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 250 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 220 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {strong, so kick falls once vbn is up} 360 255 0 0 0.15 0.15 {}
C {capa.sym} 640 220 0 0 {name=C1 m=1 value="\{0.4p*cfactor\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 640 190 0 0 {name=l31 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 640 250 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {decoupling against pump kickback} 680 255 0 0 0.15 0.15 {}
C {capa.sym} 960 220 0 0 {name=C2 m=1 value="\{0.4p*cfactor\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 960 190 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 250 0 0 {name=l34 sig_type=std_logic lab=vbp}
T {decoupling against pump kickback} 1000 255 0 0 0.15 0.15 {}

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
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=60n nfin=4}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {unit device, sets vbn} 40 35 0 0 0.15 0.15 {}
C {nfet.sym} 320 0 0 0 {name=N2 model=nmos_lvt l=60n nfin=16}
C {lab_pin.sym} 340 -30 0 0 {name=l5 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 30 0 0 {name=l7 sig_type=std_logic lab=nr}
C {lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {4x unit for the gm ratio} 360 35 0 0 0.15 0.15 {}
C {res.sym} 640 0 0 0 {name=R1 value="\{11.4k*rfactor\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l9 sig_type=std_logic lab=nr}
C {lab_pin.sym} 640 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {sets 5 uA with the 4:1 ratio} 680 35 0 0 0.15 0.15 {}
C {pfet.sym} 960 0 0 0 {name=N3 model=pmos_lvt l=60n nfin=4}
C {lab_pin.sym} 980 30 0 0 {name=l11 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 940 0 0 0 {name=l12 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 980 -30 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l14 sig_type=std_logic lab=VDD}
T {unit, mirrors into N1} 1000 35 0 0 0.15 0.15 {}
C {pfet.sym} 1280 0 0 0 {name=N4 model=pmos_lvt l=60n nfin=4}
C {lab_pin.sym} 1300 30 0 0 {name=l15 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1260 0 0 0 {name=l16 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 0 0 0 {name=l18 sig_type=std_logic lab=VDD}
T {unit device, sets vbp} 1320 35 0 0 0.15 0.15 {}
C {nfet.sym} 1600 0 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1580 0 0 0 {name=l20 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1620 30 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {start-up pull-down on vbp} 1640 35 0 0 0.15 0.15 {}
C {pfet.sym} 0 220 0 0 {name=N6 model=pmos_lvt l=200n nfin=1}
C {lab_pin.sym} 20 250 0 0 {name=l23 sig_type=std_logic lab=kick}
C {lab_pin.sym} -20 220 0 0 {name=l24 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 190 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 220 0 0 {name=l26 sig_type=std_logic lab=VDD}
T {weak, so kick falls once vbn is up} 40 255 0 0 0.15 0.15 {}
C {nfet.sym} 320 220 0 0 {name=N7 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 340 190 0 0 {name=l27 sig_type=std_logic lab=kick}
C {lab_pin.sym} 300 220 0 0 {name=l28 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 250 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 220 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {strong, so kick falls once vbn is up} 360 255 0 0 0.15 0.15 {}
C {capa.sym} 640 220 0 0 {name=C1 m=1 value="\{0.2p*cfactor\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 640 190 0 0 {name=l31 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 640 250 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {decoupling against pump kickback} 680 255 0 0 0.15 0.15 {}
C {capa.sym} 960 220 0 0 {name=C2 m=1 value="\{0.2p*cfactor\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 960 190 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 250 0 0 {name=l34 sig_type=std_logic lab=vbp}
T {decoupling against pump kickback} 1000 255 0 0 0.15 0.15 {}

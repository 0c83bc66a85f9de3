v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vc1}
C {iopin.sym} -300 80 0 0 {name=p3 lab=VSS}
C {res.sym} 0 0 0 0 {name=R1 value="\{8k*rfactor\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vc1}
T {zero near bandwidth/5} 40 35 0 0 0.15 0.15 {}
C {capa.sym} 320 0 0 0 {name=C1 m=1 value="\{11p*cfactor\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 -30 0 0 {name=l3 sig_type=std_logic lab=vc1}
C {lab_pin.sym} 320 30 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {integrating capacitor} 360 35 0 0 0.15 0.15 {}
C {capa.sym} 640 0 0 0 {name=C2 m=1 value="\{0.35p*cfactor\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 640 -30 0 0 {name=l5 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 640 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {ripple pole near 6.5x bandwidth} 680 35 0 0 0.15 0.15 {}

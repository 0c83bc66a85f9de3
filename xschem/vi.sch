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
C {nfet.sym} 0 400 0 0 {name=NNF model=nmos_lvt l=60n nfin=2}
C {lab_pin.sym} 20 370 0 0 {name=l1 sig_type=std_logic lab=vpr}
C {lab_pin.sym} -20 400 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 430 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {fixed share, mirrors the 5 uA bias} 60 390 0 0 0.15 0.15 {}
C {res.sym} -100 600 0 0 {name=RFIX m=1 value="\{30k*rfactor\}"}
C {lab_pin.sym} -100 570 0 0 {name=l5 sig_type=std_logic lab=vpr}
C {lab_pin.sym} -100 630 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {fixed share, same R kind as RDEG so the tuning ratio ignores rfactor} -70 590 0 0 0.15 0.15 {}
C {nfet.sym} 300 400 0 0 {name=NNC model=nmos_slvt l=80n nfin=8}
C {lab_pin.sym} 320 370 0 0 {name=l7 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 280 400 0 0 {name=l8 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 320 430 0 0 {name=l9 sig_type=std_logic lab=vdeg}
C {lab_pin.sym} 320 400 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {vctrl share, low VT so it conducts at 0.2 V, long L for flicker} 360 390 0 0 0.15 0.15 {}
C {res.sym} 320 600 0 0 {name=RDEG m=1 value="\{16k*rfactor\}"}
C {lab_pin.sym} 320 570 0 0 {name=l11 sig_type=std_logic lab=vdeg}
C {lab_pin.sym} 320 630 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {degeneration, keeps the share linear in vctrl} 350 590 0 0 0.15 0.15 {}
C {pfet.sym} 0 0 0 0 {name=NPD model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 20 30 0 0 {name=l13 sig_type=std_logic lab=vpr}
C {lab_pin.sym} -20 0 0 0 {name=l14 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 20 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {diode, ring P starve mirrors it} 60 -10 0 0 0.15 0.15 {}
C {pfet.sym} 600 0 0 0 {name=NPM model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 620 30 0 0 {name=l17 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 580 0 0 0 {name=l18 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 620 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {copies the sum to the N side} 660 -10 0 0 0.15 0.15 {}
C {nfet.sym} 600 400 0 0 {name=NND model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 620 370 0 0 {name=l21 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 580 400 0 0 {name=l22 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 620 430 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {diode, ring N starve mirrors it} 660 390 0 0 0.15 0.15 {}

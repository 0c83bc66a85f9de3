v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p_inp lab=inp}
C {ipin.sym} -400 -380 0 0 {name=p_inn lab=inn}
C {ipin.sym} -400 -360 0 0 {name=p_swap lab=swap}
C {ipin.sym} -400 -340 0 0 {name=p_trim0 lab=trim0}
C {ipin.sym} -400 -320 0 0 {name=p_trim1 lab=trim1}
C {ipin.sym} -400 -300 0 0 {name=p_trim2 lab=trim2}
C {ipin.sym} -400 -280 0 0 {name=p_trim3 lab=trim3}
C {ipin.sym} -400 -260 0 0 {name=p_trim4 lab=trim4}
C {ipin.sym} -400 -240 0 0 {name=p_vbp lab=vbp}
C {opin.sym} -400 -220 0 0 {name=p_outa lab=outa}
C {opin.sym} -400 -200 0 0 {name=p_outb lab=outb}
C {iopin.sym} -400 -180 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p_VSS lab=VSS}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l0s lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l0g lab=swap}
C {lab_pin.sym} 20 30 0 0 {name=l0d lab=swapb}
C {lab_pin.sym} 20 0 0 0 {name=l0b lab=VDD}
C {nfet.sym} 260 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 -30 0 0 {name=l1d lab=swapb}
C {lab_pin.sym} 240 0 0 0 {name=l1g lab=swap}
C {lab_pin.sym} 280 30 0 0 {name=l1s lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l1b lab=VSS}
C {nfet.sym} 520 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 -30 0 0 {name=l2d lab=phase}
C {lab_pin.sym} 500 0 0 0 {name=l2g lab=swapb}
C {lab_pin.sym} 540 30 0 0 {name=l2s lab=inp}
C {lab_pin.sym} 540 0 0 0 {name=l2b lab=VSS}
C {pfet.sym} 780 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 800 -30 0 0 {name=l3s lab=inp}
C {lab_pin.sym} 760 0 0 0 {name=l3g lab=swap}
C {lab_pin.sym} 800 30 0 0 {name=l3d lab=phase}
C {lab_pin.sym} 800 0 0 0 {name=l3b lab=VDD}
C {nfet.sym} 1040 0 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 -30 0 0 {name=l4d lab=phase}
C {lab_pin.sym} 1020 0 0 0 {name=l4g lab=swap}
C {lab_pin.sym} 1060 30 0 0 {name=l4s lab=inn}
C {lab_pin.sym} 1060 0 0 0 {name=l4b lab=VSS}
C {pfet.sym} 1300 0 0 0 {name=N6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1320 -30 0 0 {name=l5s lab=inn}
C {lab_pin.sym} 1280 0 0 0 {name=l5g lab=swapb}
C {lab_pin.sym} 1320 30 0 0 {name=l5d lab=phase}
C {lab_pin.sym} 1320 0 0 0 {name=l5b lab=VDD}
C {pfet.sym} 0 200 0 0 {name=N7 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 170 0 0 {name=l6s lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l6g lab=phase}
C {lab_pin.sym} 20 230 0 0 {name=l6d lab=phase_b}
C {lab_pin.sym} 20 200 0 0 {name=l6b lab=VDD}
C {nfet.sym} 260 200 0 0 {name=N8 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 280 170 0 0 {name=l7d lab=phase_b}
C {lab_pin.sym} 240 200 0 0 {name=l7g lab=phase}
C {lab_pin.sym} 280 230 0 0 {name=l7s lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=l7b lab=VSS}
C {pfet.sym} 520 200 0 0 {name=N9 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 540 170 0 0 {name=l8s lab=VDD}
C {lab_pin.sym} 500 200 0 0 {name=l8g lab=phase_b}
C {lab_pin.sym} 540 230 0 0 {name=l8d lab=nor_a}
C {lab_pin.sym} 540 200 0 0 {name=l8b lab=VDD}
T {gate_a and gate_b are never both high, so no source charge is parked between them} 560 140 0 0 0.15 0.15 {}
C {pfet.sym} 780 200 0 0 {name=N10 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 800 170 0 0 {name=l9s lab=nor_a}
C {lab_pin.sym} 760 200 0 0 {name=l9g lab=gate_b}
C {lab_pin.sym} 800 230 0 0 {name=l9d lab=gate_a}
C {lab_pin.sym} 800 200 0 0 {name=l9b lab=VDD}
C {nfet.sym} 1040 200 0 0 {name=N11 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 170 0 0 {name=l10d lab=gate_a}
C {lab_pin.sym} 1020 200 0 0 {name=l10g lab=phase_b}
C {lab_pin.sym} 1060 230 0 0 {name=l10s lab=VSS}
C {lab_pin.sym} 1060 200 0 0 {name=l10b lab=VSS}
C {nfet.sym} 1300 200 0 0 {name=N12 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1320 170 0 0 {name=l11d lab=gate_a}
C {lab_pin.sym} 1280 200 0 0 {name=l11g lab=gate_b}
C {lab_pin.sym} 1320 230 0 0 {name=l11s lab=VSS}
C {lab_pin.sym} 1320 200 0 0 {name=l11b lab=VSS}
C {pfet.sym} 0 400 0 0 {name=N13 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 370 0 0 {name=l12s lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l12g lab=phase}
C {lab_pin.sym} 20 430 0 0 {name=l12d lab=nor_b}
C {lab_pin.sym} 20 400 0 0 {name=l12b lab=VDD}
C {pfet.sym} 260 400 0 0 {name=N14 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 280 370 0 0 {name=l13s lab=nor_b}
C {lab_pin.sym} 240 400 0 0 {name=l13g lab=gate_a}
C {lab_pin.sym} 280 430 0 0 {name=l13d lab=gate_b}
C {lab_pin.sym} 280 400 0 0 {name=l13b lab=VDD}
C {nfet.sym} 520 400 0 0 {name=N15 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 370 0 0 {name=l14d lab=gate_b}
C {lab_pin.sym} 500 400 0 0 {name=l14g lab=phase}
C {lab_pin.sym} 540 430 0 0 {name=l14s lab=VSS}
C {lab_pin.sym} 540 400 0 0 {name=l14b lab=VSS}
T {pull-down sizes balance the two edges} 560 340 0 0 0.15 0.15 {}
C {nfet.sym} 780 400 0 0 {name=N16 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 800 370 0 0 {name=l15d lab=gate_b}
C {lab_pin.sym} 760 400 0 0 {name=l15g lab=gate_a}
C {lab_pin.sym} 800 430 0 0 {name=l15s lab=VSS}
C {lab_pin.sym} 800 400 0 0 {name=l15b lab=VSS}
C {res.sym} 1040 400 0 0 {name=R1 value="\{5k*rfactor\}" m=1}
C {lab_pin.sym} 1040 370 0 0 {name=l16p lab=VDD}
C {lab_pin.sym} 1040 430 0 0 {name=l16m lab=source_a}
T {degeneration, so the DAC moves the source bias} 1080 340 0 0 0.15 0.15 {}
C {pfet.sym} 1300 400 0 0 {name=N17 model=pmos_lvt l=60n nfin=16}
C {lab_pin.sym} 1320 370 0 0 {name=l17s lab=source_a}
C {lab_pin.sym} 1280 400 0 0 {name=l17g lab=vbp}
C {lab_pin.sym} 1320 430 0 0 {name=l17d lab=drain_a}
C {lab_pin.sym} 1320 400 0 0 {name=l17b lab=VDD}
T {matched source, 16 fins} 1340 340 0 0 0.15 0.15 {}
C {pfet.sym} 0 600 0 0 {name=N18 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 570 0 0 {name=l18s lab=drain_a}
C {lab_pin.sym} -20 600 0 0 {name=l18g lab=gate_b}
C {lab_pin.sym} 20 630 0 0 {name=l18d lab=outa}
C {lab_pin.sym} 20 600 0 0 {name=l18b lab=VDD}
T {steer into RC while gate_a is high} 40 540 0 0 0.15 0.15 {}
C {pfet.sym} 260 600 0 0 {name=N19 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 570 0 0 {name=l19s lab=drain_a}
C {lab_pin.sym} 240 600 0 0 {name=l19g lab=gate_a}
C {lab_pin.sym} 280 630 0 0 {name=l19d lab=VSS}
C {lab_pin.sym} 280 600 0 0 {name=l19b lab=VDD}
C {res.sym} 520 600 0 0 {name=R2 value="\{60k*rfactor\}" m=1}
C {lab_pin.sym} 520 570 0 0 {name=l20p lab=outa}
C {lab_pin.sym} 520 630 0 0 {name=l20m lab=VSS}
C {capa.sym} 780 600 0 0 {name=C1 value="\{150f*cfactor\}" m=1}
C {lab_pin.sym} 780 570 0 0 {name=l21p lab=outa}
C {lab_pin.sym} 780 630 0 0 {name=l21m lab=VSS}
T {time constant near 9 ns} 820 540 0 0 0.15 0.15 {}
C {res.sym} 1040 600 0 0 {name=R3 value="\{5k*rfactor\}" m=1}
C {lab_pin.sym} 1040 570 0 0 {name=l22p lab=VDD}
C {lab_pin.sym} 1040 630 0 0 {name=l22m lab=source_b}
C {pfet.sym} 1300 600 0 0 {name=N20 model=pmos_lvt l=60n nfin=16}
C {lab_pin.sym} 1320 570 0 0 {name=l23s lab=source_b}
C {lab_pin.sym} 1280 600 0 0 {name=l23g lab=vbp}
C {lab_pin.sym} 1320 630 0 0 {name=l23d lab=drain_b}
C {lab_pin.sym} 1320 600 0 0 {name=l23b lab=VDD}
C {pfet.sym} 0 800 0 0 {name=N21 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 770 0 0 {name=l24s lab=drain_b}
C {lab_pin.sym} -20 800 0 0 {name=l24g lab=gate_a}
C {lab_pin.sym} 20 830 0 0 {name=l24d lab=outb}
C {lab_pin.sym} 20 800 0 0 {name=l24b lab=VDD}
C {pfet.sym} 260 800 0 0 {name=N22 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 770 0 0 {name=l25s lab=drain_b}
C {lab_pin.sym} 240 800 0 0 {name=l25g lab=gate_b}
C {lab_pin.sym} 280 830 0 0 {name=l25d lab=VSS}
C {lab_pin.sym} 280 800 0 0 {name=l25b lab=VDD}
C {res.sym} 520 800 0 0 {name=R4 value="\{60k*rfactor\}" m=1}
C {lab_pin.sym} 520 770 0 0 {name=l26p lab=outb}
C {lab_pin.sym} 520 830 0 0 {name=l26m lab=VSS}
C {capa.sym} 780 800 0 0 {name=C2 value="\{150f*cfactor\}" m=1}
C {lab_pin.sym} 780 770 0 0 {name=l27p lab=outb}
C {lab_pin.sym} 780 830 0 0 {name=l27m lab=VSS}
C {res.sym} 1040 800 0 0 {name=R10 value="\{150k*16*rfactor\}" m=1}
C {lab_pin.sym} 1040 770 0 0 {name=l28p lab=trim0}
C {lab_pin.sym} 1040 830 0 0 {name=l28m lab=source_a}
T {DAC bit 0} 1080 740 0 0 0.15 0.15 {}
C {res.sym} 1300 800 0 0 {name=R20 value="\{150k*16*rfactor\}" m=1}
C {lab_pin.sym} 1300 770 0 0 {name=l29p lab=VSS}
C {lab_pin.sym} 1300 830 0 0 {name=l29m lab=source_b}
C {res.sym} 0 1000 0 0 {name=R11 value="\{150k*8*rfactor\}" m=1}
C {lab_pin.sym} 0 970 0 0 {name=l30p lab=trim1}
C {lab_pin.sym} 0 1030 0 0 {name=l30m lab=source_a}
C {res.sym} 260 1000 0 0 {name=R21 value="\{150k*8*rfactor\}" m=1}
C {lab_pin.sym} 260 970 0 0 {name=l31p lab=VSS}
C {lab_pin.sym} 260 1030 0 0 {name=l31m lab=source_b}
C {res.sym} 520 1000 0 0 {name=R12 value="\{150k*4*rfactor\}" m=1}
C {lab_pin.sym} 520 970 0 0 {name=l32p lab=trim2}
C {lab_pin.sym} 520 1030 0 0 {name=l32m lab=source_a}
C {res.sym} 780 1000 0 0 {name=R22 value="\{150k*4*rfactor\}" m=1}
C {lab_pin.sym} 780 970 0 0 {name=l33p lab=VSS}
C {lab_pin.sym} 780 1030 0 0 {name=l33m lab=source_b}
C {res.sym} 1040 1000 0 0 {name=R13 value="\{150k*2*rfactor\}" m=1}
C {lab_pin.sym} 1040 970 0 0 {name=l34p lab=trim3}
C {lab_pin.sym} 1040 1030 0 0 {name=l34m lab=source_a}
C {res.sym} 1300 1000 0 0 {name=R23 value="\{150k*2*rfactor\}" m=1}
C {lab_pin.sym} 1300 970 0 0 {name=l35p lab=VSS}
C {lab_pin.sym} 1300 1030 0 0 {name=l35m lab=source_b}
C {res.sym} 0 1200 0 0 {name=R14 value="\{150k*1*rfactor\}" m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l36p lab=trim4}
C {lab_pin.sym} 0 1230 0 0 {name=l36m lab=source_a}
T {DAC bit 4} 40 1140 0 0 0.15 0.15 {}
C {res.sym} 260 1200 0 0 {name=R24 value="\{150k*1*rfactor\}" m=1}
C {lab_pin.sym} 260 1170 0 0 {name=l37p lab=VDD}
C {lab_pin.sym} 260 1230 0 0 {name=l37m lab=source_b}
T {mid-code copy on B} 300 1140 0 0 0.15 0.15 {}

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
C {ipin.sym} -400 -250 0 0 {name=p_trim_half lab=trim_half}
C {ipin.sym} -400 -240 0 0 {name=p_vbn lab=vbn}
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
T {pull-down sizes balance the two edges} 300 140 0 0 0.15 0.15 {}
C {pfet.sym} 520 200 0 0 {name=N9 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 540 170 0 0 {name=l8s lab=VDD}
C {lab_pin.sym} 500 200 0 0 {name=l8g lab=phase_b}
C {lab_pin.sym} 540 230 0 0 {name=l8d lab=nor_a}
C {lab_pin.sym} 540 200 0 0 {name=l8b lab=VDD}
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
T {gate_a and gate_b are never both high, so no source charge is parked between them} 1340 140 0 0 0.15 0.15 {}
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
C {nfet.sym} 780 400 0 0 {name=N16 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 800 370 0 0 {name=l15d lab=gate_b}
C {lab_pin.sym} 760 400 0 0 {name=l15g lab=gate_a}
C {lab_pin.sym} 800 430 0 0 {name=l15s lab=VSS}
C {lab_pin.sym} 800 400 0 0 {name=l15b lab=VSS}
C {nfet.sym} 1040 400 0 0 {name=N17 model=nmos_lvt l=60n nfin=4}
C {lab_pin.sym} 1060 370 0 0 {name=l16d lab=amp_tail}
C {lab_pin.sym} 1020 400 0 0 {name=l16g lab=vbn}
C {lab_pin.sym} 1060 430 0 0 {name=l16s lab=VSS}
C {lab_pin.sym} 1060 400 0 0 {name=l16b lab=VSS}
T {one bias unit is the reference amplifier tail} 1080 340 0 0 0.15 0.15 {}
C {pfet.sym} 1300 400 0 0 {name=N18 model=pmos_lvt l=60n nfin=16}
C {lab_pin.sym} 1320 370 0 0 {name=l17s lab=source_r}
C {lab_pin.sym} 1280 400 0 0 {name=l17g lab=pbias}
C {lab_pin.sym} 1320 430 0 0 {name=l17d lab=vset}
C {lab_pin.sym} 1320 400 0 0 {name=l17b lab=VDD}
T {replica of one source group, carries the reference current} 1340 340 0 0 0.15 0.15 {}
C {res.sym} 0 600 0 0 {name=R1 value="\{20k*rfactor\}" m=1}
C {lab_pin.sym} 0 570 0 0 {name=l18p lab=VDD}
C {lab_pin.sym} 0 630 0 0 {name=l18m lab=source_r}
T {same degeneration as the sources} 40 540 0 0 0.15 0.15 {}
C {res.sym} 260 600 0 0 {name=R2 value="\{5meg*rfactor/16\}" m=1}
C {lab_pin.sym} 260 570 0 0 {name=l19p lab=VDD}
C {lab_pin.sym} 260 630 0 0 {name=l19m lab=source_r}
T {DAC at mid-code} 300 540 0 0 0.15 0.15 {}
C {res.sym} 520 600 0 0 {name=R3 value="\{5meg*rfactor/15\}" m=1}
C {lab_pin.sym} 520 570 0 0 {name=l20p lab=source_r}
C {lab_pin.sym} 520 630 0 0 {name=l20m lab=VSS}
C {capa.sym} 780 600 0 0 {name=C1 value="\{100f*cfactor\}" m=1}
C {lab_pin.sym} 780 570 0 0 {name=l21p lab=VDD}
C {lab_pin.sym} 780 630 0 0 {name=l21m lab=pbias}
T {dominant pole of the reference loop, holds pbias against drain kickback} 820 540 0 0 0.15 0.15 {}
C {res.sym} 1040 600 0 0 {name=R4 value="\{20k*rfactor\}" m=1}
C {lab_pin.sym} 1040 570 0 0 {name=l22p lab=VDD}
C {lab_pin.sym} 1040 630 0 0 {name=l22m lab=source_a}
T {about 100 mV, which divides down each source offset} 1080 540 0 0 0.15 0.15 {}
C {pfet.sym} 1300 600 0 0 {name=N19 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1320 570 0 0 {name=l23s lab=source_a}
C {lab_pin.sym} 1280 600 0 0 {name=l23g lab=pbias}
C {lab_pin.sym} 1320 630 0 0 {name=l23d lab=drain_a}
C {lab_pin.sym} 1320 600 0 0 {name=l23b lab=VDD}
T {16 unit sources, so threshold offsets average} 1340 540 0 0 0.15 0.15 {}
C {pfet.sym} 0 800 0 0 {name=N20 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 20 770 0 0 {name=l24s lab=source_a}
C {lab_pin.sym} -20 800 0 0 {name=l24g lab=pbias}
C {lab_pin.sym} 20 830 0 0 {name=l24d lab=drain_a}
C {lab_pin.sym} 20 800 0 0 {name=l24b lab=VDD}
C {pfet.sym} 260 800 0 0 {name=N21 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 280 770 0 0 {name=l25s lab=source_a}
C {lab_pin.sym} 240 800 0 0 {name=l25g lab=pbias}
C {lab_pin.sym} 280 830 0 0 {name=l25d lab=drain_a}
C {lab_pin.sym} 280 800 0 0 {name=l25b lab=VDD}
C {pfet.sym} 520 800 0 0 {name=N22 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 540 770 0 0 {name=l26s lab=source_a}
C {lab_pin.sym} 500 800 0 0 {name=l26g lab=pbias}
C {lab_pin.sym} 540 830 0 0 {name=l26d lab=drain_a}
C {lab_pin.sym} 540 800 0 0 {name=l26b lab=VDD}
C {pfet.sym} 780 800 0 0 {name=N23 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 800 770 0 0 {name=l27s lab=source_a}
C {lab_pin.sym} 760 800 0 0 {name=l27g lab=pbias}
C {lab_pin.sym} 800 830 0 0 {name=l27d lab=drain_a}
C {lab_pin.sym} 800 800 0 0 {name=l27b lab=VDD}
C {pfet.sym} 1040 800 0 0 {name=N24 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1060 770 0 0 {name=l28s lab=source_a}
C {lab_pin.sym} 1020 800 0 0 {name=l28g lab=pbias}
C {lab_pin.sym} 1060 830 0 0 {name=l28d lab=drain_a}
C {lab_pin.sym} 1060 800 0 0 {name=l28b lab=VDD}
C {pfet.sym} 1300 800 0 0 {name=N25 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1320 770 0 0 {name=l29s lab=source_a}
C {lab_pin.sym} 1280 800 0 0 {name=l29g lab=pbias}
C {lab_pin.sym} 1320 830 0 0 {name=l29d lab=drain_a}
C {lab_pin.sym} 1320 800 0 0 {name=l29b lab=VDD}
C {pfet.sym} 0 1000 0 0 {name=N26 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 20 970 0 0 {name=l30s lab=source_a}
C {lab_pin.sym} -20 1000 0 0 {name=l30g lab=pbias}
C {lab_pin.sym} 20 1030 0 0 {name=l30d lab=drain_a}
C {lab_pin.sym} 20 1000 0 0 {name=l30b lab=VDD}
C {pfet.sym} 260 1000 0 0 {name=N27 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 280 970 0 0 {name=l31s lab=source_a}
C {lab_pin.sym} 240 1000 0 0 {name=l31g lab=pbias}
C {lab_pin.sym} 280 1030 0 0 {name=l31d lab=drain_a}
C {lab_pin.sym} 280 1000 0 0 {name=l31b lab=VDD}
C {pfet.sym} 520 1000 0 0 {name=N28 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 540 970 0 0 {name=l32s lab=source_a}
C {lab_pin.sym} 500 1000 0 0 {name=l32g lab=pbias}
C {lab_pin.sym} 540 1030 0 0 {name=l32d lab=drain_a}
C {lab_pin.sym} 540 1000 0 0 {name=l32b lab=VDD}
C {pfet.sym} 780 1000 0 0 {name=N29 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 800 970 0 0 {name=l33s lab=source_a}
C {lab_pin.sym} 760 1000 0 0 {name=l33g lab=pbias}
C {lab_pin.sym} 800 1030 0 0 {name=l33d lab=drain_a}
C {lab_pin.sym} 800 1000 0 0 {name=l33b lab=VDD}
C {pfet.sym} 1040 1000 0 0 {name=N30 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1060 970 0 0 {name=l34s lab=source_a}
C {lab_pin.sym} 1020 1000 0 0 {name=l34g lab=pbias}
C {lab_pin.sym} 1060 1030 0 0 {name=l34d lab=drain_a}
C {lab_pin.sym} 1060 1000 0 0 {name=l34b lab=VDD}
C {pfet.sym} 1300 1000 0 0 {name=N31 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1320 970 0 0 {name=l35s lab=source_a}
C {lab_pin.sym} 1280 1000 0 0 {name=l35g lab=pbias}
C {lab_pin.sym} 1320 1030 0 0 {name=l35d lab=drain_a}
C {lab_pin.sym} 1320 1000 0 0 {name=l35b lab=VDD}
C {pfet.sym} 0 1200 0 0 {name=N32 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 20 1170 0 0 {name=l36s lab=source_a}
C {lab_pin.sym} -20 1200 0 0 {name=l36g lab=pbias}
C {lab_pin.sym} 20 1230 0 0 {name=l36d lab=drain_a}
C {lab_pin.sym} 20 1200 0 0 {name=l36b lab=VDD}
C {pfet.sym} 260 1200 0 0 {name=N33 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 280 1170 0 0 {name=l37s lab=source_a}
C {lab_pin.sym} 240 1200 0 0 {name=l37g lab=pbias}
C {lab_pin.sym} 280 1230 0 0 {name=l37d lab=drain_a}
C {lab_pin.sym} 280 1200 0 0 {name=l37b lab=VDD}
C {pfet.sym} 520 1200 0 0 {name=N34 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 540 1170 0 0 {name=l38s lab=source_a}
C {lab_pin.sym} 500 1200 0 0 {name=l38g lab=pbias}
C {lab_pin.sym} 540 1230 0 0 {name=l38d lab=drain_a}
C {lab_pin.sym} 540 1200 0 0 {name=l38b lab=VDD}
C {pfet.sym} 780 1200 0 0 {name=N35 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 800 1170 0 0 {name=l39s lab=drain_a}
C {lab_pin.sym} 760 1200 0 0 {name=l39g lab=gate_b}
C {lab_pin.sym} 800 1230 0 0 {name=l39d lab=outa}
C {lab_pin.sym} 800 1200 0 0 {name=l39b lab=VDD}
T {steer into RC while gate_a is high} 820 1140 0 0 0.15 0.15 {}
C {pfet.sym} 1040 1200 0 0 {name=N36 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1060 1170 0 0 {name=l40s lab=drain_a}
C {lab_pin.sym} 1020 1200 0 0 {name=l40g lab=gate_a}
C {lab_pin.sym} 1060 1230 0 0 {name=l40d lab=VSS}
C {lab_pin.sym} 1060 1200 0 0 {name=l40b lab=VDD}
C {res.sym} 1300 1200 0 0 {name=R5 value="\{100k*rfactor\}" m=1}
C {lab_pin.sym} 1300 1170 0 0 {name=l41p lab=outa}
C {lab_pin.sym} 1300 1230 0 0 {name=l41m lab=VSS}
C {capa.sym} 0 1400 0 0 {name=C2 value="\{20f*cfactor\}" m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l42p lab=outa}
C {lab_pin.sym} 0 1430 0 0 {name=l42m lab=VSS}
T {time constant 2 ns, so a trial settles in four reference cycles} 40 1340 0 0 0.15 0.15 {}
C {res.sym} 260 1400 0 0 {name=R6 value="\{20k*rfactor\}" m=1}
C {lab_pin.sym} 260 1370 0 0 {name=l43p lab=VDD}
C {lab_pin.sym} 260 1430 0 0 {name=l43m lab=source_b}
C {pfet.sym} 520 1400 0 0 {name=N37 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 540 1370 0 0 {name=l44s lab=source_b}
C {lab_pin.sym} 500 1400 0 0 {name=l44g lab=pbias}
C {lab_pin.sym} 540 1430 0 0 {name=l44d lab=drain_b}
C {lab_pin.sym} 540 1400 0 0 {name=l44b lab=VDD}
C {pfet.sym} 780 1400 0 0 {name=N38 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 800 1370 0 0 {name=l45s lab=source_b}
C {lab_pin.sym} 760 1400 0 0 {name=l45g lab=pbias}
C {lab_pin.sym} 800 1430 0 0 {name=l45d lab=drain_b}
C {lab_pin.sym} 800 1400 0 0 {name=l45b lab=VDD}
C {pfet.sym} 1040 1400 0 0 {name=N39 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1060 1370 0 0 {name=l46s lab=source_b}
C {lab_pin.sym} 1020 1400 0 0 {name=l46g lab=pbias}
C {lab_pin.sym} 1060 1430 0 0 {name=l46d lab=drain_b}
C {lab_pin.sym} 1060 1400 0 0 {name=l46b lab=VDD}
C {pfet.sym} 1300 1400 0 0 {name=N40 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1320 1370 0 0 {name=l47s lab=source_b}
C {lab_pin.sym} 1280 1400 0 0 {name=l47g lab=pbias}
C {lab_pin.sym} 1320 1430 0 0 {name=l47d lab=drain_b}
C {lab_pin.sym} 1320 1400 0 0 {name=l47b lab=VDD}
C {pfet.sym} 0 1600 0 0 {name=N41 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 20 1570 0 0 {name=l48s lab=source_b}
C {lab_pin.sym} -20 1600 0 0 {name=l48g lab=pbias}
C {lab_pin.sym} 20 1630 0 0 {name=l48d lab=drain_b}
C {lab_pin.sym} 20 1600 0 0 {name=l48b lab=VDD}
C {pfet.sym} 260 1600 0 0 {name=N42 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 280 1570 0 0 {name=l49s lab=source_b}
C {lab_pin.sym} 240 1600 0 0 {name=l49g lab=pbias}
C {lab_pin.sym} 280 1630 0 0 {name=l49d lab=drain_b}
C {lab_pin.sym} 280 1600 0 0 {name=l49b lab=VDD}
C {pfet.sym} 520 1600 0 0 {name=N43 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 540 1570 0 0 {name=l50s lab=source_b}
C {lab_pin.sym} 500 1600 0 0 {name=l50g lab=pbias}
C {lab_pin.sym} 540 1630 0 0 {name=l50d lab=drain_b}
C {lab_pin.sym} 540 1600 0 0 {name=l50b lab=VDD}
C {pfet.sym} 780 1600 0 0 {name=N44 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 800 1570 0 0 {name=l51s lab=source_b}
C {lab_pin.sym} 760 1600 0 0 {name=l51g lab=pbias}
C {lab_pin.sym} 800 1630 0 0 {name=l51d lab=drain_b}
C {lab_pin.sym} 800 1600 0 0 {name=l51b lab=VDD}
C {pfet.sym} 1040 1600 0 0 {name=N45 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1060 1570 0 0 {name=l52s lab=source_b}
C {lab_pin.sym} 1020 1600 0 0 {name=l52g lab=pbias}
C {lab_pin.sym} 1060 1630 0 0 {name=l52d lab=drain_b}
C {lab_pin.sym} 1060 1600 0 0 {name=l52b lab=VDD}
C {pfet.sym} 1300 1600 0 0 {name=N46 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1320 1570 0 0 {name=l53s lab=source_b}
C {lab_pin.sym} 1280 1600 0 0 {name=l53g lab=pbias}
C {lab_pin.sym} 1320 1630 0 0 {name=l53d lab=drain_b}
C {lab_pin.sym} 1320 1600 0 0 {name=l53b lab=VDD}
C {pfet.sym} 0 1800 0 0 {name=N47 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 20 1770 0 0 {name=l54s lab=source_b}
C {lab_pin.sym} -20 1800 0 0 {name=l54g lab=pbias}
C {lab_pin.sym} 20 1830 0 0 {name=l54d lab=drain_b}
C {lab_pin.sym} 20 1800 0 0 {name=l54b lab=VDD}
C {pfet.sym} 260 1800 0 0 {name=N48 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 280 1770 0 0 {name=l55s lab=source_b}
C {lab_pin.sym} 240 1800 0 0 {name=l55g lab=pbias}
C {lab_pin.sym} 280 1830 0 0 {name=l55d lab=drain_b}
C {lab_pin.sym} 280 1800 0 0 {name=l55b lab=VDD}
C {pfet.sym} 520 1800 0 0 {name=N49 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 540 1770 0 0 {name=l56s lab=source_b}
C {lab_pin.sym} 500 1800 0 0 {name=l56g lab=pbias}
C {lab_pin.sym} 540 1830 0 0 {name=l56d lab=drain_b}
C {lab_pin.sym} 540 1800 0 0 {name=l56b lab=VDD}
C {pfet.sym} 780 1800 0 0 {name=N50 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 800 1770 0 0 {name=l57s lab=source_b}
C {lab_pin.sym} 760 1800 0 0 {name=l57g lab=pbias}
C {lab_pin.sym} 800 1830 0 0 {name=l57d lab=drain_b}
C {lab_pin.sym} 800 1800 0 0 {name=l57b lab=VDD}
C {pfet.sym} 1040 1800 0 0 {name=N51 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1060 1770 0 0 {name=l58s lab=source_b}
C {lab_pin.sym} 1020 1800 0 0 {name=l58g lab=pbias}
C {lab_pin.sym} 1060 1830 0 0 {name=l58d lab=drain_b}
C {lab_pin.sym} 1060 1800 0 0 {name=l58b lab=VDD}
C {pfet.sym} 1300 1800 0 0 {name=N52 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1320 1770 0 0 {name=l59s lab=source_b}
C {lab_pin.sym} 1280 1800 0 0 {name=l59g lab=pbias}
C {lab_pin.sym} 1320 1830 0 0 {name=l59d lab=drain_b}
C {lab_pin.sym} 1320 1800 0 0 {name=l59b lab=VDD}
C {pfet.sym} 0 2000 0 0 {name=N53 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 1970 0 0 {name=l60s lab=drain_b}
C {lab_pin.sym} -20 2000 0 0 {name=l60g lab=gate_a}
C {lab_pin.sym} 20 2030 0 0 {name=l60d lab=outb}
C {lab_pin.sym} 20 2000 0 0 {name=l60b lab=VDD}
C {pfet.sym} 260 2000 0 0 {name=N54 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 280 1970 0 0 {name=l61s lab=drain_b}
C {lab_pin.sym} 240 2000 0 0 {name=l61g lab=gate_b}
C {lab_pin.sym} 280 2030 0 0 {name=l61d lab=VSS}
C {lab_pin.sym} 280 2000 0 0 {name=l61b lab=VDD}
C {res.sym} 520 2000 0 0 {name=R7 value="\{100k*rfactor\}" m=1}
C {lab_pin.sym} 520 1970 0 0 {name=l62p lab=outb}
C {lab_pin.sym} 520 2030 0 0 {name=l62m lab=VSS}
C {capa.sym} 780 2000 0 0 {name=C3 value="\{20f*cfactor\}" m=1}
C {lab_pin.sym} 780 1970 0 0 {name=l63p lab=outb}
C {lab_pin.sym} 780 2030 0 0 {name=l63m lab=VSS}
C {res.sym} 1040 2000 0 0 {name=R8 value="\{5meg*rfactor/1\}" m=1}
C {lab_pin.sym} 1040 1970 0 0 {name=l64p lab=trim0}
C {lab_pin.sym} 1040 2030 0 0 {name=l64m lab=source_a}
T {DAC bit 0} 1080 1940 0 0 0.15 0.15 {}
C {res.sym} 1300 2000 0 0 {name=R9 value="\{5meg*rfactor/1\}" m=1}
C {lab_pin.sym} 1300 1970 0 0 {name=l65p lab=VSS}
C {lab_pin.sym} 1300 2030 0 0 {name=l65m lab=source_b}
C {res.sym} 0 2200 0 0 {name=R10 value="\{5meg*rfactor/2\}" m=1}
C {lab_pin.sym} 0 2170 0 0 {name=l66p lab=trim1}
C {lab_pin.sym} 0 2230 0 0 {name=l66m lab=source_a}
C {res.sym} 260 2200 0 0 {name=R11 value="\{5meg*rfactor/2\}" m=1}
C {lab_pin.sym} 260 2170 0 0 {name=l67p lab=VSS}
C {lab_pin.sym} 260 2230 0 0 {name=l67m lab=source_b}
C {res.sym} 520 2200 0 0 {name=R12 value="\{5meg*rfactor/4\}" m=1}
C {lab_pin.sym} 520 2170 0 0 {name=l68p lab=trim2}
C {lab_pin.sym} 520 2230 0 0 {name=l68m lab=source_a}
C {res.sym} 780 2200 0 0 {name=R13 value="\{5meg*rfactor/4\}" m=1}
C {lab_pin.sym} 780 2170 0 0 {name=l69p lab=VSS}
C {lab_pin.sym} 780 2230 0 0 {name=l69m lab=source_b}
C {res.sym} 1040 2200 0 0 {name=R14 value="\{5meg*rfactor/8\}" m=1}
C {lab_pin.sym} 1040 2170 0 0 {name=l70p lab=trim3}
C {lab_pin.sym} 1040 2230 0 0 {name=l70m lab=source_a}
C {res.sym} 1300 2200 0 0 {name=R15 value="\{5meg*rfactor/8\}" m=1}
C {lab_pin.sym} 1300 2170 0 0 {name=l71p lab=VSS}
C {lab_pin.sym} 1300 2230 0 0 {name=l71m lab=source_b}
C {res.sym} 0 2400 0 0 {name=R16 value="\{5meg*rfactor/16\}" m=1}
C {lab_pin.sym} 0 2370 0 0 {name=l72p lab=trim4}
C {lab_pin.sym} 0 2430 0 0 {name=l72m lab=source_a}
T {DAC bit 4} 40 2340 0 0 0.15 0.15 {}
C {res.sym} 260 2400 0 0 {name=R17 value="\{5meg*rfactor/16\}" m=1}
C {lab_pin.sym} 260 2370 0 0 {name=l73p lab=VDD}
C {lab_pin.sym} 260 2430 0 0 {name=l73m lab=source_b}
T {mid-code copy on B} 300 2340 0 0 0.15 0.15 {}
C {res.sym} 520 2400 0 0 {name=R18 value="\{10meg*rfactor\}" m=1}
C {lab_pin.sym} 520 2370 0 0 {name=l74p lab=trim_half}
C {lab_pin.sym} 520 2430 0 0 {name=l74m lab=source_a}
T {half a bit-0 step, used during trim} 560 2340 0 0 0.15 0.15 {}
C {res.sym} 780 2400 0 0 {name=R19 value="\{10meg*rfactor\}" m=1}
C {lab_pin.sym} 780 2370 0 0 {name=l75p lab=VSS}
C {lab_pin.sym} 780 2430 0 0 {name=l75m lab=source_b}
C {res.sym} 0 2600 0 0 {name=R20 value="\{10meg*rfactor\}" m=1}
C {lab_pin.sym} 0 2570 0 0 {name=l76p lab=VSS}
C {lab_pin.sym} 0 2630 0 0 {name=l76m lab=source_r}
T {mid-code copy of the half step} 40 2540 0 0 0.15 0.15 {}
C {res.sym} 260 2600 0 0 {name=R21 value="\{90k*rfactor\}" m=1}
C {lab_pin.sym} 260 2570 0 0 {name=l77p lab=VDD}
C {lab_pin.sym} 260 2630 0 0 {name=l77m lab=vref}
T {vref at 0.55 VDD} 300 2540 0 0 0.15 0.15 {}
C {res.sym} 520 2600 0 0 {name=R22 value="\{110k*rfactor\}" m=1}
C {lab_pin.sym} 520 2570 0 0 {name=l78p lab=vref}
C {lab_pin.sym} 520 2630 0 0 {name=l78m lab=VSS}
C {res.sym} 780 2600 0 0 {name=R23 value="\{77k*rfactor\}" m=1}
C {lab_pin.sym} 780 2570 0 0 {name=l79p lab=vset}
C {lab_pin.sym} 780 2630 0 0 {name=l79m lab=VSS}
T {same kind as R5, so the detector current times R5 follows VDD} 820 2540 0 0 0.15 0.15 {}
C {nfet.sym} 1040 2600 0 0 {name=N55 model=nmos_slvt l=60n nfin=1}
C {lab_pin.sym} 1060 2570 0 0 {name=l80d lab=amp_mirror}
C {lab_pin.sym} 1020 2600 0 0 {name=l80g lab=vset}
C {lab_pin.sym} 1060 2630 0 0 {name=l80s lab=amp_tail}
C {lab_pin.sym} 1060 2600 0 0 {name=l80b lab=VSS}
T {reference amplifier pair, slvt for tail headroom at ss, -40 C} 1080 2540 0 0 0.15 0.15 {}
C {nfet.sym} 1300 2600 0 0 {name=N56 model=nmos_slvt l=60n nfin=1}
C {lab_pin.sym} 1320 2570 0 0 {name=l81d lab=amp_mirror}
C {lab_pin.sym} 1280 2600 0 0 {name=l81g lab=vset}
C {lab_pin.sym} 1320 2630 0 0 {name=l81s lab=amp_tail}
C {lab_pin.sym} 1320 2600 0 0 {name=l81b lab=VSS}
C {nfet.sym} 0 2800 0 0 {name=N57 model=nmos_slvt l=60n nfin=1}
C {lab_pin.sym} 20 2770 0 0 {name=l82d lab=amp_mirror}
C {lab_pin.sym} -20 2800 0 0 {name=l82g lab=vset}
C {lab_pin.sym} 20 2830 0 0 {name=l82s lab=amp_tail}
C {lab_pin.sym} 20 2800 0 0 {name=l82b lab=VSS}
C {nfet.sym} 260 2800 0 0 {name=N58 model=nmos_slvt l=60n nfin=1}
C {lab_pin.sym} 280 2770 0 0 {name=l83d lab=amp_mirror}
C {lab_pin.sym} 240 2800 0 0 {name=l83g lab=vset}
C {lab_pin.sym} 280 2830 0 0 {name=l83s lab=amp_tail}
C {lab_pin.sym} 280 2800 0 0 {name=l83b lab=VSS}
C {nfet.sym} 520 2800 0 0 {name=N59 model=nmos_slvt l=60n nfin=1}
C {lab_pin.sym} 540 2770 0 0 {name=l84d lab=amp_mirror}
C {lab_pin.sym} 500 2800 0 0 {name=l84g lab=vset}
C {lab_pin.sym} 540 2830 0 0 {name=l84s lab=amp_tail}
C {lab_pin.sym} 540 2800 0 0 {name=l84b lab=VSS}
C {nfet.sym} 780 2800 0 0 {name=N60 model=nmos_slvt l=60n nfin=1}
C {lab_pin.sym} 800 2770 0 0 {name=l85d lab=amp_mirror}
C {lab_pin.sym} 760 2800 0 0 {name=l85g lab=vset}
C {lab_pin.sym} 800 2830 0 0 {name=l85s lab=amp_tail}
C {lab_pin.sym} 800 2800 0 0 {name=l85b lab=VSS}
C {nfet.sym} 1040 2800 0 0 {name=N61 model=nmos_slvt l=60n nfin=1}
C {lab_pin.sym} 1060 2770 0 0 {name=l86d lab=amp_mirror}
C {lab_pin.sym} 1020 2800 0 0 {name=l86g lab=vset}
C {lab_pin.sym} 1060 2830 0 0 {name=l86s lab=amp_tail}
C {lab_pin.sym} 1060 2800 0 0 {name=l86b lab=VSS}
C {nfet.sym} 1300 2800 0 0 {name=N62 model=nmos_slvt l=60n nfin=1}
C {lab_pin.sym} 1320 2770 0 0 {name=l87d lab=amp_mirror}
C {lab_pin.sym} 1280 2800 0 0 {name=l87g lab=vset}
C {lab_pin.sym} 1320 2830 0 0 {name=l87s lab=amp_tail}
C {lab_pin.sym} 1320 2800 0 0 {name=l87b lab=VSS}
C {nfet.sym} 0 3000 0 0 {name=N63 model=nmos_slvt l=60n nfin=1}
C {lab_pin.sym} 20 2970 0 0 {name=l88d lab=pbias}
C {lab_pin.sym} -20 3000 0 0 {name=l88g lab=vref}
C {lab_pin.sym} 20 3030 0 0 {name=l88s lab=amp_tail}
C {lab_pin.sym} 20 3000 0 0 {name=l88b lab=VSS}
C {nfet.sym} 260 3000 0 0 {name=N64 model=nmos_slvt l=60n nfin=1}
C {lab_pin.sym} 280 2970 0 0 {name=l89d lab=pbias}
C {lab_pin.sym} 240 3000 0 0 {name=l89g lab=vref}
C {lab_pin.sym} 280 3030 0 0 {name=l89s lab=amp_tail}
C {lab_pin.sym} 280 3000 0 0 {name=l89b lab=VSS}
C {nfet.sym} 520 3000 0 0 {name=N65 model=nmos_slvt l=60n nfin=1}
C {lab_pin.sym} 540 2970 0 0 {name=l90d lab=pbias}
C {lab_pin.sym} 500 3000 0 0 {name=l90g lab=vref}
C {lab_pin.sym} 540 3030 0 0 {name=l90s lab=amp_tail}
C {lab_pin.sym} 540 3000 0 0 {name=l90b lab=VSS}
C {nfet.sym} 780 3000 0 0 {name=N66 model=nmos_slvt l=60n nfin=1}
C {lab_pin.sym} 800 2970 0 0 {name=l91d lab=pbias}
C {lab_pin.sym} 760 3000 0 0 {name=l91g lab=vref}
C {lab_pin.sym} 800 3030 0 0 {name=l91s lab=amp_tail}
C {lab_pin.sym} 800 3000 0 0 {name=l91b lab=VSS}
C {nfet.sym} 1040 3000 0 0 {name=N67 model=nmos_slvt l=60n nfin=1}
C {lab_pin.sym} 1060 2970 0 0 {name=l92d lab=pbias}
C {lab_pin.sym} 1020 3000 0 0 {name=l92g lab=vref}
C {lab_pin.sym} 1060 3030 0 0 {name=l92s lab=amp_tail}
C {lab_pin.sym} 1060 3000 0 0 {name=l92b lab=VSS}
C {nfet.sym} 1300 3000 0 0 {name=N68 model=nmos_slvt l=60n nfin=1}
C {lab_pin.sym} 1320 2970 0 0 {name=l93d lab=pbias}
C {lab_pin.sym} 1280 3000 0 0 {name=l93g lab=vref}
C {lab_pin.sym} 1320 3030 0 0 {name=l93s lab=amp_tail}
C {lab_pin.sym} 1320 3000 0 0 {name=l93b lab=VSS}
C {nfet.sym} 0 3200 0 0 {name=N69 model=nmos_slvt l=60n nfin=1}
C {lab_pin.sym} 20 3170 0 0 {name=l94d lab=pbias}
C {lab_pin.sym} -20 3200 0 0 {name=l94g lab=vref}
C {lab_pin.sym} 20 3230 0 0 {name=l94s lab=amp_tail}
C {lab_pin.sym} 20 3200 0 0 {name=l94b lab=VSS}
C {nfet.sym} 260 3200 0 0 {name=N70 model=nmos_slvt l=60n nfin=1}
C {lab_pin.sym} 280 3170 0 0 {name=l95d lab=pbias}
C {lab_pin.sym} 240 3200 0 0 {name=l95g lab=vref}
C {lab_pin.sym} 280 3230 0 0 {name=l95s lab=amp_tail}
C {lab_pin.sym} 280 3200 0 0 {name=l95b lab=VSS}
C {pfet.sym} 520 3200 0 0 {name=N71 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 540 3170 0 0 {name=l96s lab=VDD}
C {lab_pin.sym} 500 3200 0 0 {name=l96g lab=amp_mirror}
C {lab_pin.sym} 540 3230 0 0 {name=l96d lab=amp_mirror}
C {lab_pin.sym} 540 3200 0 0 {name=l96b lab=VDD}
T {mirror load} 560 3140 0 0 0.15 0.15 {}
C {pfet.sym} 780 3200 0 0 {name=N72 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 800 3170 0 0 {name=l97s lab=VDD}
C {lab_pin.sym} 760 3200 0 0 {name=l97g lab=amp_mirror}
C {lab_pin.sym} 800 3230 0 0 {name=l97d lab=amp_mirror}
C {lab_pin.sym} 800 3200 0 0 {name=l97b lab=VDD}
C {pfet.sym} 1040 3200 0 0 {name=N73 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1060 3170 0 0 {name=l98s lab=VDD}
C {lab_pin.sym} 1020 3200 0 0 {name=l98g lab=amp_mirror}
C {lab_pin.sym} 1060 3230 0 0 {name=l98d lab=pbias}
C {lab_pin.sym} 1060 3200 0 0 {name=l98b lab=VDD}
C {pfet.sym} 1300 3200 0 0 {name=N74 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1320 3170 0 0 {name=l99s lab=VDD}
C {lab_pin.sym} 1280 3200 0 0 {name=l99g lab=amp_mirror}
C {lab_pin.sym} 1320 3230 0 0 {name=l99d lab=pbias}
C {lab_pin.sym} 1320 3200 0 0 {name=l99b lab=VDD}

v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 20 0 0 {name=p7 lab=swap}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inp}
C {ipin.sym} -400 80 0 0 {name=p3 lab=inn}
C {opin.sym} -400 120 0 0 {name=p4 lab=out}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 30 0 0 {name=l0d lab=clkb}
C {lab_pin.sym} -20 0 0 1 {name=l0g lab=clk}
C {lab_pin.sym} 20 -30 0 0 {name=l0s lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l0b lab=VDD}
T {2 fins, drives the tail and four reset gates} 40 40 0 0 0.15 0.15 {}
C {nfet.sym} 300 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 -30 0 0 {name=l1d lab=clkb}
C {lab_pin.sym} 280 0 0 1 {name=l1g lab=clk}
C {lab_pin.sym} 320 30 0 0 {name=l1s lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l1b lab=VSS}
T {2 fins, as N1} 340 40 0 0 0.15 0.15 {}
C {pfet.sym} 600 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 620 30 0 0 {name=l2d lab=tail}
C {lab_pin.sym} 580 0 0 1 {name=l2g lab=clkb}
C {lab_pin.sym} 620 -30 0 0 {name=l2s lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l2b lab=VDD}
T {tail on while clk is high, wide to keep headroom at 0.5 V input} 640 40 0 0 0.15 0.15 {}
C {pfet.sym} 900 0 0 0 {name=N4 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 920 30 0 0 {name=l3d lab=dn}
C {lab_pin.sym} 880 0 0 1 {name=l3g lab=gate_p}
C {lab_pin.sym} 920 -30 0 0 {name=l3s lab=tail}
C {lab_pin.sym} 920 0 0 0 {name=l3b lab=VDD}
T {slvt and 16 fins, the pair is subthreshold at 0.5 V input, ss cold} 940 40 0 0 0.15 0.15 {}
C {pfet.sym} 1200 0 0 0 {name=N5 model=pmos_slvt l=20n nfin=16}
C {lab_pin.sym} 1220 30 0 0 {name=l4d lab=dp}
C {lab_pin.sym} 1180 0 0 1 {name=l4g lab=gate_n}
C {lab_pin.sym} 1220 -30 0 0 {name=l4s lab=tail}
C {lab_pin.sym} 1220 0 0 0 {name=l4b lab=VDD}
T {matched to N4} 1240 40 0 0 0.15 0.15 {}
C {pfet.sym} 1500 0 0 0 {name=N6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 30 0 0 {name=l5d lab=outn}
C {lab_pin.sym} 1480 0 0 1 {name=l5g lab=outp}
C {lab_pin.sym} 1520 -30 0 0 {name=l5s lab=dn}
C {lab_pin.sym} 1520 0 0 0 {name=l5b lab=VDD}
T {2 fins, latch load kept small} 1540 40 0 0 0.15 0.15 {}
C {pfet.sym} 0 200 0 0 {name=N7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 230 0 0 {name=l6d lab=outp}
C {lab_pin.sym} -20 200 0 1 {name=l6g lab=outn}
C {lab_pin.sym} 20 170 0 0 {name=l6s lab=dp}
C {lab_pin.sym} 20 200 0 0 {name=l6b lab=VDD}
T {matched to N6} 40 240 0 0 0.15 0.15 {}
C {nfet.sym} 300 200 0 0 {name=N8 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 170 0 0 {name=l7d lab=outn}
C {lab_pin.sym} 280 200 0 1 {name=l7g lab=outp}
C {lab_pin.sym} 320 230 0 0 {name=l7s lab=VSS}
C {lab_pin.sym} 320 200 0 0 {name=l7b lab=VSS}
T {2 fins, regeneration} 340 240 0 0 0.15 0.15 {}
C {nfet.sym} 600 200 0 0 {name=N9 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 170 0 0 {name=l8d lab=outp}
C {lab_pin.sym} 580 200 0 1 {name=l8g lab=outn}
C {lab_pin.sym} 620 230 0 0 {name=l8s lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l8b lab=VSS}
T {matched to N8} 640 240 0 0 0.15 0.15 {}
C {nfet.sym} 900 200 0 0 {name=N10 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 170 0 0 {name=l9d lab=outn}
C {lab_pin.sym} 880 200 0 1 {name=l9g lab=clkb}
C {lab_pin.sym} 920 230 0 0 {name=l9s lab=VSS}
C {lab_pin.sym} 920 200 0 0 {name=l9b lab=VSS}
T {reset, minimum size for low load} 940 240 0 0 0.15 0.15 {}
C {nfet.sym} 1200 200 0 0 {name=N11 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 170 0 0 {name=l10d lab=outp}
C {lab_pin.sym} 1180 200 0 1 {name=l10g lab=clkb}
C {lab_pin.sym} 1220 230 0 0 {name=l10s lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l10b lab=VSS}
T {matched to N10} 1240 240 0 0 0.15 0.15 {}
C {nfet.sym} 1500 200 0 0 {name=N12 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 170 0 0 {name=l11d lab=dn}
C {lab_pin.sym} 1480 200 0 1 {name=l11g lab=clkb}
C {lab_pin.sym} 1520 230 0 0 {name=l11s lab=VSS}
C {lab_pin.sym} 1520 200 0 0 {name=l11b lab=VSS}
T {matched to N10} 1540 240 0 0 0.15 0.15 {}
C {nfet.sym} 0 400 0 0 {name=N13 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 370 0 0 {name=l12d lab=dp}
C {lab_pin.sym} -20 400 0 1 {name=l12g lab=clkb}
C {lab_pin.sym} 20 430 0 0 {name=l12s lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l12b lab=VSS}
T {matched to N10} 40 440 0 0 0.15 0.15 {}
C {pfet.sym} 300 400 0 0 {name=N14 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 430 0 0 {name=l13d lab=s1}
C {lab_pin.sym} 280 400 0 1 {name=l13g lab=outn}
C {lab_pin.sym} 320 370 0 0 {name=l13s lab=VDD}
C {lab_pin.sym} 320 400 0 0 {name=l13b lab=VDD}
T {2 fins, NOR pull-up stack} 340 440 0 0 0.15 0.15 {}
C {pfet.sym} 600 400 0 0 {name=N15 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 430 0 0 {name=l14d lab=q}
C {lab_pin.sym} 580 400 0 1 {name=l14g lab=qb}
C {lab_pin.sym} 620 370 0 0 {name=l14s lab=s1}
C {lab_pin.sym} 620 400 0 0 {name=l14b lab=VDD}
T {2 fins, NOR pull-up stack} 640 440 0 0 0.15 0.15 {}
C {nfet.sym} 900 400 0 0 {name=N16 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 370 0 0 {name=l15d lab=q}
C {lab_pin.sym} 880 400 0 1 {name=l15g lab=outn}
C {lab_pin.sym} 920 430 0 0 {name=l15s lab=VSS}
C {lab_pin.sym} 920 400 0 0 {name=l15b lab=VSS}
T {1 fin, NOR pull-down} 940 440 0 0 0.15 0.15 {}
C {nfet.sym} 1200 400 0 0 {name=N17 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 370 0 0 {name=l16d lab=q}
C {lab_pin.sym} 1180 400 0 1 {name=l16g lab=qb}
C {lab_pin.sym} 1220 430 0 0 {name=l16s lab=VSS}
C {lab_pin.sym} 1220 400 0 0 {name=l16b lab=VSS}
T {1 fin, NOR pull-down} 1240 440 0 0 0.15 0.15 {}
C {pfet.sym} 1500 400 0 0 {name=N18 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 430 0 0 {name=l17d lab=s2}
C {lab_pin.sym} 1480 400 0 1 {name=l17g lab=outp}
C {lab_pin.sym} 1520 370 0 0 {name=l17s lab=VDD}
C {lab_pin.sym} 1520 400 0 0 {name=l17b lab=VDD}
T {matched to N14} 1540 440 0 0 0.15 0.15 {}
C {pfet.sym} 0 600 0 0 {name=N19 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 630 0 0 {name=l18d lab=qb}
C {lab_pin.sym} -20 600 0 1 {name=l18g lab=q}
C {lab_pin.sym} 20 570 0 0 {name=l18s lab=s2}
C {lab_pin.sym} 20 600 0 0 {name=l18b lab=VDD}
T {matched to N15} 40 640 0 0 0.15 0.15 {}
C {nfet.sym} 300 600 0 0 {name=N20 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 570 0 0 {name=l19d lab=qb}
C {lab_pin.sym} 280 600 0 1 {name=l19g lab=outp}
C {lab_pin.sym} 320 630 0 0 {name=l19s lab=VSS}
C {lab_pin.sym} 320 600 0 0 {name=l19b lab=VSS}
T {matched to N16} 340 640 0 0 0.15 0.15 {}
C {nfet.sym} 600 600 0 0 {name=N21 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 570 0 0 {name=l20d lab=qb}
C {lab_pin.sym} 580 600 0 1 {name=l20g lab=q}
C {lab_pin.sym} 620 630 0 0 {name=l20s lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l20b lab=VSS}
T {matched to N17} 640 640 0 0 0.15 0.15 {}
C {pfet.sym} 900 600 0 0 {name=N22 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 630 0 0 {name=l21d lab=out}
C {lab_pin.sym} 880 600 0 1 {name=l21g lab=qb}
C {lab_pin.sym} 920 570 0 0 {name=l21s lab=VDD}
C {lab_pin.sym} 920 600 0 0 {name=l21b lab=VDD}
T {2 fins, drives the logic input} 940 640 0 0 0.15 0.15 {}
C {nfet.sym} 1200 600 0 0 {name=N23 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 570 0 0 {name=l22d lab=out}
C {lab_pin.sym} 1180 600 0 1 {name=l22g lab=qb}
C {lab_pin.sym} 1220 630 0 0 {name=l22s lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l22b lab=VSS}
T {2 fins, as N22} 1240 640 0 0 0.15 0.15 {}
C {pfet.sym} 0 800 0 0 {name=N24 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 770 0 0 {name=l40s lab=VDD}
C {lab_pin.sym} -20 800 0 1 {name=l40g lab=swap}
C {lab_pin.sym} 20 830 0 0 {name=l40d lab=swap_b}
C {lab_pin.sym} 20 800 0 0 {name=l40b lab=VDD}
T {swap inverter} 40 840 0 0 0.15 0.15 {}
C {nfet.sym} 300 800 0 0 {name=N25 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 770 0 0 {name=l44d lab=swap_b}
C {lab_pin.sym} 280 800 0 1 {name=l44g lab=swap}
C {lab_pin.sym} 320 830 0 0 {name=l44s lab=VSS}
C {lab_pin.sym} 320 800 0 0 {name=l44b lab=VSS}
C {nfet.sym} 600 800 0 0 {name=N26 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 770 0 0 {name=l48d lab=inp}
C {lab_pin.sym} 580 800 0 1 {name=l48g lab=swap_b}
C {lab_pin.sym} 620 830 0 0 {name=l48s lab=gate_p}
C {lab_pin.sym} 620 800 0 0 {name=l48b lab=VSS}
T {straight while swap is low} 640 840 0 0 0.15 0.15 {}
C {pfet.sym} 900 800 0 0 {name=N27 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 770 0 0 {name=l52s lab=inp}
C {lab_pin.sym} 880 800 0 1 {name=l52g lab=swap}
C {lab_pin.sym} 920 830 0 0 {name=l52d lab=gate_p}
C {lab_pin.sym} 920 800 0 0 {name=l52b lab=VDD}
C {nfet.sym} 1200 800 0 0 {name=N28 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 770 0 0 {name=l56d lab=inn}
C {lab_pin.sym} 1180 800 0 1 {name=l56g lab=swap_b}
C {lab_pin.sym} 1220 830 0 0 {name=l56s lab=gate_n}
C {lab_pin.sym} 1220 800 0 0 {name=l56b lab=VSS}
C {pfet.sym} 1500 800 0 0 {name=N29 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 770 0 0 {name=l60s lab=inn}
C {lab_pin.sym} 1480 800 0 1 {name=l60g lab=swap}
C {lab_pin.sym} 1520 830 0 0 {name=l60d lab=gate_n}
C {lab_pin.sym} 1520 800 0 0 {name=l60b lab=VDD}
C {nfet.sym} 0 1000 0 0 {name=N30 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 970 0 0 {name=l64d lab=inp}
C {lab_pin.sym} -20 1000 0 1 {name=l64g lab=swap}
C {lab_pin.sym} 20 1030 0 0 {name=l64s lab=gate_n}
C {lab_pin.sym} 20 1000 0 0 {name=l64b lab=VSS}
T {exchanged while swap is high, the logic inverts the decision} 40 1040 0 0 0.15 0.15 {}
C {pfet.sym} 300 1000 0 0 {name=N31 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 970 0 0 {name=l68s lab=inp}
C {lab_pin.sym} 280 1000 0 1 {name=l68g lab=swap_b}
C {lab_pin.sym} 320 1030 0 0 {name=l68d lab=gate_n}
C {lab_pin.sym} 320 1000 0 0 {name=l68b lab=VDD}
C {nfet.sym} 600 1000 0 0 {name=N32 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 970 0 0 {name=l72d lab=inn}
C {lab_pin.sym} 580 1000 0 1 {name=l72g lab=swap}
C {lab_pin.sym} 620 1030 0 0 {name=l72s lab=gate_p}
C {lab_pin.sym} 620 1000 0 0 {name=l72b lab=VSS}
C {pfet.sym} 900 1000 0 0 {name=N33 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 970 0 0 {name=l76s lab=inn}
C {lab_pin.sym} 880 1000 0 1 {name=l76g lab=swap_b}
C {lab_pin.sym} 920 1030 0 0 {name=l76d lab=gate_p}
C {lab_pin.sym} 920 1000 0 0 {name=l76b lab=VDD}

v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=fin}
C {ipin.sym} -400 40 0 0 {name=p2 lab=modin}
C {ipin.sym} -400 80 0 0 {name=p3 lab=p}
C {opin.sym} -400 120 0 0 {name=p4 lab=fout}
C {opin.sym} -400 160 0 0 {name=p5 lab=modout}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 30 0 0 {name=l0d lab=a1}
C {lab_pin.sym} -20 0 0 1 {name=l0g lab=s}
C {lab_pin.sym} 20 -30 0 0 {name=l0s lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l0b lab=VDD}
T {stack of three, wider for the low phase} 40 40 0 0 0.15 0.15 {}
C {pfet.sym} 300 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 320 30 0 0 {name=l1d lab=a2}
C {lab_pin.sym} 280 0 0 1 {name=l1g lab=modout}
C {lab_pin.sym} 320 -30 0 0 {name=l1s lab=a1}
C {lab_pin.sym} 320 0 0 0 {name=l1b lab=VDD}
T {same width as the stack} 340 40 0 0 0.15 0.15 {}
C {pfet.sym} 600 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 620 30 0 0 {name=l2d lab=a2}
C {lab_pin.sym} 580 0 0 1 {name=l2g lab=p}
C {lab_pin.sym} 620 -30 0 0 {name=l2s lab=a1}
C {lab_pin.sym} 620 0 0 0 {name=l2b lab=VDD}
T {same width as the stack} 640 40 0 0 0.15 0.15 {}
C {pfet.sym} 900 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 920 30 0 0 {name=l3d lab=x1}
C {lab_pin.sym} 880 0 0 1 {name=l3g lab=fin}
C {lab_pin.sym} 920 -30 0 0 {name=l3s lab=a2}
C {lab_pin.sym} 920 0 0 0 {name=l3b lab=VDD}
T {clock next to x1 so the stack cannot charge-share into it} 940 40 0 0 0.15 0.15 {}
C {nfet.sym} 1200 0 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 -30 0 0 {name=l4d lab=x1}
C {lab_pin.sym} 1180 0 0 1 {name=l4g lab=s}
C {lab_pin.sym} 1220 30 0 0 {name=l4s lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l4b lab=VSS}
T {2 fins, static low phase only} 1240 40 0 0 0.15 0.15 {}
C {nfet.sym} 1500 0 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 -30 0 0 {name=l5d lab=x1}
C {lab_pin.sym} 1480 0 0 1 {name=l5g lab=p}
C {lab_pin.sym} 1520 30 0 0 {name=l5s lab=b1}
C {lab_pin.sym} 1520 0 0 0 {name=l5b lab=VSS}
T {p next to x1 so a cleared p isolates b1} 1540 40 0 0 0.15 0.15 {}
C {nfet.sym} 0 200 0 0 {name=N7 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 170 0 0 {name=l6d lab=b1}
C {lab_pin.sym} -20 200 0 1 {name=l6g lab=modout}
C {lab_pin.sym} 20 230 0 0 {name=l6s lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l6b lab=VSS}
T {2 fins, matches N6} 40 240 0 0 0.15 0.15 {}
C {pfet.sym} 300 200 0 0 {name=N8 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 230 0 0 {name=l7d lab=y1}
C {lab_pin.sym} 280 200 0 1 {name=l7g lab=fin}
C {lab_pin.sym} 320 170 0 0 {name=l7s lab=VDD}
C {lab_pin.sym} 320 200 0 0 {name=l7b lab=VDD}
T {precharge} 340 240 0 0 0.15 0.15 {}
C {nfet.sym} 600 200 0 0 {name=N9 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 170 0 0 {name=l8d lab=y1}
C {lab_pin.sym} 580 200 0 1 {name=l8g lab=x1}
C {lab_pin.sym} 620 230 0 0 {name=l8s lab=c1}
C {lab_pin.sym} 620 200 0 0 {name=l8b lab=VSS}
T {fast discharge sets the clock-to-q} 640 240 0 0 0.15 0.15 {}
C {nfet.sym} 900 200 0 0 {name=N10 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 170 0 0 {name=l9d lab=c1}
C {lab_pin.sym} 880 200 0 1 {name=l9g lab=fin}
C {lab_pin.sym} 920 230 0 0 {name=l9s lab=VSS}
C {lab_pin.sym} 920 200 0 0 {name=l9b lab=VSS}
T {2 fins, matches N9} 940 240 0 0 0.15 0.15 {}
C {pfet.sym} 1200 200 0 0 {name=N11 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 230 0 0 {name=l10d lab=s}
C {lab_pin.sym} 1180 200 0 1 {name=l10g lab=y1}
C {lab_pin.sym} 1220 170 0 0 {name=l10s lab=VDD}
C {lab_pin.sym} 1220 200 0 0 {name=l10b lab=VDD}
T {2 fins, drives the output inverter only} 1240 240 0 0 0.15 0.15 {}
C {nfet.sym} 1500 200 0 0 {name=N12 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 170 0 0 {name=l11d lab=s}
C {lab_pin.sym} 1480 200 0 1 {name=l11g lab=fin}
C {lab_pin.sym} 1520 230 0 0 {name=l11s lab=d1}
C {lab_pin.sym} 1520 200 0 0 {name=l11b lab=VSS}
T {clock next to s to isolate it while fin is low} 1540 240 0 0 0.15 0.15 {}
C {nfet.sym} 0 400 0 0 {name=N13 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 370 0 0 {name=l12d lab=d1}
C {lab_pin.sym} -20 400 0 1 {name=l12g lab=y1}
C {lab_pin.sym} 20 430 0 0 {name=l12s lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l12b lab=VSS}
T {2 fins, matches N12} 40 440 0 0 0.15 0.15 {}
C {pfet.sym} 300 400 0 0 {name=N14 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 430 0 0 {name=l13d lab=sb}
C {lab_pin.sym} 280 400 0 1 {name=l13g lab=s}
C {lab_pin.sym} 320 370 0 0 {name=l13s lab=VDD}
C {lab_pin.sym} 320 400 0 0 {name=l13b lab=VDD}
T {2 fins, light load on s} 340 440 0 0 0.15 0.15 {}
C {nfet.sym} 600 400 0 0 {name=N15 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 370 0 0 {name=l14d lab=sb}
C {lab_pin.sym} 580 400 0 1 {name=l14g lab=s}
C {lab_pin.sym} 620 430 0 0 {name=l14s lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l14b lab=VSS}
T {2 fins, light load on s} 640 440 0 0 0.15 0.15 {}
C {pfet.sym} 900 400 0 0 {name=N16 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 920 430 0 0 {name=l15d lab=fout}
C {lab_pin.sym} 880 400 0 1 {name=l15g lab=sb}
C {lab_pin.sym} 920 370 0 0 {name=l15s lab=VDD}
C {lab_pin.sym} 920 400 0 0 {name=l15b lab=VDD}
T {drives the next cell clock} 940 440 0 0 0.15 0.15 {}
C {nfet.sym} 1200 400 0 0 {name=N17 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1220 370 0 0 {name=l16d lab=fout}
C {lab_pin.sym} 1180 400 0 1 {name=l16g lab=sb}
C {lab_pin.sym} 1220 430 0 0 {name=l16s lab=VSS}
C {lab_pin.sym} 1220 400 0 0 {name=l16b lab=VSS}
T {3 fins, as N16} 1240 440 0 0 0.15 0.15 {}
C {pfet.sym} 1500 400 0 0 {name=N18 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 430 0 0 {name=l17d lab=a3}
C {lab_pin.sym} 1480 400 0 1 {name=l17g lab=sb}
C {lab_pin.sym} 1520 370 0 0 {name=l17s lab=VDD}
C {lab_pin.sym} 1520 400 0 0 {name=l17b lab=VDD}
T {2 fins, x2 is only a gate load} 1540 440 0 0 0.15 0.15 {}
C {pfet.sym} 0 600 0 0 {name=N19 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 630 0 0 {name=l18d lab=x2}
C {lab_pin.sym} -20 600 0 1 {name=l18g lab=fin}
C {lab_pin.sym} 20 570 0 0 {name=l18s lab=a3}
C {lab_pin.sym} 20 600 0 0 {name=l18b lab=VDD}
T {2 fins, as N18} 40 640 0 0 0.15 0.15 {}
C {nfet.sym} 300 600 0 0 {name=N20 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 570 0 0 {name=l19d lab=x2}
C {lab_pin.sym} 280 600 0 1 {name=l19g lab=sb}
C {lab_pin.sym} 320 630 0 0 {name=l19s lab=VSS}
C {lab_pin.sym} 320 600 0 0 {name=l19b lab=VSS}
T {weak so x2 falls after y2 has evaluated} 340 640 0 0 0.15 0.15 {}
C {pfet.sym} 600 600 0 0 {name=N21 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 630 0 0 {name=l20d lab=y2}
C {lab_pin.sym} 580 600 0 1 {name=l20g lab=fin}
C {lab_pin.sym} 620 570 0 0 {name=l20s lab=VDD}
C {lab_pin.sym} 620 600 0 0 {name=l20b lab=VDD}
T {2 fins, precharge} 640 640 0 0 0.15 0.15 {}
C {nfet.sym} 900 600 0 0 {name=N22 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 920 570 0 0 {name=l21d lab=y2}
C {lab_pin.sym} 880 600 0 1 {name=l21g lab=x2}
C {lab_pin.sym} 920 630 0 0 {name=l21s lab=c2}
C {lab_pin.sym} 920 600 0 0 {name=l21b lab=VSS}
T {three-high stack} 940 640 0 0 0.15 0.15 {}
C {nfet.sym} 1200 600 0 0 {name=N23 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1220 570 0 0 {name=l22d lab=c2}
C {lab_pin.sym} 1180 600 0 1 {name=l22g lab=modin}
C {lab_pin.sym} 1220 630 0 0 {name=l22s lab=c3}
C {lab_pin.sym} 1220 600 0 0 {name=l22b lab=VSS}
T {3 fins, as N22} 1240 640 0 0 0.15 0.15 {}
C {nfet.sym} 1500 600 0 0 {name=N24 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1520 570 0 0 {name=l23d lab=c3}
C {lab_pin.sym} 1480 600 0 1 {name=l23g lab=fin}
C {lab_pin.sym} 1520 630 0 0 {name=l23s lab=VSS}
C {lab_pin.sym} 1520 600 0 0 {name=l23b lab=VSS}
T {3 fins, as N22} 1540 640 0 0 0.15 0.15 {}
C {pfet.sym} 0 800 0 0 {name=N25 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 830 0 0 {name=l24d lab=modout}
C {lab_pin.sym} -20 800 0 1 {name=l24g lab=y2}
C {lab_pin.sym} 20 770 0 0 {name=l24s lab=VDD}
C {lab_pin.sym} 20 800 0 0 {name=l24b lab=VDD}
T {2 fins, modout drives two gates of the previous cell} 40 840 0 0 0.15 0.15 {}
C {nfet.sym} 300 800 0 0 {name=N26 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 770 0 0 {name=l25d lab=modout}
C {lab_pin.sym} 280 800 0 1 {name=l25g lab=fin}
C {lab_pin.sym} 320 830 0 0 {name=l25s lab=d2}
C {lab_pin.sym} 320 800 0 0 {name=l25b lab=VSS}
T {clock next to modout to isolate it while fin is low} 340 840 0 0 0.15 0.15 {}
C {nfet.sym} 600 800 0 0 {name=N27 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 770 0 0 {name=l26d lab=d2}
C {lab_pin.sym} 580 800 0 1 {name=l26g lab=y2}
C {lab_pin.sym} 620 830 0 0 {name=l26s lab=VSS}
C {lab_pin.sym} 620 800 0 0 {name=l26b lab=VSS}
T {2 fins, as N26} 640 840 0 0 0.15 0.15 {}

v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=up}
C {ipin.sym} -300 40 0 0 {name=p2 lab=upb}
C {ipin.sym} -300 80 0 0 {name=p3 lab=dn}
C {ipin.sym} -300 120 0 0 {name=p4 lab=dnb}
C {ipin.sym} -300 160 0 0 {name=p5 lab=cp0}
C {ipin.sym} -300 200 0 0 {name=p6 lab=cp1}
C {ipin.sym} -300 240 0 0 {name=p7 lab=cp2}
C {ipin.sym} -300 280 0 0 {name=p8 lab=cp3}
C {ipin.sym} -300 320 0 0 {name=p9 lab=en}
C {ipin.sym} -300 360 0 0 {name=p10 lab=vbn}
C {ipin.sym} -300 400 0 0 {name=p11 lab=vbp}
C {iopin.sym} -300 440 0 0 {name=p12 lab=vctrl}
C {iopin.sym} -300 480 0 0 {name=p13 lab=VDD}
C {iopin.sym} -300 520 0 0 {name=p14 lab=VSS}
C {nfet.sym} 0 0 0 0 {name=Nleg0 model=nmos_lvt l=60n nfin=4}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=leg0}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {1 unit mirrors from vbn} 40 35 0 0 0.15 0.15 {}
C {nfet.sym} 320 0 0 0 {name=Ncode0 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 -30 0 0 {name=l5 sig_type=std_logic lab=dac}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=cp0}
C {lab_pin.sym} 340 30 0 0 {name=l7 sig_type=std_logic lab=leg0}
C {lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {leg select} 360 35 0 0 0.15 0.15 {}
C {nfet.sym} 640 0 0 0 {name=Nleg1 model=nmos_lvt l=60n nfin=8}
C {lab_pin.sym} 660 -30 0 0 {name=l9 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 660 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {2 unit mirrors from vbn} 680 35 0 0 0.15 0.15 {}
C {nfet.sym} 960 0 0 0 {name=Ncode1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 980 -30 0 0 {name=l13 sig_type=std_logic lab=dac}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=cp1}
C {lab_pin.sym} 980 30 0 0 {name=l15 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 980 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {leg select} 1000 35 0 0 0.15 0.15 {}
C {nfet.sym} 1280 0 0 0 {name=Nleg2 model=nmos_lvt l=60n nfin=16}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 sig_type=std_logic lab=leg2}
C {lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1300 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {4 unit mirrors from vbn} 1320 35 0 0 0.15 0.15 {}
C {nfet.sym} 1600 0 0 0 {name=Ncode2 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 sig_type=std_logic lab=dac}
C {lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=cp2}
C {lab_pin.sym} 1620 30 0 0 {name=l23 sig_type=std_logic lab=leg2}
C {lab_pin.sym} 1620 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {leg select} 1640 35 0 0 0.15 0.15 {}
C {nfet.sym} 0 220 0 0 {name=Nleg3 model=nmos_lvt l=60n nfin=32}
C {lab_pin.sym} 20 190 0 0 {name=l25 sig_type=std_logic lab=leg3}
C {lab_pin.sym} -20 220 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 250 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 220 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {8 unit mirrors from vbn} 40 255 0 0 0.15 0.15 {}
C {nfet.sym} 320 220 0 0 {name=Ncode3 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 340 190 0 0 {name=l29 sig_type=std_logic lab=dac}
C {lab_pin.sym} 300 220 0 0 {name=l30 sig_type=std_logic lab=cp3}
C {lab_pin.sym} 340 250 0 0 {name=l31 sig_type=std_logic lab=leg3}
C {lab_pin.sym} 340 220 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {leg select} 360 255 0 0 0.15 0.15 {}
C {nfet.sym} 640 220 0 0 {name=Nen model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 660 190 0 0 {name=l33 sig_type=std_logic lab=vpl}
C {lab_pin.sym} 620 220 0 0 {name=l34 sig_type=std_logic lab=en}
C {lab_pin.sym} 660 250 0 0 {name=l35 sig_type=std_logic lab=dac}
C {lab_pin.sym} 660 220 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {wide for a small drop at code 15} 680 255 0 0 0.15 0.15 {}
C {pfet.sym} 960 220 0 0 {name=Npu model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 980 250 0 0 {name=l37 sig_type=std_logic lab=vpl}
C {lab_pin.sym} 940 220 0 0 {name=l38 sig_type=std_logic lab=en}
C {lab_pin.sym} 980 190 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 220 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {holds the reference off when disabled} 1000 255 0 0 0.15 0.15 {}
C {nfet.sym} 1280 220 0 0 {name=Npd model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1300 190 0 0 {name=l41 sig_type=std_logic lab=vnl}
C {lab_pin.sym} 1260 220 0 0 {name=l42 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1300 250 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 220 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {holds the sinks off when disabled} 1320 255 0 0 0.15 0.15 {}
C {pfet.sym} 1600 220 0 0 {name=Npa model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 250 0 0 {name=l45 sig_type=std_logic lab=vpa}
C {lab_pin.sym} 1580 220 0 0 {name=l46 sig_type=std_logic lab=en}
C {lab_pin.sym} 1620 190 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 220 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {holds the sources off when disabled} 1640 255 0 0 0.15 0.15 {}
C {pfet.sym} 0 440 0 0 {name=Ninvp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 470 0 0 {name=l49 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 440 0 0 {name=l50 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 410 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 440 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {minimum, static} 40 475 0 0 0.15 0.15 {}
C {nfet.sym} 320 440 0 0 {name=Ninvn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 410 0 0 {name=l53 sig_type=std_logic lab=enb}
C {lab_pin.sym} 300 440 0 0 {name=l54 sig_type=std_logic lab=en}
C {lab_pin.sym} 340 470 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 440 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {minimum, static} 360 475 0 0 0.15 0.15 {}
C {pfet.sym} 640 440 0 0 {name=Nref model=pmos_lvt l=60n nfin=48}
C {lab_pin.sym} 660 470 0 0 {name=l57 sig_type=std_logic lab=vpl}
C {lab_pin.sym} 620 440 0 0 {name=l58 sig_type=std_logic lab=vpl}
C {lab_pin.sym} 660 410 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 440 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {takes the code current} 680 475 0 0 0.15 0.15 {}
C {pfet.sym} 960 440 0 0 {name=Nmir model=pmos_lvt l=60n nfin=48}
C {lab_pin.sym} 980 470 0 0 {name=l61 sig_type=std_logic lab=vnl}
C {lab_pin.sym} 940 440 0 0 {name=l62 sig_type=std_logic lab=vpl}
C {lab_pin.sym} 980 410 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 440 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {1:1 copy to the sink reference} 1000 475 0 0 0.15 0.15 {}
C {nfet.sym} 1280 440 0 0 {name=Nsinkref model=nmos_lvt l=60n nfin=48}
C {lab_pin.sym} 1300 410 0 0 {name=l65 sig_type=std_logic lab=vnl}
C {lab_pin.sym} 1260 440 0 0 {name=l66 sig_type=std_logic lab=vnl}
C {lab_pin.sym} 1300 470 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 440 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {1:1 with the sink} 1320 475 0 0 0.15 0.15 {}
C {nfet.sym} 1600 440 0 0 {name=Nsink model=nmos_lvt l=60n nfin=48}
C {lab_pin.sym} 1620 410 0 0 {name=l69 sig_type=std_logic lab=nout}
C {lab_pin.sym} 1580 440 0 0 {name=l70 sig_type=std_logic lab=vnl}
C {lab_pin.sym} 1620 470 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 440 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {down sink} 1640 475 0 0 0.15 0.15 {}
C {pfet.sym} 0 660 0 0 {name=Nsrcen model=pmos_rvt l=20n nfin=48}
C {lab_pin.sym} 20 690 0 0 {name=l73 sig_type=std_logic lab=psrc}
C {lab_pin.sym} -20 660 0 0 {name=l74 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 630 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 660 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {cuts slvt source leakage when disabled} 40 695 0 0 0.15 0.15 {}
C {pfet.sym} 320 660 0 0 {name=Nsrc model=pmos_slvt l=60n nfin=64}
C {lab_pin.sym} 340 690 0 0 {name=l77 sig_type=std_logic lab=pout}
C {lab_pin.sym} 300 660 0 0 {name=l78 sig_type=std_logic lab=vpa}
C {lab_pin.sym} 340 630 0 0 {name=l79 sig_type=std_logic lab=psrc}
C {lab_pin.sym} 340 660 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {up source, slvt keeps vpa inside the amplifier range} 360 695 0 0 0.15 0.15 {}
C {pfet.sym} 640 660 0 0 {name=Nswup model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 660 690 0 0 {name=l81 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 620 660 0 0 {name=l82 sig_type=std_logic lab=upb}
C {lab_pin.sym} 660 630 0 0 {name=l83 sig_type=std_logic lab=pout}
C {lab_pin.sym} 660 660 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {steers up current to vctrl} 680 695 0 0 0.15 0.15 {}
C {pfet.sym} 960 660 0 0 {name=Nswupd model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 980 690 0 0 {name=l85 sig_type=std_logic lab=dump}
C {lab_pin.sym} 940 660 0 0 {name=l86 sig_type=std_logic lab=up}
C {lab_pin.sym} 980 630 0 0 {name=l87 sig_type=std_logic lab=pout}
C {lab_pin.sym} 980 660 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {steers up current to dump} 1000 695 0 0 0.15 0.15 {}
C {nfet.sym} 1280 660 0 0 {name=Nswdn model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1300 630 0 0 {name=l89 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1260 660 0 0 {name=l90 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1300 690 0 0 {name=l91 sig_type=std_logic lab=nout}
C {lab_pin.sym} 1300 660 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {steers down current from vctrl} 1320 695 0 0 0.15 0.15 {}
C {nfet.sym} 1600 660 0 0 {name=Nswdnd model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1620 630 0 0 {name=l93 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1580 660 0 0 {name=l94 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1620 690 0 0 {name=l95 sig_type=std_logic lab=nout}
C {lab_pin.sym} 1620 660 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {steers down current from dump} 1640 695 0 0 0.15 0.15 {}
C {pfet.sym} 0 880 0 0 {name=Ndumpp model=pmos_lvt l=60n nfin=2}
C {lab_pin.sym} 20 910 0 0 {name=l97 sig_type=std_logic lab=dump}
C {lab_pin.sym} -20 880 0 0 {name=l98 sig_type=std_logic lab=dump}
C {lab_pin.sym} 20 850 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 880 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {self-biased dump near mid-rail} 40 915 0 0 0.15 0.15 {}
C {nfet.sym} 320 880 0 0 {name=Ndumpn model=nmos_lvt l=60n nfin=2}
C {lab_pin.sym} 340 850 0 0 {name=l101 sig_type=std_logic lab=dump}
C {lab_pin.sym} 300 880 0 0 {name=l102 sig_type=std_logic lab=dump}
C {lab_pin.sym} 340 910 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 880 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {self-biased dump near mid-rail} 360 915 0 0 0.15 0.15 {}
C {pfet.sym} 640 880 0 0 {name=Nrepen model=pmos_rvt l=20n nfin=12}
C {lab_pin.sym} 660 910 0 0 {name=l105 sig_type=std_logic lab=prsrc}
C {lab_pin.sym} 620 880 0 0 {name=l106 sig_type=std_logic lab=enb}
C {lab_pin.sym} 660 850 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 880 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {replica of the source switch} 680 915 0 0 0.15 0.15 {}
C {pfet.sym} 960 880 0 0 {name=Nrepsrc model=pmos_slvt l=60n nfin=16}
C {lab_pin.sym} 980 910 0 0 {name=l109 sig_type=std_logic lab=rsrc}
C {lab_pin.sym} 940 880 0 0 {name=l110 sig_type=std_logic lab=vpa}
C {lab_pin.sym} 980 850 0 0 {name=l111 sig_type=std_logic lab=prsrc}
C {lab_pin.sym} 980 880 0 0 {name=l112 sig_type=std_logic lab=VDD}
T {quarter-size replica of the up source} 1000 915 0 0 0.15 0.15 {}
C {pfet.sym} 1280 880 0 0 {name=Nrepswp model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1300 910 0 0 {name=l113 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1260 880 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 850 0 0 {name=l115 sig_type=std_logic lab=rsrc}
C {lab_pin.sym} 1300 880 0 0 {name=l116 sig_type=std_logic lab=VDD}
T {replica of the closed up switch} 1320 915 0 0 0.15 0.15 {}
C {nfet.sym} 1600 880 0 0 {name=Nrepswn model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1620 850 0 0 {name=l117 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1580 880 0 0 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 910 0 0 {name=l119 sig_type=std_logic lab=rsnk}
C {lab_pin.sym} 1620 880 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {replica of the closed down switch} 1640 915 0 0 0.15 0.15 {}
C {nfet.sym} 0 1100 0 0 {name=Nrepsnk model=nmos_lvt l=60n nfin=12}
C {lab_pin.sym} 20 1070 0 0 {name=l121 sig_type=std_logic lab=rsnk}
C {lab_pin.sym} -20 1100 0 0 {name=l122 sig_type=std_logic lab=vnl}
C {lab_pin.sym} 20 1130 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1100 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {quarter-size replica of the sink} 40 1135 0 0 0.15 0.15 {}
C {nfet.sym} 320 1100 0 0 {name=Nampp model=nmos_slvt l=60n nfin=8}
C {lab_pin.sym} 340 1070 0 0 {name=l125 sig_type=std_logic lab=amirror}
C {lab_pin.sym} 300 1100 0 0 {name=l126 sig_type=std_logic lab=rep}
C {lab_pin.sym} 340 1130 0 0 {name=l127 sig_type=std_logic lab=atail}
C {lab_pin.sym} 340 1100 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {slvt pair for the 0.2 V common mode} 360 1135 0 0 0.15 0.15 {}
C {nfet.sym} 640 1100 0 0 {name=Nampm model=nmos_slvt l=60n nfin=8}
C {lab_pin.sym} 660 1070 0 0 {name=l129 sig_type=std_logic lab=vpa}
C {lab_pin.sym} 620 1100 0 0 {name=l130 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 660 1130 0 0 {name=l131 sig_type=std_logic lab=atail}
C {lab_pin.sym} 660 1100 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {matches the other input} 680 1135 0 0 0.15 0.15 {}
C {pfet.sym} 960 1100 0 0 {name=Nloadd model=pmos_slvt l=60n nfin=4}
C {lab_pin.sym} 980 1130 0 0 {name=l133 sig_type=std_logic lab=amirror}
C {lab_pin.sym} 940 1100 0 0 {name=l134 sig_type=std_logic lab=amirror}
C {lab_pin.sym} 980 1070 0 0 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 1100 0 0 {name=l136 sig_type=std_logic lab=VDD}
T {mirror load} 1000 1135 0 0 0.15 0.15 {}
C {pfet.sym} 1280 1100 0 0 {name=Nloado model=pmos_slvt l=60n nfin=4}
C {lab_pin.sym} 1300 1130 0 0 {name=l137 sig_type=std_logic lab=vpa}
C {lab_pin.sym} 1260 1100 0 0 {name=l138 sig_type=std_logic lab=amirror}
C {lab_pin.sym} 1300 1070 0 0 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 1100 0 0 {name=l140 sig_type=std_logic lab=VDD}
T {matches the diode} 1320 1135 0 0 0.15 0.15 {}
C {nfet.sym} 1600 1100 0 0 {name=Ntail model=nmos_lvt l=60n nfin=4}
C {lab_pin.sym} 1620 1070 0 0 {name=l141 sig_type=std_logic lab=atail}
C {lab_pin.sym} 1580 1100 0 0 {name=l142 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1620 1130 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1100 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {unit tail, 5 uA} 1640 1135 0 0 0.15 0.15 {}
C {pfet.sym} 0 1320 0 0 {name=Nrepoff model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1350 0 0 {name=l145 sig_type=std_logic lab=rep}
C {lab_pin.sym} -20 1320 0 0 {name=l146 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 1290 0 0 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1320 0 0 {name=l148 sig_type=std_logic lab=VDD}
T {parks the replica high when disabled, so no node floats and the amplifier pulls vpa up} 40 1355 0 0 0.15 0.15 {}
C {capa.sym} 320 1320 0 0 {name=Cc m=1 value="\{0.5p*cfactor\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 1290 0 0 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 1350 0 0 {name=l150 sig_type=std_logic lab=vpa}
T {dominant pole of the replica loop} 360 1355 0 0 0.15 0.15 {}
C {capa.sym} 640 1320 0 0 {name=Cp m=1 value="\{0.1p*cfactor\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 640 1290 0 0 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 1350 0 0 {name=l152 sig_type=std_logic lab=vpl}
T {filters kickback} 680 1355 0 0 0.15 0.15 {}
C {capa.sym} 960 1320 0 0 {name=Cn m=1 value="\{0.1p*cfactor\}" footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 960 1290 0 0 {name=l153 sig_type=std_logic lab=vnl}
C {lab_pin.sym} 960 1350 0 0 {name=l154 sig_type=std_logic lab=VSS}
T {filters kickback} 1000 1355 0 0 0.15 0.15 {}

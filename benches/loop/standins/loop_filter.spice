* Stand-in for the loop filter in design runs of the loop bench
.subckt loop_filter vctrl vc1 VSS
r1 vctrl vc1 {8k*rfactor}
c1 vc1 VSS {11p*cfactor}
c2 vctrl VSS {0.35p*cfactor}
.ends loop_filter

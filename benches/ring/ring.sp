ring tuning point: vi and ring with the divider and corrector load
* Run from build/run/ring after `python3 tools/header.py tt > header.spice`.
* run_ring.py rewrites the .param line, the includes and the data file for each point.
.include header.spice
.include ../../netlist/vi.spice
.include ../../netlist/ring.spice
.param vctrl=0.35 bit0=1 bit1=0 bit2=1

* SUPPLIES
vring vdd_ring 0 {vdd}
vaux vdd_aux 0 {vdd}

* BIAS
ibias vdd_aux vbn 5u
Nref vbn vbn 0 0 nmos_lvt l=60n nfin=4 asej=2.7e-15 adej=1.836e-15 psej=2.08e-07 pdej=6.8e-08

* CONTROL AND BAND
vctl vctrl 0 {vctrl}
vb0 band0 0 {bit0*vdd}
vb1 band1 0 {bit1*vdd}
vb2 band2 0 {bit2*vdd}

* DEVICE UNDER TEST
xvi vctrl vbn vpr vnr vdd_ring 0 vi
xring vpr vnr band0 band1 band2 out vdd_ring 0 ring
cw_vpr vpr 0 {cwire}
cw_vnr vnr 0 {cwire}
cw_out out 0 {cwire}

* LOAD
* first divider cell and corrector input, with their route
cw_route out 0 0.5f
Nlp1 l1 out vdd_aux vdd_aux pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=1.836e-15 psej=2.08e-07 pdej=6.8e-08
Nln1 l1 out 0 0 nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=1.836e-15 psej=2.08e-07 pdej=6.8e-08
Nlp2 l2 out vdd_aux vdd_aux pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=1.836e-15 psej=2.08e-07 pdej=6.8e-08
Nln2 l2 out 0 0 nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=1.836e-15 psej=2.08e-07 pdej=6.8e-08
cl1 l1 0 1f
cl2 l2 0 1f

* START
* The ring would sit at its metastable point, so one node is held low for the operating point.
.ic v(xring.n1)=0
.option method=trap
.control
tran 1p 6n 0 2p
wrdata ring.dat v(out) i(vring)
quit
.endc
.end

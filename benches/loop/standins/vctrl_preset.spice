* Stand-in for the preset driver in design runs of the loop bench: open
.subckt vctrl_preset pre0 pre1 vctrl vc1 VDD VSS
.ends vctrl_preset

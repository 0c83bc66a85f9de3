# Charge pump headroom at the slow corner

## What failed
With the replica loop in place, the ss corner (0.665 V, 125 C) still showed 7.7 % between up (71.1 uA) and down (76.8 uA) at code 15 and vctrl 0.465 V.

## Cause
The up switch (pmos_lvt, nfin=8) dropped 130 mV at 77 uA, which left the up source with 70 mV. The amplifier then needed vpa at 0.31 V, below the level its output transistor can reach while its source sits about 0.2 V under vctrl, so the loop lost control.

## Fix
The up switches were widened to nfin=16 and the down switches to nfin=12, the up source to nfin=64 and the amplifier pair to nfin=8. The replica devices keep a quarter of each width. The same point now gives 77.3 against 78.5 uA (1.4 %).

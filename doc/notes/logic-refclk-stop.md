# ready stayed high after refclk stopped

## What failed
In the logic bench case that stops refclk while the PLL is ready, fail rose from the watchdog but ready stayed high.

## Cause
ready and lock are refclk registers, and with refclk stopped nothing can clear them.

## Fix
The watchdog's flag, which runs on count_clk, masks ready and lock at the outputs of revel_ctrl as well as setting fail.

Double clock edges from the logic bridge
========================================

In the first channel runs sar_cal left its synchroniser one period early and then made two
decisions on some CLK edges, so the search wandered away from the imbalance.

Cause: the adc_bridge in front of d_cosim has two thresholds, and it reports an unknown level
while an input is between them. Verilog counts both 0 to x and x to 1 as rising edges, so one
rising edge of CLK_LV clocked the logic twice. A bridge with a single threshold instead stopped
ngspice on a CLK_LV edge with "timestep too small".

Fix: the bridge keeps its two thresholds (0.35 and 0.65 of VDDD) and the d_cosim wrapper of
sar_cal counts only a definite 1 as high. The wrapper is simulation glue and is not synthesised.

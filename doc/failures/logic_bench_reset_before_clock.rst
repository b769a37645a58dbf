sar_cal never reset in the block bench of the logic
===================================================

blocks_logic, the bench of clkgen, the drivers and sar_cal, printed every clock and driver figure
but no calibration: the code stayed 0, CAL_DONE never rose and the measures that rest on them
failed, at every corner and crossing.

Cause: the bench released RSTN at 0.3 µs, before the first CLK edge at 1 µs. d_cosim hands
sar_cal an input only when it changes, and the wrapper reads anything but a definite 1 as 0, so
sar_cal's rst_n was 0 from the start and the release was its first edge. The asynchronous
resets act on a falling rst_n, none came, and the registers stayed unknown. A deck of the bridge
and sar_cal alone showed the same with RSTN released at 0.3 µs, and a normal search with RSTN
released at 1.1 µs. In the channel benches RSTN is released after the first CLK edge, and the
edge resets the synchroniser (rst_n is low while it clocks), so those runs never met it. On
silicon the reset is a level and holds the flip-flops from power-up; the README's RSTN rule keeps
RSTN low for 20 µs after the supplies in any case.

Fix: the bench releases RSTN 100 ns after the first CLK edge, as the channel bench does, and its
measurement windows move one period later. Its clocks are PWL sources, for the reason given in
the timestep note, and its bridge has the two thresholds of cv_readout.

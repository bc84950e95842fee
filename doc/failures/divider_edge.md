# Encoder capture on the slice output transition

The divider first toggled on the rising edge of ck. Its clk_half edges then came 0.3 ns after
the sampling edge at typical, which is where the slice outputs change (0.25 to 0.45 ns after
the edge), so the encoder port saw almost no hold margin.

The divider now toggles on the falling edge of ck (its driver takes ckb3), which places the
clk_half edges near 0.8 ns after the sampling edge, inside the slice output window at every
corner. The adc bench prints the setup and hold margins it sees at the encoder port.

# Synthesised control logic at transistor level: frame counter skipping states

The first runs of `control_gates_frame` at tt (the synthesised `thumod_ctrl` as kit cells, through the
switch drivers) printed `frame_errors = 103`. The same netlist simulated in Icarus with the kit's
functional cell models matched the RTL edge for edge over 11 µs, so the netlist itself was right.

A waveform dump showed the frame counter's flops falling from 7 to 0 and rising again within a
nanosecond at e0, so the counter jumped from 7 to 3 instead of 0, and the phases followed it. With
ngspice's default `trtol` of 7 the simulator took one time step across the whole clock edge, and the
flops took the data that they launched on that same edge. A clock buffer (`clkbuf_16`, standing in for
the flow's clock tree) alone did not change it. With `.options trtol=1`, set in spice/control_gates.sp so
that every bench that uses `control_gates` gets it, the first frame counts 0 to 7 and every phase
switches at its edge.

The cost is time: 1.6 µs of `control_gates` alone took 4.5 minutes at tt, so one frame takes about
three minutes. The d_cosim version, `control`, has no flops at transistor level and needs no change.

# Hold inductors in the AC benches

`ota2_ac` at ff_hot aborted in its clocked transient with "timestep too small" at 0.6 ps. The 1 GH inductors that hold the OTA inputs, outputs and vcmc for the .ac runs were already in the circuit during the transient, each behind 1 TΩ. At sub-picosecond steps an inductor's companion conductance scales as L/dt, about 1e29 here, which left the matrix ill-conditioned.

The hold inductors are now 1 pH during the transient. Before the .ac runs, `alter` sets them to 1 GH and their series resistors to 1 Ω, and sets each hold source to the level measured at the end of that switch state. All AC runs then completed at every corner.

# The phi1 sample's kT/C read three times too high at the top-plate node

`benches/sampling_noise.sp` first read the noise of the Cs and DAC top-plate nodes (tpp − tpn) against vss, integrated from 1 Hz to 100 GHz, at tt: 244 µV, 326 µV referred to U, where kT/C of the 1.33 pF a side gives about 78 µV at the nodes.

Cause: the node's voltage against vss is not what phi1e freezes. Its density was flat at 4.7 nV/√Hz up to 10 MHz and fell only near 1 GHz: above the switches' RC the bottom plates (on the bootstrapped switches and the DAC's vcm switches) move with the top plate, so the node sees only its small capacitance to vss and kT over that. What phi1e freezes is the node's charge, q = (Cs + Cdac)·v(tp) − Cs·v(cs) − Cu·Σv(dac), which phi2 then moves into Ci.

Fix: the deck reads q/(Cs + Cdac) through a probe in the bench (a behavioural source: the top plate less the mean of its 60 bottom plates) and refers it to U by 60/45. Schematic, bench `sampling_noise`: 72.7 µV at the nodes, 97.0 µV at U at tt; 62.8 and 83.8 µV at ss_cold. It is an estimate from `.noise`.

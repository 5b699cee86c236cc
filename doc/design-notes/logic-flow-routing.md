# Logic flow: detailed routing stuck on seven violations

With the reset refresh (`cma` and `cmb` from the clock while `rst_n` is low) the synthesised `thumod_ctrl` grew from 345 to 374 cells. At the flow's 35 % core utilisation and 0.6 placement density the detailed router ended every iteration with the same 7 violations through 16 stubborn-tile iterations, and `logic_flow` was stopped at its 15-minute limit with no figure (tt, `signoff sim`, the machine shared with four modulator runs).

The block is small and has no area target, so we gave the router room: 25 % utilisation and 0.5 placement density in `flow/config.mk`. `make logic-flow` then routed with 0 violations in 5.5 minutes, with 29.1 ns of setup slack and 0.098 ns of hold slack over the slow and fast corners with the 5 % derate.

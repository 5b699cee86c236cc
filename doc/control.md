# Control logic

The control block turns the clock, the reset and the comparator's decision into every switch phase of the
frame in the block contract. It is one SystemVerilog module, `thumod_ctrl` (rtl/thumod_ctrl.sv), followed by
`switch_drivers`, a leaf of kit standard cells that gives each net its true and complementary full-swing pair.
In the whole-modulator benches the module runs in Icarus through ngspice's d_cosim (`control`, spice/control.sp);
for power it is synthesised to kit cells and simulated at transistor level (`control_gates`,
spice/control_gates.sp).

## Operation

A 3-bit counter on the rising edge marks the eight clocks of a frame. Every net is computed for each edge from
that count: a net that changes on one kind of edge is a flop output, and a net that changes on both (phi1,
strobe, phi2, cma, up, dn) is the XOR of a rising-edge flop and a falling-edge flop. The two flops never change
on the same edge, so the XOR cannot glitch, and every phase gap is exactly half a clock.

The SAR register takes `q` on the falling edges e7, e9, e11 and e13. At e14 the code goes to `code[3:0]` with
`valid`, and the DAC selects k = code elements as a thermometer code rotated from the pointer; the pointer then
advances by k modulo 15. For example, codes 11, 6 and 15 from pointer 0 select elements 0 to 10, then 11 to 14
with 0 and 1, then all fifteen, and leave the pointer at 2.

## Reset

`rst_n` low sets every flop at once to its reset level and holds every capacitor plate on a reference:
`phi1e`, `hold`, `phi2b`, `phi2d`, `rsti`, `mid<2:0>` and every `dac_up<i>` high, the rest low (doc/blocks.md
gives what each holds). `cma` and `cmb` are the only outputs that are not a flop's while `rst_n` is low: `cma`
is `clk` and `cmb` its complement, so the CMFB refreshes every clock and the OTA outputs reach the common mode
that the CMFB holds before warm-up starts. The clock must therefore run during reset. From the release to the
first frame the flops give `cma` high and `cmb` low, so a release while `clk` is high changes neither. The
falling-edge nets leave their reset levels at the falling edge before e0, the rising-edge nets at e0, half a
clock before `phi1` rises at e1. The counter, the SAR register, the pointer, `code` and `valid` clear as before. Its release passes
a two-flop synchroniser, so e0 of the first frame is the third rising edge of `clk` after `rst_n` rises. Four
warm-up frames follow with `rsti` high and the phases running; the SAR and the DAC run too, but `code`, `valid`
and the pointer stay at their reset values. `rsti` falls at e0 of the fifth frame, and `valid` first rises at
e14 of that frame.

In Icarus the flops clear on the falling edge of `rst_n`, or on the first clock edge while it is low. A bench
that holds `rst_n` low from time zero must therefore run the clock for one period before the outputs are known;
until then d_cosim's outputs are unknown and the bridges give vdd/2.

## d_cosim ports

ngspice's Icarus shim maps the module's ports in declaration order, inputs to the instance's first vector and
outputs to its second, with each bus most significant bit first.

| vector | nets |
|---|---|
| inputs | clk rst_n q |
| outputs | phi1 phi1e hold strobe phi2b phi2 phi2d cma cmb rsti, up2 up1 up0, dn2 dn1 dn0, mid2 mid1 mid0, dac_up14 … dac_up0, dac_dn14 … dac_dn0, code3 code2 code1 code0, valid |

The adc bridges switch at vdd/2 with 10 ps delays, d_cosim adds 100 ps, and the dac bridges drive the
switch drivers' inputs with 100 ps edges between 0 and vdd.

## Switch drivers

Each net gets a `buf_N` for `NAME` and an `inv_N` for `NAME_b`, both from `d_NAME`, so the pair is skewed by one
gate delay at most. The sizes follow the estimated gate loads noted in the schematic: `buf_8` for phi1 (about
160 fF), `buf_4` for phi1e, strobe, phi2, phi2d and rsti (60 to 100 fF), `buf_2` for the other phases and the SAR
nets, and `buf_1` for the DAC elements (about 8 fF).

phi1 is the exception. Its `buf_8` and `inv_8` are fed from `d_phi1` through a pre-driver, an `inv_1` and then a
long-channel inverter (0.42/0.5 µm NMOS, 0.84/0.5 µm PMOS), so that their input edge is slow and their outputs are
kicked less far past the rails (doc/design-notes/bootstrap-terminal-stress.md). Both edges of the pair move about
1.2 ns later at turn-on and 0.6 ns at turn-off at ss_cold.

## Builds and benches

| target or bench | what it does |
|---|---|
| `make logic` | build/logic/thumod_ctrl.vvp for d_cosim |
| `make logic-gates` | Yosys to sky130_fd_sc_hd, then build/logic/thumod_ctrl_gates.spice (subcircuit `thumod_ctrl_gates`) |
| `make logic-reset`, bench `logic_reset` | Icarus reset test, `unknown_outputs` |
| `make logic-bench`, bench `logic_bench` | the self-checking bench around the model's ideal loop (Verilator), both modes; `checks`, `failures` |
| `make logic-flow` (in `make all`) | the stock OpenROAD flow on sky130hd: the routed netlist and its SPEF under build/flow, which the power bench costs |
| `make logic-slack`, bench `logic_flow` | route violations and worst slack of that routed build at ss_100C_1v60 and ff_n40C_1v95 with a 5 % derate; runs no flow |
| bench `control_frame` | `control` through the switch drivers for reset, warm-up and three conversions; `frame_errors`, `worst_edge_ns` |
| bench `control_gates_frame` | the same checks on `control_gates` |

Both frame benches are a title, the assembly and the instance around one include, benches/control_frame.inc, which holds the stimulus, the analog blocks' gate loads and the frame table they are checked against, the reset levels included.

`control_gates` holds the synthesised logic (377 kit cells of `make logic-gates` at 5e6afe4, 81 of them
flops and three of them clock gates), its clock and reset buffers and the switch drivers (438 transistors). It sets `.options trtol=1`, without which
ngspice steps across clock edges and the flops race (doc/design-notes/gate-level-trtol.md).

`frame_errors` counts driver outputs (of 103: every NAME, NAME_b, code bit and valid) whose level 15 ns after
any of the 49 edges from e0 of the first conversion to e0 of the fourth, in reset, or late in the last warm-up
frame differs from the table, or which switch a different number of times than the table says over those three
frames. The edge count is taken on a 0.5 ns grid, so a glitch shorter than that can go unseen.

## Logic bench

`benches/logic_bench.sv` closes `thumod_ctrl`, as written, around the real-number model's ideal loop
(`thumod_analog` with `+ideal`: no loss, no noise, thresholds at whole LSB) and checks the logic edge by edge
against its own reading of doc/blocks.md, not against the RTL's expressions. `make logic-bench` builds it with
Verilator and runs it once a mode: 8 MHz with `+mode=0`, then 2 MHz with `+mode=1`, which the model reads too.
Each run prints its first failures with their time, frame and edge, a count by kind, then `checks` and
`failures`; both runs' figures are judged by the row `logic_bench` (at most 0 failures).

A run is about 6,000 frames: reset and warm-up, 31 DC levels from −7.4 to +7.4 LSB (48 frames each), a reset
in the middle of a frame released while `clk` is low, a full-scale sine of 1,000 frames a period for 3,000
frames, a reset shorter than half a clock, and a full-scale ramp over 1,500 frames; everything is counted in
frames, so the slow run is the fast one four times slower. Each run takes under two seconds (6 ms and 24 ms
simulated), the Verilator build about 20 s.

What it checks, 1 ns after every clock edge and 1 ps after every edge of `rst_n`:

| kind | checks |
|---|---|
| phase | every phase net against the frame table at every edge of every frame; no output moves except at a clock or reset edge |
| reset | the reset levels at once on an assertion in mid-frame and at every edge while `rst_n` is low, with `cma` equal to `clk` and `cmb` its complement; `cma` high and `cmb` low from the release; the falling-edge nets leaving their reset levels at the falling edge before e0 and the rising-edge nets at e0, the third rising edge after the release; `rsti` high through four warm-up frames; the first `valid` at e14 of the fifth frame |
| SAR | `up`, `dn`, `mid` against the table at every edge; at each strobe, exactly one of the three high for each sub-array and the threshold they set (4, 2, 1 LSB up or down) equal to the one that a binary search on the decisions so far asks for; the four decisions equal to the search's result and to the number of thresholds below the model's Y |
| valid | `valid` high from e14 to e16 in converting frames only, one pulse a conversion; `code` equal to the four decisions from e14 and held to the next e14 |
| thermometer | from e14 to e16, as many `dac_up` elements as the code (the decisions in a warm-up frame) and `dac_dn` their complement; both low at every other edge |
| pointer | the selection equal to the code's ones from the pointer on around the ring of 15, the pointer tracked by the bench (advancing by the code modulo 15 in converting frames, held at 0 through warm-up); at every conversion, the 15 elements' uses since the release differ by at most one |
| loop | the mean code of each DC level over its last 32 frames within 0.15 LSB of the level |
| coverage | every code converted and every pointer position met in each run; the run made its planned frames and at least 16 checks a frame, so a bench that checked nothing fails |

At tt (`signoff sim signoff/thumod.toml logic_bench --corner tt`) each mode made 1,701,132 checks with no
failure, and the worst DC mean was 0.042 LSB off. The planted fault `dwa_pointer_short`
(tests/faults/dwa_pointer_short.patch: the pointer's next value one element short) gives 15,403 failures in
each mode, all of kind pointer.

Verilator simulates two states, so the bench cannot see an unknown level. Instead every flop starts from a
random level (`--x-initial unique`, `+verilator+rand+reset+2` with a fixed seed a run), and the reset checks
require every output at its level from the first assertion on; unknown levels as such are the Icarus test
`logic_reset`. The bench reads the model's sampled Y (`analog.y_lsb`) for the quantization check, so a change
of that name in model/thumod_analog.sv must follow here.

# quantizer_codes, attempt 1: comparator outputs buffered, slower tail

Change: two inverters between each StrongARM output and the NAND latch, so both regenerating nodes see the same load whatever the latch holds, and the tail from 2/0.15 µm to 1/0.5 µm, so evaluation starts after the kickback on the floating top plates has settled.

Run: `quantizer_levels`, schematic, `signoff sim` at tt and ss_cold.

| corner | miscoded points before | after |
|---|---|---|
| tt | 7 | 2 |
| ss_cold | 4 | 4 |

The comparator no longer remembers its last decision; the cases left at ss_cold lie 0.1 to 0.2 LSB from a threshold. Details in doc/design-notes/comparator-latch-memory.md.

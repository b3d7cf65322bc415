# Logic flow: detailed routing took most of 11 CPU-minutes

The first run of the kit's flow on the logic took 11.0 CPU-minutes on 3 threads, against about 5 for the flow's share of CI. Detailed routing took 8.4 of them and global routing 1.3. The router's first pass left 674 markers, mostly Metal2 shorts and spacing beside cell pins, although global routing had filled only 20% of Metal2 and 16% of Metal3, and three more passes of about 2 CPU-minutes each cleared them. The logic has about 2,500 cells, because the sequencer's preset divider and count product are wide, and every pass works over all of them.

Padding the cells by two sites on each side, in global as well as detailed placement, brought the router's later passes down most. The runs are listed below, each a hand run of the flow on the working tree with 3 threads, CPU time summed over the flow's logs.

| run | core use, density | padding (sites) | other changes | first-pass markers | detailed route (CPU-min) | whole flow (CPU-min) |
|---|---|---|---|---|---|---|
| 1 | 35%, 0.60 | none | | 674 | 8.4 | 11.0 |
| 2 | 30%, 0.50 | 1, detailed only | area mapping, duty logic added | 576 | 4.6 | 6.5 |
| 3 | 30%, 0.50 | 1, detailed only | pins on top and bottom, no per-stage metrics or IR drop | 610 | 5.5 | 6.8 |
| 4 | 30%, 0.50 | 2, both | as run 3 | 575 | 3.5 | 4.6 |

In run 4 the second and third passes left 70 and 58 markers and the fourth none. A run at 20% core use with one site of padding was no faster in its first passes (467 markers, 1.4 CPU-minutes for the first) and was ended for the marker of doc/notes/flow-pin-ring-spacing.md. The settings of run 4 are those of flow/config.mk.

The flow bench's own run of these settings (``signoff sim signoff/nevlock.toml flow`` on a19302a) took 4.92 CPU-minutes, flow and figures together. After the duty code's output went to flops (4ee0804), five more flops moved the placement, the router's passes left 450, 55, 65 and then one marker for two more passes before none, and the bench took 5.65 CPU-minutes, of which 4.95 were in the flow's stages and 3.6 in detailed routing. The flow therefore fits about 5 CPU-minutes only on a good run, and is up to 13% over it otherwise.

The same commit with the flow on 2 threads (FLOW_CORES=2) gave the same layout and figures for 6.6 CPU-minutes, 4.6 of them in detailed routing, so the bench keeps 3 threads.

.subckt kolstep_trim vdd vddio vss trimref trimcas tp4 tp3 tp2 tp1 tp0 tn4 tn3 tn2 tn1 tn0 hp hn ir

* cascode gate, 2.5 uA sunk by the bias block
* W 20 moves about 16 mV of drop from the units to the output cascodes, which keeps the cascodes saturated with ir at 1.35 V at ss, 105 C
xmcasbias trimcas trimcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ gm/ID 11, L 4, tt: 0.125 uA/um

* reference side, 46 units at 5 uA
xmd1 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58  $ gm/ID 14, L 8, tt: 0.0248 uA/um, taken to L 20 for 0.109 uA at W 11
xmd2 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd3 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd4 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd5 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd6 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd7 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd8 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd9 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd10 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd11 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd12 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd13 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd14 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd15 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd16 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd17 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd18 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd19 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd20 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd21 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd22 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd23 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd24 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd25 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd26 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd27 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd28 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd29 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd30 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd31 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd32 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd33 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd34 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd35 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd36 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd37 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd38 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd39 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd40 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd41 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd42 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd43 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd44 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd45 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmd46 dref trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmcd trimref trimcas dref vdd sky130_fd_pr__pfet_01v8_lvt w=230 l=1 nf=1 ad=66.7 as=66.7 pd=460.58 ps=460.58  $ gm/ID 18, L 1, tt: 0.0212 uA/um, 5 um a unit

* fixed leg, 79.5 units
xmf1 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58  $ gm/ID 14, L 8, tt: 0.0248 uA/um, taken to L 20 for 0.109 uA at W 11
xmf2 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf3 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf4 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf5 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf6 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf7 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf8 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf9 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf10 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf11 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf12 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf13 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf14 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf15 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf16 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf17 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf18 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf19 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf20 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf21 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf22 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf23 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf24 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf25 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf26 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf27 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf28 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf29 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf30 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf31 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf32 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf33 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf34 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf35 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf36 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf37 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf38 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf39 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf40 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf41 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf42 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf43 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf44 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf45 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf46 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf47 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf48 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf49 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf50 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf51 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf52 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf53 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf54 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf55 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf56 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf57 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf58 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf59 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf60 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf61 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf62 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf63 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf64 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf65 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf66 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf67 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf68 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf69 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf70 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf71 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf72 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf73 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf74 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf75 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf76 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf77 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf78 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmf79 nfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
* two units in series make the half unit
xmfh1 mfix trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmfh2 nfix trimref mfix vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmcf ir trimcas nfix vdd sky130_fd_pr__pfet_01v8_lvt w=398 l=1 nf=1 ad=115.42 as=115.42 pd=796.58 ps=796.58  $ gm/ID 18, L 1, tt: 0.0212 uA/um, 5 um a unit

* bit 0, 1 unit
* a cleared bit is steered to vss, so the mirror and its cascode carry the same current at every code
xmb0u1 nbit0 trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmcb0 sbit0 trimcas nbit0 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsw0 ir tn0 sbit0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdump0 vss tp0 sbit0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1, 2 units
xmb1u1 nbit1 trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmb1u2 nbit1 trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmcb1 sbit1 trimcas nbit1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsw1 ir tn1 sbit1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdump1 vss tp1 sbit1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 2, 4 units
xmb2u1 nbit2 trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmb2u2 nbit2 trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmb2u3 nbit2 trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmb2u4 nbit2 trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmcb2 sbit2 trimcas nbit2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmsw2 ir tn2 sbit2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdump2 vss tp2 sbit2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 3, 8 units
xmb3u1 nbit3 trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmb3u2 nbit3 trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmb3u3 nbit3 trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmb3u4 nbit3 trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmb3u5 nbit3 trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmb3u6 nbit3 trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmb3u7 nbit3 trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmb3u8 nbit3 trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmcb3 sbit3 trimcas nbit3 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmsw3 ir tn3 sbit3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdump3 vss tp3 sbit3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 4, 16 units
xmb4u1 nbit4 trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmb4u2 nbit4 trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmb4u3 nbit4 trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmb4u4 nbit4 trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmb4u5 nbit4 trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmb4u6 nbit4 trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmb4u7 nbit4 trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmb4u8 nbit4 trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmb4u9 nbit4 trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmb4u10 nbit4 trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmb4u11 nbit4 trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmb4u12 nbit4 trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmb4u13 nbit4 trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmb4u14 nbit4 trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmb4u15 nbit4 trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmb4u16 nbit4 trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmcb4 sbit4 trimcas nbit4 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmsw4 ir tn4 sbit4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdump4 vss tp4 sbit4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* half-step leg, two units in series
xmh1 mhalf trimref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmh2 nhalf trimref mhalf vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=20 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmch shalf trimcas nhalf vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmswh ir hn shalf vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdumph vss hp shalf vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

cw_trimref trimref vss 40f
cw_trimcas trimcas vss 40f
cw_ir ir vss 20f
.ends kolstep_trim

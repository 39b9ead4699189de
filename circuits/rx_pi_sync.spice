.subckt rx_pi_sync d ck rstb q qb vdd vss

* Static flop with regenerating latches for the code from the logic, which is asynchronous to ck.
* A bit caught mid-change resolves to one level, where a dynamic flop would hold it half-way.
xckb ck ckb vdd vss rx_pi_inv

* MASTER, OPEN WHILE CK LOW
xtin_n d ckb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtin_p d ck m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi m mb vdd vss rx_pi_inv
xmf mb mf vdd vss rx_pi_inv
xtmf_n mf ck m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtmf_p mf ckb m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* SLAVE, OPEN WHILE CK HIGH
xtsl_n mb ck s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtsl_p mb ckb s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsi s q vdd vss rx_pi_inv
* Reset holds ck low, so the feedback gate drives s high through its open switch and q presets low.
xsf q rstb sf vdd vss rx_pi_nand2  ; same input load on q as the inverter it replaces
xtsf_n sf ckb s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtsf_p sf ck s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

xqb q qb vdd vss rx_pi_inv  ; fans the decode out, off the slave's own node

.ends rx_pi_sync

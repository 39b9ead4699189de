.subckt rx_slicer_trimbit trim varn varp vdd vss units=1
xp1 varn trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m={units} mult={units} ad=0.12 as=0.12 pd=1.42 ps=1.42  $ one minimum pair per varactor unit
xn1 varn trim vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={units} mult={units} ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as xp1
xp2 varp varn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m={units} mult={units} ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as xp1
xn2 varp varn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={units} mult={units} ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as xp1
.ends rx_slicer_trimbit

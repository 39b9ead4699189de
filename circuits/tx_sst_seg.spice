.subckt tx_sst_seg dinb idle idleb lvl lvlb seg pad vdd vss

xsegb seg segb vdd vss tx_sst_inv wn=0.42 wp=0.84      $ static code, minimum size

* DATA OR IDLE LEVEL, DP = IDLE ? LVL : DIN
xoan1 dp dinb on1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ two in series, about a unit inverter
xoan2 dp idle on1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoan3 on1 lvlb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoan4 on1 idleb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoap1 op1 dinb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ stacked pair at twice the nfet
xoap2 dp idle op1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoap3 op2 lvlb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoap4 dp idleb op2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PULL-UP PREDRIVER
* The last two stages are skewed so that the output pfet turns off faster
* than it turns on, which keeps the crowbar through both resistors short.
xnan1 pa dp nan1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58     $ fanout 3 into xpb
xnan2 nan1 seg vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xnap1 pa dp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xnap2 pa seg vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xpb pa pb vdd vss tx_sst_inv wn=1 wp=1                    $ strong fall, drives 7.5 um of xpg
xpg pb pg vdd vss tx_sst_inv wn=1.5 wp=6                  $ strong rise turns the 32 um pfet off, fanout 5

* PULL-DOWN PREDRIVER
xnon1 na dp vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08    $ fanout 3 into xnb
xnon2 na segb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08
xnop1 nop1 segb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58     $ stacked pair at 4x the nfet
xnop2 na dp nop1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnb na nb vdd vss tx_sst_inv wn=0.5 wp=2                  $ strong rise, drives 6 um of xng
xng nb ng vdd vss tx_sst_inv wn=3 wp=3                    $ strong fall turns the 40 um nfet off, fanout 7

* OUTPUT DEVICES AND SERIES RESISTORS
* Separate resistors let the pull-up and pull-down be sized apart. Most of the
* 400 ohm sits in res_high_po, because the resistor spreads less over corners
* than the nfet.
xup dup pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ 32 um, about 120 ohm in circuit (pfet 3.4 kohm um tt, own sweep)
xdn ddn ng vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ 40 um, about 20 ohm (nfet 0.79 kohm um tt, own sweep)
xrup dup pad vss sky130_fd_pr__res_high_po w=5.73 l=8.58 m=2 mult=2      $ 2 x 560 ohm (325 ohm/sq, kit table res_sheet), trimmed for 50 ohm at tt
xrdn ddn pad vss sky130_fd_pr__res_high_po w=5.73 l=12.18 m=2 mult=2     $ 2 x 764 ohm, trimmed the same way
.ends tx_sst_seg

.include tx_sst_inv.spice
.include tx_sst_seg.spice

.subckt tx_sst din seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0 idle pad vdd vss
xdin din dinb vdd vss tx_sst_inv wn=2 wp=4             $ 24 um of OAI gate and wire, fanout 4
xidle idle idleb vdd vss tx_sst_inv wn=0.42 wp=0.84    $ static, minimum size
cdinb dinb vss 20f     $ estimated wire load

* SEGMENTS 0 TO 3, HIGH IN IDLE
xs0 dinb idle idleb vdd vss seg0 pad vdd vss tx_sst_seg
xs1 dinb idle idleb vdd vss seg1 pad vdd vss tx_sst_seg
xs2 dinb idle idleb vdd vss seg2 pad vdd vss tx_sst_seg
xs3 dinb idle idleb vdd vss seg3 pad vdd vss tx_sst_seg

* SEGMENTS 4 TO 7, LOW IN IDLE
xs4 dinb idle idleb vss vdd seg4 pad vdd vss tx_sst_seg
xs5 dinb idle idleb vss vdd seg5 pad vdd vss tx_sst_seg
xs6 dinb idle idleb vss vdd seg6 pad vdd vss tx_sst_seg
xs7 dinb idle idleb vss vdd seg7 pad vdd vss tx_sst_seg
cpad pad vss 15f       $ estimated wire load
.ends tx_sst

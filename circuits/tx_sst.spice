.include tx_sst_inv.spice
.include tx_sst_seg.spice

.subckt tx_sst din seg9 seg8 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0 idle pad vdd vss
xdin din dinb vdd vss tx_sst_inv wn=2.5 wp=5           $ 30 um of OAI gate and wire, fanout 4
xidle idle idleb vdd vss tx_sst_inv wn=0.42 wp=0.84    $ static, minimum size
cdinb dinb vss 25f     $ estimated wire load

* SEGMENTS 0 TO 4, HIGH IN IDLE
* The seg code turns segments off in pairs (0 and 5, 1 and 6, up to 4 and 9),
* so idle stays balanced at every code.
xs0 dinb idle idleb vdd vss seg0 pad vdd vss tx_sst_seg
xs1 dinb idle idleb vdd vss seg1 pad vdd vss tx_sst_seg
xs2 dinb idle idleb vdd vss seg2 pad vdd vss tx_sst_seg
xs3 dinb idle idleb vdd vss seg3 pad vdd vss tx_sst_seg
xs4 dinb idle idleb vdd vss seg4 pad vdd vss tx_sst_seg

* SEGMENTS 5 TO 9, LOW IN IDLE
xs5 dinb idle idleb vss vdd seg5 pad vdd vss tx_sst_seg
xs6 dinb idle idleb vss vdd seg6 pad vdd vss tx_sst_seg
xs7 dinb idle idleb vss vdd seg7 pad vdd vss tx_sst_seg
xs8 dinb idle idleb vss vdd seg8 pad vdd vss tx_sst_seg
xs9 dinb idle idleb vss vdd seg9 pad vdd vss tx_sst_seg
cpad pad vss 15f       $ estimated wire load
.ends tx_sst
